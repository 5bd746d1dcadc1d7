Output node and input match detuned by loads left out of the sizing
===================================================================

Symptom
-------
In the sizing runs, once the wire-load estimates and the real detector input
were in place, the output node peaked at 2.97 GHz and the input match moved
off 2.44 GHz.

Cause
-----
M1's Cgs with Cex and the Miller capacitance gave more input capacitance than
planned, and the first output trim capacitor was sized without the detector's
coupling load.

Fix
---
The gate coil became 6.0 nH and the source coil 0.65 nH, and the output trim
capacitor went from 97 fF to 0.3 pF. The ``ac`` bench now gives 16.4 dB of
gain and -24.8 dB of S11 at tt.
