SR latch loading caused a fixed comparator offset
=================================================

Symptom
-------
In the block-level sizing runs the comparator showed more than 6 mV of offset,
and ``q`` stuck at 1.

Cause
-----
The SR latch was wired straight to the StrongARM's latch nodes, and its load on
them depended on the stored state.

Fix
---
Two identical inverters buffer the latch nodes, so both see the same load
whatever the SR latch holds. The trip point from the ``trip`` bench is now
within 0.13 mV of zero at every corner.
