Merged fingers simulate too little gate capacitance
===================================================

Symptom
-------
Magic extracts every finger of the drawn core as a device of its own, so a
``testmode`` run at tt took 234 CPU seconds on the extraction against 43.5 on
the schematic (``signoff sim signoff/gadtest_lna.toml testmode --corner tt
--samples 0``). A trial netlist that merged the 162 fingers of M1 and M2 into
two devices with ng = 90 and 72 ran in 49 CPU seconds but raised the detector
rise by 11.5 mV, above the schematic's. With the wiring capacitance kept, the
merged core gives 18.53 dB of gain and -8.57 dB of S11 at tt, where the
finger-by-finger extraction of the same layout gives 17.01 dB and -16.51 dB
(``make views``).

Cause
-----
The kit's sg13_lv_nmos sets two things by view. With ``pre_layout=0``, which
every extracted device carries, the overlap length falls by 9 nm and the
charge length by 20 nm, because the extracted wiring is meant to supply that
capacitance. Its outer fringe capacitance is a fixed amount per device divided
by the finger count (``cfrw`` is 2e-16/ng), so 90 one-finger devices carry 90
times the fringe of one device of 90 fingers. On the extraction the two nearly
cancel, and merging keeps the first and loses the second. M1 at 0.55 V on its
gate and 0.6 V on its drain (``gatecap`` at tt, in ``make views``):

============================================  ========  ========
View of M1                                    Cgg (fF)  Cgd (fF)
============================================  ========  ========
schematic, one device of 90 fingers           422.0     191.9
extracted, 90 one-finger devices              430.4     205.1
merged, one device of 90 fingers, extracted   288.3     131.7
90 one-finger devices with pre_layout=1       564.1     265.3
============================================  ========  ========

The merged core lacks a third of M1's gate capacitance, which moves the input
resonance and the match: the gain at 2.44 GHz rises by 1.52 dB, and the
detector, whose rise goes with the node's amplitude to the power 1.6, rises by
about 2.4 dB, 11 to 12 mV on its 33 to 36 mV. The junction areas play no part:
given or estimated, the merged device gives the same 288.3 fF.

Fix
---
No own extraction is used. Every row is judged on signoff's finger-by-finger
extraction, and the cost in CPU time is recorded with the whole sign-off run
in the design review. A netlist with merged fingers would need the outer
fringe restored per finger before it could stand for the layout.
