20 pF of decoupling leaves vdd too high in impedance
====================================================

Symptom
-------
In the AC sweeps made while the core was sized, 20 pF direct plus 20 pF
damped left 11 ohm on vdd at 1 GHz behind the benches' 1 nH and 0.5 ohm
supply lead, over the 5 ohm allowed from 1 to 4 GHz.

Cause
-----
The lead's reactance at 1 GHz is 6.3 ohm, so the decoupling must be well under
that over the whole band, at best-case capacitance too.

Fix
---
Four 9.6 pF cap_cmim sit directly on vdd and four more behind a 2.9 ohm rppd,
about 77 pF in all. The ``supply`` bench now gives 3.2 to 3.9 ohm as the
largest impedance from 1 to 4 GHz over the corners, and no resonance above
1.5 GHz.
