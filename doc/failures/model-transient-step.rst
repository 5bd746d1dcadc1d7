Model coefficients lost gain to the transient step
==================================================

Symptom
-------
The first model bench took a1 of the core from a two-tone transient with a
2 ps step, and the core's run alone took 75 s at tt, most of the 120 s
budget of the bench. With a 10 ps step it took 22 s, but the gain fell by
0.12 dB (19.22 against 19.33 dB at the output node).

Cause
-----
Gear integration damps a 2.44 GHz tone in proportion to the square of the
step, so the fundamental read from a coarse transient is low. The IM3
product is damped alike.

Fix
---
a1 of the core and of the buffer comes from an AC analysis at the bias
point, and a3 from the ratio of the IM3 product to the fundamental in a
10 ps transient, which the damping leaves within 0.1 dB. Only the whole
front end's gain, which the model is compared with, runs with a 2 ps step,
over 10 ns from 8 ns on.
