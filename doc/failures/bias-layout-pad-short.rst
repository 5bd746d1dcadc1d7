Lengthened gate pads shorted na and nr to vss
=============================================

Symptom
-------
After the unused gate pads were lengthened for M1.d,
``signoff run signoff/bias.toml --only drc,lvs`` failed LVS with 11 nets in
the layout against 13 in the schematic. The nets na and nr were unmatched, and
the layout's vss held two NMOS gates and two source/drain ends that the
schematic's does not.

Cause
-----
The helper that lengthens the bottom pads of a row of fingers was given the x
of the row's outer contact, where it expects the row's centre. Its pads landed
one and a half fingers to the side, where they overlapped the bottom gate pads
of neighbouring fingers and joined the M4 gates (na) to the M4 dummies (nr),
and M3's gate to its vss dummy.

Fix
---
Every call passes the centre of its row of fingers, as the device placement
does. The same command then passed LVS, with 31 devices and 5 ports matched.
