Sequence restarted on a bias that was off
=========================================

Symptom
-------
In a run of the design review (R44) at tt, with ``en`` low for 200 ns in
the middle of the zeroing, the zeroing strobes started again 40 ns after
``en`` rose, with ``vdet`` still at 0 and ``det`` minus ``rep`` at +85 mV.
The code ended at 60, which the sequencer accepts, and ``det`` minus ``rep``
then settled at -9.57 mV, so good parts would fail.

Cause
-----
The internal reset was ``rst_n & test_en & en``, so the sequence restarted
whenever ``en`` or ``test_en`` rose again with ``rst_n`` high. An arming flag
set by the falling edge of ``rst_n`` would have stopped that but left every
part idle, because the tester's pattern drops ``rst_n`` first and raises
``test_en`` afterwards.

Fix
---
The kit's latch ``sg13g2_dllrq_1`` arms the sequencer on a level. It is
transparent while ``rst_n`` is low and cleared while ``en`` or ``test_en`` is
low, and the internal reset lasts until it holds 1. The sequencer bench now
raises ``en`` and ``test_en`` with ``rst_n`` high (no strobe for 32 cycles),
and raises each of them 1 us after ``rst_n`` fell (the sequence runs to
``done``).
