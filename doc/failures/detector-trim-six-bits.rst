Six-bit trim too coarse at its low-current end
==============================================

Symptom
-------
With six bits (63 units, span 2.13 at ss_hot) the steps from code 0 to 23
were 0.41 to 0.56 mV at ss_hot. With the tester's force 10.5 mV above the
reading the code ended at 3 and left 0.69 mV after zeroing, over the 0.6 mV
row. The residual row had only been run with the force at the reading, where
the code lands near the balance and the step is smallest.

Cause
-----
The trim moves ``det`` by the log of the sink current ratio, so the first
step is Ut ln(1 + (S - 1)/63) for a span S. A range of 8 mV at -40 C needs S
of at least 2.2, and that first step is then near 0.59 mV at 85 C. No span
meets both with 63 units. Two clock cycles per zeroing step also left 0.21 mV
unsettled at the low-current end at ss_hot.

Fix
---
The trim has seven bits (127 units of 0.2 um / 37.6 um, span 2.3 at tt and
2.4 at ss_hot), and each zeroing step takes three clock cycles. The largest
step at ss_hot is 0.344 mV and codes 1 and 126 reach +9.44 and -9.72 mV at
ff_cold (``signoff sim signoff/gadtest_lna.toml dactrim --corner
tt,ss_hot,ss_cold,ff_cold --samples 0``, schematic). The residual row is now
judged with the force 8 mV below and above the reading as well.
