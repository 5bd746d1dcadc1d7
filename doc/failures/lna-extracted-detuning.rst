Input match and output node detuned by the drawn core
=====================================================

Symptom
-------
With the first drawn core extracted,
``signoff sim signoff/gadtest_lna.toml ac --corner tt,ss_cold`` gave 15.19 dB
of gain at tt and 13.48 dB at ss_cold, against 16.42 and 15.01 dB on the
schematic, and S11 rose from -28.1 to -12.7 dB at tt. A wide sweep of the same
runs put the input match at 2.25 GHz in place of 2.44 GHz and the peak gain
near 2.05 GHz.

Cause
-----
The extraction adds capacitance at M1's gate that the schematic never had:
C1's bottom plate to the substrate (72 fF on g1), the drain strips beside the
gate fingers (14 fF from d1 to g1), and the 20% more gate capacitance of the
fingers simulated one by one. The input resonance fell by about 8%, and the
same finger and wiring loads pulled the output node down.

Fix
---
The gate coil went from 6.0 to 5.4 nH, Cex (C2, 8 um square) was dropped since
the drawn gate now carries more than it gave, and the trim capacitor C4 went
from 14 to 10 um square. A grid over the three on the extracted netlist (gate
coil 5.0 to 6.0 nH, C4 6 to 14 um, C2 0 to 8 um) picked these. The same
``ac``, ``noise`` and ``stability`` runs then gave 14.59 dB of gain and
-14.6 dB of S11 at ss_cold, a noise figure of 3.17 dB at ss_hot and a smallest
mu of 1.17.

The de-Q resistor R3 then went from 1.7 to 2.0 um long (about 128 to
150 ohm), which adds 0.9 to 1.0 dB of gain at every corner on the extraction
with mu unchanged at 1.17 (ss_cold), so that the detector's rise keeps its
margin at the crossing of slow, hot transistors with best-case passives.
