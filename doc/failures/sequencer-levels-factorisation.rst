Test transients slowed by the sequencer's level sources
=======================================================

Symptom
-------
One ``testmode`` run at tt took 277 CPU seconds, against 163 s on the sources
before the trim, the power-down and the kit's cells, with the same 25,300
accepted time points. ngspice's ``rusage all`` put the matrix factorisation
at 48.9 s against 7.5 s.

Cause
-----
The sequencer wrapper set its ten logic levels with sources that read the
vdd node, v(x) times v(vdd, vss), and set the input threshold from the vdd
node too. Their rows couple vdd, which every block shares, to the logic
nodes, and the factorisation filled in.

Fix
---
The levels and the threshold take the nominal supply parameter; the kit's
cells behind them still run from the vdd pin. The factorisation fell to
15.6 s, with the figures unchanged (``testmode`` at tt: rise 36.37 mV
before and after). The matrix load, up from 160 to 206 s with the added
devices, remains.
