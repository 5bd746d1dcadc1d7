Forced step taken from the rise
===============================

Symptom
-------
The first ``make tripcorners`` took the auto-zeroed rise of an 11 dB part as
the step that puts the trip at 11 dB, and checked that the flag sets 0.5 mV
below that step and clears 0.5 mV above it. At ss_cold (rise 14.24 mV) and
ff_cold (10.53 mV) the flag still set 0.5 mV above, so the search stopped
with no figure at those corners.

Cause
-----
The zeroing strobes bring ``det`` onto the comparator's trip point with no
tone, but the tone strobes trip it 0.2 to 0.6 mV lower: the tone's ripple
on ``det`` and the strobes' kickback differ from the quiet case. The step
that matters is the one at which the flag flips, not the rise.

Fix
---
The step is found by bisection on the flag, 2 mV either side of the rise,
to 0.1 mV. The rise is still printed beside it.
