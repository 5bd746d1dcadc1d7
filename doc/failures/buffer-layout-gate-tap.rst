Gate tap makes the gate ring a wide line
========================================

Symptom
-------
After the gate taps of the buffer were made 1.2 um tall to hold more vias,
``signoff run signoff/buffer.toml -j 2`` failed DRC on M1.e at (3.26, 12.87)
and (3.26, 4.97), the middle of the west side of each gate ring.

Cause
-----
The tap's metal1 merges with the 0.16 um gate ring, so the ring counts as
wider than 0.15 um over the tap's height. Over more than 1 um of parallel run
M1.e then asks 0.22 um to the first source/drain stripe, which the generator
places 0.18 um away.

Fix
---
The taps are 0.9 um tall and carry two via cuts each, and DRC is clean.
