* =============================================================================
* coil.spice            pi model of the cited spiral, scaled by k
* =============================================================================
* Load coil of "Effects of Dummy patterns and Substrate on Spiral Inductors for
* Sub-micron RF ICs", Table I, row "20 um distance dummy" (k = 1, 6.05 nH).
* Every impedance scales by k, so Q(f) and the self-resonance stay put.

.subckt coil p1 p2 sub k=1

* series branch
ls    p1  mid  {6.05n*k}
rs    mid p2   {6.6*k}
cs    p1  p2   {15f/k}

* port 1 substrate
cox1  p1  sb1  {101f/k}
rb1   sb1 sub  {1520*k}
cb1   sb1 sub  {25f/k}

* port 2 substrate
cox2  p2  sb2  {114f/k}
rb2   sb2 sub  {1310*k}
cb2   sb2 sub  {25f/k}

.ends coil
