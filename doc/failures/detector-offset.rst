Detector offset over its budget
===============================

Symptom
-------
In the block-level mismatch runs made while the detector was sized, ``det``
minus ``rep`` showed a sigma of 1.85 mV, over the 1.5 mV budget.

Cause
-----
The 14 um2 followers met their own share, but the current mismatch of the
small sinks added about 0.7 mV.

Fix
---
The followers are 20.3 um2 and the sinks 16 um2. Over the 20 samples of
``testmode``, ``det`` minus ``rep`` before the first strobe has a sigma of
0.90 mV.
