Latch mismatch dominated the comparator offset
==============================================

Symptom
-------
In the block-level mismatch runs made while sizing, the untrimmed offset sigma
of the comparator was near 4 mV, over the 1.8 mV budget.

Cause
-----
With a strong tail device (10 um / 0.13 um) the input pair hands over to the
latch almost at once, so the latch NMOS mismatch reached the input with a gain
of about 1.3.

Fix
---
A current-limited tail of 1 um / 1 um slows the integration phase, which cuts
the latch's share to a gain of about 0.2. The flag is right in all 20
mismatch samples of ``testmode`` and ``testquiet``.
