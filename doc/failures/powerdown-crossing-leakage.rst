Power-down leakage over 1 uA at the fast and hot crossing
=========================================================

Symptom
-------
With ``en`` low, ``powerdown.supply_ua`` is 0.074 to 0.146 uA at the four
corners but 1.36 uA at ``ff_hot_lowv`` (fast transistors, 85 C, 1.08 V), over
the specification's 1 uA. The run was ``signoff sim`` of the power-down bench
with the crossings configuration included, extracted, at
tt, ss_hot, ss_cold, ff_cold and ff_hot_lowv (run folder
``build/work-power/pd-all``).

Cause
-----
Every switch holds its node as intended, so what remains is the
subthreshold leakage of devices whose gate sits at their source. The split
from device currents at the end of the same run is given below.

=========== ========
Block       Leakage
=========== ========
lna         0.728 uA
buffer      0.258 uA
bias        0.186 uA
detector    0.108 uA
comparator  0.055 uA
=========== ========

Most of it is the amplifier's M1 (360 um) with its gate at vss and its drain
held near vdd by the cascode, whose gate stays at vdd through its 5 kohm feed.
In the bias, the largest share is M15 (0.12 uA), which sees the whole supply
once M28 holds pb at vdd.

Fix
---
Not fixed. Nothing in the bias alone brings the total under 1 uA, because
the amplifier and the buffer carry 0.99 uA between them. Pulling the
cascode's gate to vss with ``en`` low would stack two off devices over M1 and
should cut its share several times. That change belongs to the amplifier
core and has not been simulated.
