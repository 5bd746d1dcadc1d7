Trim DAC steps kicking the sink bias
====================================

Symptom
-------
In the DAC transfer bench at ss_hot, with each code held 250 ns, the step from
code 31 to code 32 was 0.045 mV against a mean of 0.48 mV, close to a missing
code. At the sample ``vdet`` sat 1.4 mV below its settled 435.0 mV.

Cause
-----
The first DAC switched each leg off at its drain. An idle leg's units fell into
the linear region, and their channel charge, drawn from ``vdet``, changed at
every code step. ``vdet`` carries the gate area of every unit and recovers
only through the reference diode, so after a major carry every sink ran low
for several hundred nanoseconds. A zeroing step lasts 100 ns.

Fix
---
Each leg is steered between the detector's source node and vdd by a pair of
switches driven from the code bit and its inverse, so the units stay saturated
and their gate charge does not move. ``vdet`` now stays within 0.01 mV over the
code sweep and the smallest step at ss_hot is 0.28 mV.
