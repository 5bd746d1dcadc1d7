* coil_y.sp            Y parameters of the three coils
* =============================================================================
* Run from the project root with plain ngspice: ngspice -b benches/coil_y.sp
* Writes build/coil/load.txt, gate.txt and source.txt (wrdata tables).
* =============================================================================

.include spice/coil.spice
.include spice/gadtest_lna.spice

* Y11: port 1 driven, port 2 shorted. Y12: port 2 driven, port 1 shorted.
.subckt ytest ground k=1
vd11   p11  ground  dc 0 ac 1
vs11   p21  ground  dc 0
x11    p11  p21     ground  coil k={k}
vs12   p12  ground  dc 0
vd12   p22  ground  dc 0 ac 1
x12    p12  p22     ground  coil k={k}
.ends ytest

xload   0  ytest k=1
xgate   0  ytest k={lg_henry/6.05n}
xsource 0  ytest k={ls_henry/6.05n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell mkdir -p build/coil
ac lin 976 0.5g 20g

let y11r = real(-i(v.xload.vd11))
let y11i = imag(-i(v.xload.vd11))
let y12r = real(-i(v.xload.vs12))
let y12i = imag(-i(v.xload.vs12))
wrdata build/coil/load.txt y11r y11i y12r y12i

let y11r = real(-i(v.xgate.vd11))
let y11i = imag(-i(v.xgate.vd11))
let y12r = real(-i(v.xgate.vs12))
let y12i = imag(-i(v.xgate.vs12))
wrdata build/coil/gate.txt y11r y11i y12r y12i

let y11r = real(-i(v.xsource.vd11))
let y11i = imag(-i(v.xsource.vd11))
let y12r = real(-i(v.xsource.vs12))
let y12i = imag(-i(v.xsource.vs12))
wrdata build/coil/source.txt y11r y11i y12r y12i
.endc
.end
