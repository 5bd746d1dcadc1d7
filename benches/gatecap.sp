* gadtest-lna gatecap: M1's gate capacitance in each netlist view
* =============================================================================
* gatecap.sp            gate capacitance of M1 by view
* =============================================================================

* M1 (360/0.13 um, 90 fingers of 4 um) at 0.55 V on its gate and 0.6 V on its
* drain, near its operating point in the core. Each view has its own sources,
* so the AC currents read the gate-to-ground and gate-to-drain capacitance.

* -----------------------------------------------------------------------------
* One-finger devices, ten to a group
* -----------------------------------------------------------------------------

* as drawn: junctions from the layout, pre_layout=0 as in the extraction
.subckt drawn10 d g s
x0 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
x1 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
x2 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
x3 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
x4 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
x5 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
x6 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
x7 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
x8 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
x9 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u pre_layout=0
.ends drawn10

* the same fingers with the schematic's pre_layout=1
.subckt sketched10 d g s
x0 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u
x1 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u
x2 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u
x3 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u
x4 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u
x5 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u
x6 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u
x7 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u
x8 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u
x9 d g s s sg13_lv_nmos w=4u l=0.13u ad=0.76p as=0.76p pd=4.38u ps=4.38u
.ends sketched10

* -----------------------------------------------------------------------------
* Views
* -----------------------------------------------------------------------------

* schematic: one device of 90 fingers, junctions estimated by the kit
vgs    gs  0  dc 0.55 ac 1
vds    ds  0  dc 0.6
xs     ds  gs  0  0  sg13_lv_nmos w=360u l=0.13u ng=90

* extraction: 90 one-finger devices
vge    ge  0  dc 0.55 ac 1
vde    de  0  dc 0.6
xe0    de  ge  0  drawn10
xe1    de  ge  0  drawn10
xe2    de  ge  0  drawn10
xe3    de  ge  0  drawn10
xe4    de  ge  0  drawn10
xe5    de  ge  0  drawn10
xe6    de  ge  0  drawn10
xe7    de  ge  0  drawn10
xe8    de  ge  0  drawn10

* fingers merged into one device with the extraction's pre_layout=0
vgm    gm  0  dc 0.55 ac 1
vdm    dm  0  dc 0.6
xm     dm  gm  0  0  sg13_lv_nmos w=360u l=0.13u ng=90 pre_layout=0

* 90 one-finger devices with pre_layout=1
vgf    gf  0  dc 0.55 ac 1
vdf    df  0  dc 0.6
xf0    df  gf  0  sketched10
xf1    df  gf  0  sketched10
xf2    df  gf  0  sketched10
xf3    df  gf  0  sketched10
xf4    df  gf  0  sketched10
xf5    df  gf  0  sketched10
xf6    df  gf  0  sketched10
xf7    df  gf  0  sketched10
xf8    df  gf  0  sketched10

.control
set num_threads=1
ac lin 3 2.43e9 2.45e9

let omega = 2*pi*2.44e9
let cgg = -imag(i(vgs))/omega*1e15
let cgd = imag(i(vds))/omega*1e15
meas ac schematic_cgg_ff find cgg at=2.44e9
meas ac schematic_cgd_ff find cgd at=2.44e9
let cgg = -imag(i(vge))/omega*1e15
let cgd = imag(i(vde))/omega*1e15
meas ac drawn_cgg_ff find cgg at=2.44e9
meas ac drawn_cgd_ff find cgd at=2.44e9
let cgg = -imag(i(vgm))/omega*1e15
let cgd = imag(i(vdm))/omega*1e15
meas ac merged_cgg_ff find cgg at=2.44e9
meas ac merged_cgd_ff find cgd at=2.44e9
let cgg = -imag(i(vgf))/omega*1e15
let cgd = imag(i(vdf))/omega*1e15
meas ac fingers_pre_layout_cgg_ff find cgg at=2.44e9
meas ac fingers_pre_layout_cgd_ff find cgd at=2.44e9
.endc

.end
