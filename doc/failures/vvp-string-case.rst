Sequencer bench dropped rst_n in place of test_en and en
========================================================

Symptom
-------
With ``en`` removed from the sequencer's reset on a scratch copy, the
sequencer bench still printed ``failures = 0``. Its log held ten lines of
``VVP ERROR: %cmp/u operand width mismatch``.

Cause
-----
The bench chose the dropped input with a ``case`` on a ``string``. Icarus 13
compiles it, but vvp compares the string against the labels with a
zero-width operand, reports the error and takes the first label, so every
drop case dropped ``rst_n``. vvp still exits with status 0.

Fix
---
The bench picks the input with ``if`` and ``==`` on the string, and
``tb/run.sh`` fails a bench whose log holds a ``VVP ERROR`` line. The same
copy then gave ``failures = 10``.
