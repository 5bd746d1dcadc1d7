Replica balanced off the detector by its sink switch
====================================================

Symptom
-------
In the seven-bit trim's first cut, ``det`` lay 0.19 mV above ``rep`` at the
balance code at ff_cold, and codes 1 and 126 reached +9.07 and -10.16 mV, so
the weaker side set the range.

Cause
-----
The DAC steers its units between the detector's source and vdd, so the
detector's sink switch M5 carries all 127 units at every code, about 1.5
times the replica's current. With M5 and M6 equal, M5 dropped more, which
took that much off the gate drive of M3, and the replica's current stood
0.8% above the detector's at the balance code.

Fix
---
M6 is 2.6 um, two thirds of M5, so both switches drop alike. ``det`` minus
``rep`` at the balance code is now within 0.04 mV at every corner, and the
fixed leg was set to 52 units, where codes 1 and 126 reach equal distances at
ff_cold.
