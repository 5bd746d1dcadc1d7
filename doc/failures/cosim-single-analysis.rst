Co-simulated sequencer runs once per ngspice process
====================================================

Symptom
-------
A deck that holds the top level and runs a second analysis (an ``op`` before
``ac``, two ``ac`` runs for S parameters, or ``reset`` and a second ``tran``)
prints "This VVP simulation has already run" and d_cosim count-mismatch
warnings. The sequencer's outputs then stay low, and signoff voids the run on
the warnings.

Cause
-----
Icarus' ``libvvp`` is loaded once per process, is never unloaded, and refuses
a second run.

Fix
---
Every deck that includes the top level holds exactly one analysis. The
stability bench uses one ``sp`` analysis with two port sources in place of two
AC runs, and the test-mode benches read and force ``ref`` inside a single
transient, with the tester's sample-and-hold taking the meter reading at 1 us.
