Folded rppd extracted as one shorted device
===========================================

Symptom
-------
Before R2 (0.5 by 120 um) was drawn, the kit's folded rppd was tried in a
scratch cell made with
``magic::gencell sg13g2::rppd r2 w 0.5 l 20 nx 6 snake 1 bar 0 guard 0`` and
extracted by Magic (``extract all``, then ``ext2spice``). It came out as
``X0 R1 R1 sub rppd l=0.2466m w=3.2901``, with both ends on one net and a
length and width that the drawing does not have.

Cause
-----
Magic's resistor extraction does not follow the folded body of the
generator's rppd from one head to the other. Why it fails inside Magic was not
looked into.

Fix
---
R2 is drawn as straight segments from the same generator, linked in Metal1 at
alternate heads, with a dummy strip on either side. LVS merges the segments in
series into the schematic's 120 um. Each segment brings two contact heads,
which the extracted netlist simulates. An ngspice operating point at tt and
27 C gives 61.08 kohm for one 120 um rppd, 63.04 kohm for fifteen 8 um
segments (the first drawing) and 61.78 kohm for six 20 um segments. R2 is
therefore six 20 um segments, 1.1% over the schematic's value, placed under C3
where its 21 um height fits.
