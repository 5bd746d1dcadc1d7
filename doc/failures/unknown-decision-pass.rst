Unknown decision passing the part
=================================

Symptom
-------
With ``decision`` floating, the default sequence of the sequencer in Icarus
ended with ``pass`` high (design review, R45).

Cause
-----
The quiet strobes failed the part with ``if (decision)`` and the tone strobes
with ``if (!decision)``. An unknown condition takes neither branch, so an
unknown decision was never counted as a failing one.

Fix
---
In both phases the failing assignment sits in the else branch of a test for
the expected decision, which an unknown decision takes. The sequencer bench
forces ``decision`` unknown or floating over whole sequences and over each
phase alone, in both sequences, and ``pass`` must stay 0.
