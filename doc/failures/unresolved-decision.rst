Unresolved decision read as the previous one
============================================

Symptom
-------
In a block-level sizing run with the input pair turned off after a decision
of 1, ``q`` kept reading 1 at the following strobes.

Cause
-----
The SR latch held its last state when the StrongARM did not resolve. A clear
pulse made by one inverter lasted about 50 ps, too short to flip the latch,
and at ss_cold it did not form at all.

Fix
---
A NOR latch is cleared at the start of every evaluation by a pulse from three
slow inverters, 0.5 to 1.1 ns long, so a decision that never resolves reads as
0, as the test sequence requires.
