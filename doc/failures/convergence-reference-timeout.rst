Reference runs stopped by the sign-off time-out
===============================================

Symptom
-------
The first reference runs of the time-step study (``testmode``, ``autotone``
and ``chain`` at tt with a fixed 2 ps maximum step) ended after 30 minutes
with "ngspice had not finished after 30 minutes" and no figures.

Cause
-----
signoff sim stops every ngspice run after 30 minutes unless the configuration
allows more. A 2 ps step over the whole sequence is over a million time
points at about 4 ms of CPU each.

Fix
---
The study runs from a configuration of its own that includes the front end's
and sets a longer patience, so the front end's own time-out stays as it is.
