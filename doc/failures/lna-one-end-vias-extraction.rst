Core extraction stalls with vias on one end of each finger
==========================================================

Symptom
-------
With M1 and M2 drawn as ``viadrn +20 viasrc -20`` and ``viadrn -20 viasrc
+20``, so that each stripe carries its via only at the end its strap leaves
from, ``make layout`` drew the core in about a second, but ``signoff extract
signoff/lna.toml lna`` did not finish in 20 minutes, where the landed drawing
extracts in about 2 s.

Cause
-----
Magic's extraction itself ends in under 2 s. The stall is in ext2spice: a
backtrace of the spinning process shows ``nDecimals`` called from
``esSIvalue`` and ``spccapVisit`` with a capacitance of ``inf``, and the
digit loop never ends on an infinite value. A drawing cut to 10 and 8
fingers stalls the same way, so the cause lies in each finger and not in
their number. Its ``.ext`` file holds all 20 source and drain stripes as
bare diffusion nodes, with no contact in them, an infinite capacitance and
an infinite coupling to the Metal2 bus of ``d1``. The generator drawing one
device alone with the same options gives every stripe its contact; why the
core's script leaves them bare was not traced further. With the via ends
swapped, the extraction ends in 1.9 s but LVS finds every finger's
diffusion unconnected.

Fix
---
None yet. The core stays drawn with full-length straps, which load M1's
drain with 254 fF (119 fF to ``src`` and 96 fF to ``out``, from ``signoff
extract signoff/lna.toml lna``). A redraw needs the straps' vias placed by
the script itself rather than by the generator's one-end option. The item
stays open in ``signoff/pending``.
