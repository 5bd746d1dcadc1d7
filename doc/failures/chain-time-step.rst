Chain transient limited by its own step argument
================================================

Symptom
-------
The first ``chain`` deck used ``tran 2p 2.1u`` and would have taken about a
million steps, far over its 60 s budget.

Cause
-----
ngspice caps the internal time step at the print step of ``tran``, so a 2 ps
print step over 2.1 us forces a 2 ps step through the whole bias start-up.

Fix
---
The deck uses ``tran 1n``. Truncation-error control holds the step near 7.5 ps
while the tone runs, and the record is interpolated onto a 2 ps grid for the
tone measurement.
