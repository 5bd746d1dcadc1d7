Asynchronous reset that never fired in the testbench
====================================================

Symptom
-------
In the scratch Icarus testbench used while the sequencer was written, every
flop stayed unknown.

Cause
-----
``rst_n`` was set low in its declaration, which makes no edge at time 0, so
the ``negedge`` reset never triggered.

Fix
---
The testbench drives ``rst_n`` low after time 0. Under d_cosim the bridge's
start-up write makes the edge, and no unknown state was seen there.
