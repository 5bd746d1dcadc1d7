Generator pads of the bias under the metal minimums
===================================================

Symptom
-------
The first drawn bias failed DRC in
``signoff run signoff/bias.toml --only drc`` with 71 violations: 16 of M1.b,
23 of M1.d, 29 of M2.d, one of M2.c1 and two of TM1.a.

Cause
-----
On the 0.15 um wide start-up loads M5 and M16 the generator runs the gate
contact along the whole 10 um gate, and its ends come within 0.15 um of the
diffusion contact pads (M1.b). The gate pads that the generator draws on the
0.13 um and 0.5 um devices, the contact pads of the 0.15 um devices and the
via pads on the heads of the 0.5 um wide rppd segments are under the Metal1
and Metal2 minimum areas (0.09 and 0.144 um2) wherever nothing else is drawn
on them (M1.d, M2.d). Two were drawing slips: the Metal2 under the gate via of
M18 started at the cut's edge, and the TopMetal1 feed of vbuf overhung the C2
plate's edge by 0.12 um, which left a TopMetal1 sliver under 1.64 um wide.

Fix
---
M5 and M16 are drawn with ``polycov 60``, which keeps the gate contact to the
middle of the gate. Unused gate pads are lengthened by 0.2 um away from the
channel, the contact pads of M5 and M16 are 0.3 by 0.4 um, and the Metal2 on
every head of R2 is at least 0.36 by 0.5 um. The gate Metal2 of M18 starts
0.15 um below its cut, and the vbuf feed lies within the plate. Once the pad
short of ``bias-layout-pad-short.rst`` was mended as well,
``signoff run signoff/bias.toml --only drc,lvs`` found no violation.
