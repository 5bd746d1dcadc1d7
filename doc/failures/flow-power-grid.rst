Sequencer core too small for the platform's power grid
======================================================

Symptom
-------
The first floorplans of the sequencer, with a core sized for its 36 cells
(770 um2 after synthesis), stopped the stock flow in the power grid
step with PDN-0185.

Cause
-----
The platform's grid places TopMetal2 straps at a fixed pitch, and a core
narrower than that pitch leaves a strap with nothing to connect.

Fix
---
The die and core are set explicitly on the site and row grid, with a core
about 60 um wide (``flow/config.mk``), and the placement density is 0.60.
