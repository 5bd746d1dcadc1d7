Metal2 source and drain straps load the buffer output
=====================================================

Symptom
-------
In the first drawing of the buffer, ``signoff extract signoff/buffer.toml
buffer`` gave 31.6 fF from ``out`` to vdd and 44.2 fF from ``out`` to vss,
where the schematic had estimated 10 fF of wiring on ``out``.

Cause
-----
The kit's Magic generator puts a via and a metal2 strap over the whole length
of every source and drain stripe by default. The 29 stripes on ``out`` then
ran 4 um alongside a vdd or vss stripe on both metal1 (0.21 um apart) and
metal2 (0.31 um apart), and Magic's sidewall capacitance at that spacing is
near 0.19 fF/um on metal1 and 0.15 fF/um on metal2.

Fix
---
The devices are drawn with ``viadrn -20 viasrc +20``, so the vias cover only
the fifth of each stripe next to its bus, drains at the top and sources at the
bottom, and metal2 no longer runs beside the other terminal. ``out`` now has
15.1 fF to vdd and 21.9 fF to vss, which is mostly the metal1 that the
contacts need, and the extracted gain rose by 0.05 to 0.06 dB at every corner.
Most of the remaining 0.37 dB between schematic and layout at tt comes from the
finger-by-finger devices of the extraction. A copy of the extracted netlist
with every wiring capacitor removed gave -4.56 dB against -4.24 dB for the
schematic.
