Detector sinks starved by a mismatched reference diode
======================================================

Symptom
-------
In the first ``signoff run`` of the whole front end, ``testmode.settle_ns``
was 191.7 ns at ss_hot, over the 100 ns limit at three of the four corners.

Cause
-----
The detector's sinks (4 um / 4 um) were sized for a reference diode of the same
geometry, but the bias made ``vdet`` from a 4 um / 1 um diode. At the same gate
voltage the long sinks carried 1.9 uA in place of 8 uA, and the follower's
time constant grew in proportion.

Fix
---
The bias mirrors its reference at twice the current into a 4 um / 4 um diode,
which the sinks copy, so each follower carries 8 uA at tt. Settling is now
29.5 to 55.2 ns over the corners.
