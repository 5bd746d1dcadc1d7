Detector filter too slow at ss_cold
===================================

Symptom
-------
In the block-level sizing runs the detector settled to 5% of its rise in
62 ns at ss_cold, over the 60 ns target.

Cause
-----
The 4 kohm rhigh of the output filter dominated the time constant, and rhigh
is highest in its worst-case section at -40 C.

Fix
---
The filter resistor is 2 kohm of rhigh into 2.0 pF of cap_cmim. The filter
still absorbs the strobe's kickback.
