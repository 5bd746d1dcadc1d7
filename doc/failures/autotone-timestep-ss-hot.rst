Auto-zeroed sequence stops in a zeroing strobe at ss_hot
========================================================

Symptom
-------
In the first whole ``signoff run`` with the seven-bit trim and the later
tone, ``autotone`` and ``autoquiet`` at ss_hot stopped with "Timestep too
small" at 2.103 us, 3 ns after the rising clock edge of the fourth zeroing
strobe, so ``autozero_pass_with_tone`` and ``autozero_clear_without_tone``
had no value there. Both had been run at tt alone while the trim was built.

Cause
-----
The comparator's regeneration in that strobe, with the trapezoidal
integration that the test sequences keep from the convergence study. The
zeroing bench, which runs the same detector, comparator and sequencer with
gear integration, never stopped.

Fix
---
The two auto-zeroed decks integrate with gear. At ss_hot ``autotone`` then
passes with a rise of 28.6 mV and ``autoquiet`` stays clear. Gear reads the
rise lower than trapezoidal integration against the 2 ps reference (7.2%
against 3.9% at tt in the convergence record), which the two rows do not
see, since they judge the flags alone. The default sequence's decks keep
trapezoidal integration, and no stop was seen in them.
