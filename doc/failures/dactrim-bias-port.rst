Trim bench stopped at the bias instance
=======================================

Symptom
-------
``benches/dactrim.sp`` stopped in ngspice before any analysis, yet the
datasheet's trim table cited it.

Cause
-----
The bias block gained its ``en`` pin for power-down, and the bench, which no
row judged, was not run again and kept the old port list.

Fix
---
The instance carries ``en`` tied high, and the bench gained rows of its own
(range at codes 1 and 126, largest step), so it runs at every corner in CI.
With the port repaired the six-bit figures at ss_hot and ff_cold were
reproduced exactly before the trim was widened.
