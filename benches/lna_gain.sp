* gadtest-lna lna_gain: amplifier core gain with its coils
* =============================================================================
* lna_gain.sp           core voltage gain at 2.44 GHz
* =============================================================================

* the top level holds the gate and source coil values
.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice

* -----------------------------------------------------------------------------
* Supply lead and bias
* -----------------------------------------------------------------------------

vsup    supply  0       {vdd}
llead   supply  lead    1n
rlead   lead    vdd     0.5

xbias   vbias   vbuf    vdet    vdd     vdd     0       bias

* -----------------------------------------------------------------------------
* RF source, coils and core
* -----------------------------------------------------------------------------

vin     source  0       dc 0 ac 1
rsrc    source  rfin    50

xlg     rfin    gate    0       coil    k={lg_henry/6.05n}
xls     src     0       0       coil    k={ls_henry/6.05n}
xld     vdd     out     0       coil    k=1

xdut    gate    src     out     vbias   vdd     0       lna

* the output buffer and its 200 fF mixer load
xbuf    out     rfout   vbuf    vdd     0       buffer
xcload  rfout   0       cap_cmim w=11.5u l=11.5u

.control
set num_threads=1

ac lin 81 2.40e9 2.48e9

* gain over the available source voltage, Vs/2 = 0.5
let gain = db(v(out) / 0.5)
meas ac gain_db find gain at=2.44e9
.endc

.end
