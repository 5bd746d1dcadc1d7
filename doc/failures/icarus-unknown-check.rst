Unknown-output check in Icarus reported known values
====================================================

Symptom
-------
A check for unknown outputs in the scratch Icarus testbench used while the
sequencer was written failed on outputs that were 0 or 1.

Cause
-----
In Icarus 13, ``$isunknown`` applied to a concatenation returns 1 for known
values.

Fix
---
The outputs are assigned to a vector first, or tested with
``(^{...}) === 1'bx``.
