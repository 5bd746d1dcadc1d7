Detector current reference held up only by its start-up branch
==============================================================

Symptom
-------
The first reference for the detector's current sinks, a second constant-gm
loop with a resistor across its diode, carried current only while its start-up
injector stayed on.

Cause
-----
The resistor across the diode raised the loop gain above 1 at the intended
operating point, so the loop had no stable state there. A constant-gm loop
also gives a current that falls at cold, which the detector's settling cannot
afford.

Fix
---
The detector reference is a weak-inversion Vgs/R loop with its own start-up.
It fits in 1.08 V, and its current rises at cold.
