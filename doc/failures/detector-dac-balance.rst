Trim range and LSB not met with the pair balanced at mid-code
=============================================================

Symptom
-------
A first cut with 0.3 um / 22.8 um units and 25 units in the replica reached
11.1 mV of range at ss_cold and 10.7 mV at ff_cold, but its mean LSB at ss_hot
was 0.48 mV, over 0.4 mV. Moving the balance to mid-code, as first planned,
makes this worse.

Cause
-----
A sink step moves ``det`` by the log of the current ratio. A linear DAC that is
balanced at mid-code spans a ratio of at least 3.0 to reach 8 mV above the
balance, so its mean LSB at 85 C exceeds 0.5 mV. The mean LSB is set by the
span alone, and the range at each end by where the balance lies in that span,
measured in log terms.

Fix
---
The units are sized for a span near 2.05 in current, and the replica carries
26 units, so the balance lies at code 26, the centre of the span in log terms.
At tt the detector's sink at code 0 is 0.69 times the replica's. The SAR finds the balance wherever it lies.
Units were lengthened to 32.3 um and M3 and M4 shortened to 4.25 um so the
follower stays near 8 uA at the balance.
