Repeated end sample leaks DC into the IM3 bins
==============================================

Symptom
-------
In a sizing run, a quick IIP3 estimate made in the deck disagreed with the
measurement module by about 6 dB.

Cause
-----
``linearize`` keeps both end points of the window, so the sample at the end
of the last period repeats the first one. The extra sample breaks the whole
number of periods and spreads the 0.68 V output level into every bin,
including the IM3 tones 44 dB below the fundamentals.

Fix
---
The repeated sample is dropped before the transform. The estimate and the
measurement module now agree.
