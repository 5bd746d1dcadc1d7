StrongARM kickback read as a detector rise
==========================================

Symptom
-------
In the block-level runs made while the comparator was sized, ``det`` crept up
by about 7 mV over a few strobes with no tone while ``rep`` stayed put, enough
to set the flag in the quiet phase.

Cause
-----
Each strobe pulls about 110 fC of common-mode charge through the input pair's
gates. On the detector side the follower pushes current fast but sinks only
its bias current, so it rectifies the kick. On the replica side the tester
holds ``ref``.

Fix
---
Each input device of the comparator has a twin of the same size whose channel
is on during precharge and off during evaluation, driven by a weak inverter.
The twin returns the charge that the input device takes at the strobe. In
``testquiet`` at tt, ``det`` minus ``rep`` now moves by 0.23 mV across a strobe.
