Via pads on the resistor heads below the minimum metal area
===========================================================

Symptom
-------
The first drawn core failed DRC in
``signoff run signoff/lna.toml --only drc,lvs -j 2``: two violations each of
M3.d and M4.d (Metal3 and Metal4 area under 0.144 um2), at the g1 head of R1
and at the vdd head of R2.

Cause
-----
The heads of a 0.5 um wide rppd hold a single contact, so the via stack that
lifts them to Metal5 is one cut wide. Metal3 and Metal4 grown by 0.06 um around
that cut cover only 0.10 um2.

Fix
---
The stack helper in ``layout/lna.tcl`` grows the metals by 0.15 um around a
single cut, which gives 0.25 um2. The same run then passed DRC.
