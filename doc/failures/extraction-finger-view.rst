Merged fingers with given junction areas simulate too little gate capacitance
===========================================================================

Symptom
-------
Magic extracts every finger of the drawn core as a device of its own, so a
``testmode`` run at tt took 234 CPU seconds on the extraction against 43.5 on
the schematic (``signoff sim signoff/gadtest_lna.toml testmode --corner tt
--samples 0``). A trial netlist that merged the 162 fingers of M1 and M2 into
two devices with ng = 90 and 72, carrying the summed drawn junction areas and
perimeters, ran in 49 CPU seconds but gave 17.56 dB of gain and -8.4 dB of S11
at tt, where the finger-by-finger extraction of the same layout gave 16.15 dB
and -16.3 dB.

Cause
-----
The kit's sg13_lv_nmos takes given areas as they stand ("no adjustment for ng
is done"), and with ng above 1 the PSP device then carries about a third less
gate capacitance. An ac run of one 360/0.13 um device at 2.44 GHz gave 0.30 pF
at the gate with ng = 90 and the summed areas, 0.44 pF with the kit's own
areas for ng = 90, and 0.44 pF for 90 one-finger devices. Left to compute the
areas itself, the merged netlist came within 0.35 dB of the finger-by-finger
one, but it then carries estimated junctions in place of the drawn ones.

Fix
---
No own extraction is used. Every row is judged on signoff's finger-by-finger
extraction, which keeps the drawn junctions, and the cost in CPU time is
recorded with the whole sign-off run in the design review.
