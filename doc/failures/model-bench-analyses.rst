Noise run of the model bench aborted
====================================

Symptom
-------
The core run of the model bench printed "Noise input source vtone1 has no
AC value" and "noise simulation(s) aborted". Once that was mended,
``setplot noise1`` failed whenever the noise analysis followed an ``op`` and
two ``ac`` runs.

Cause
-----
The noise analysis needs an AC magnitude on its input source, while the
output impedance run needs it at zero. With the noise analysis after an
``op`` and two ``ac`` runs, ``setplot noise1`` failed although the spectrum
was in the current plot; why the name was missing was not traced.

Fix
---
The tone source carries ``ac 1``, the impedance run sets it to zero with
``alter @vtone1[acmag] = 0`` and turns the probe on, and the noise analysis
runs first in the deck.
