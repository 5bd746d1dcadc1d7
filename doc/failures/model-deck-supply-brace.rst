Model bench stopped on the whole front end's en pin
===================================================

Symptom
-------
In the first whole ``signoff run`` with the power-down, the ``model`` bench
stopped at every corner before its transient of the whole front end, so
``model_gain`` was "not measured".

Cause
-----
The new ``en`` source of that deck was written as ``{vdd}`` inside a Python
f-string, which reads it as a Python name and raised ``NameError``.

Fix
---
The brace is doubled, so the deck carries ngspice's ``{vdd}``, and a test now
renders every block deck of the model bench and checks the corner's supply
parameter in it. ``signoff sim signoff/gadtest_lna.toml model --corner tt``
then gave 0.028 dB.
