Tone window one sample short
============================

Symptom
-------
The chain gain was taken over 25 ns although the deck wrote 50 ns of tone.

Cause
-----
The deck wrote 25000 points at 2 ps, which span 49.998 ns. The measurement
uses the largest whole number of 25 ns periods that fits the record, so it
kept one period.

Fix
---
The record holds 25001 points, so its span is exactly 50 ns.
