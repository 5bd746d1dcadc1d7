ngspice control-language and kit traps
======================================

Symptom
-------
Scratch decks wrote stray files, lost vectors or stopped with errors.

Cause
-----
In the control language ``>`` inside ``let`` is taken as output redirection,
vectors of an ``op`` plot are not visible after a ``tran``, and indexing a
vector of a one-point ``noise`` plot fails with "indexing a scalar". The
kit's rppd needs a length of 0.5 um or more. The shell's ``PDK`` variable
names another kit, so the kit's ``.spiceinit`` loads no OSDI models in plain
ngspice runs.

Fix
---
Comparisons use ``gt``, values from an ``op`` are carried in variables, the
noise figure is taken from the whole vector, rppd lengths start at 0.5 um, and
plain ngspice runs use a ``.spiceinit`` that loads the kit's OSDI models by
absolute path.
