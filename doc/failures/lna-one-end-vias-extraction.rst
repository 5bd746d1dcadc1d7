Core extraction stalls with vias on one end of each finger
==========================================================

Symptom
-------
With M1 and M2 drawn as ``viadrn +20 viasrc -20`` and ``viadrn -20 viasrc
+20``, so that each stripe carries its via only at the end its strap leaves
from, ``make layout`` drew the core in about a second, but ``signoff extract
signoff/lna.toml lna`` did not finish. Magic's ``extract all`` on the
flattened core was stopped by a 20 minute time-out, where the landed
drawing extracts in about 2 s.

Cause
-----
Not traced. The flattened GDS read with the same "Cell flat boundary was
redefined" warnings as the landed one, and the extraction then spun in
``extract all`` without writing output.

Fix
---
None yet. The core stays drawn with full-length straps, which load M1's
drain with 254 fF (119 fF to ``src`` and 96 fF to ``out``, from ``signoff
extract signoff/lna.toml lna``). The change is kept out of the sources and
the item stays open in ``signoff/pending``.
