* gadtest-lna sweep: gain and S11 from 1 to 4 GHz
* =============================================================================
* sweep.sp              gain and input match over frequency
* =============================================================================

.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice
.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Supply, test pins and tester meter
* -----------------------------------------------------------------------------

vsup    supply  0       {vdd}
llead   supply  lead    1n
rlead   lead    vdd     0.5

vclk    clk_src 0       0
rclk    clk_src clk     50
vrst    rst_n   0       0
vtest   test_en 0       0
vauto   autozero 0      0
vpower  en      0       {vdd}

rmeter  ref     meter   100
cmeter  meter   0       50p

* -----------------------------------------------------------------------------
* RF source, front end and mixer load
* -----------------------------------------------------------------------------

vin     source  0       dc 0 ac 1
rsrc    source  rfin    50

xfe     rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna
* an 11.5 um square cap_cmim is 200 fF at the typical corner
xcload  rfout   0       cap_cmim w=11.5u l=11.5u

.control
set num_threads=1

ac lin 121 1e9 4e9

* gain over the available source voltage, Vs/2 = 0.5
let gain = db(v(rfout) / 0.5)
let zin = v(rfin) / ((1 - v(rfin)) / 50)
let s11 = db((zin - 50) / (zin + 50))
meas ac gain_db find gain at=2.44e9
meas ac s11_db find s11 at=2.44e9

set wr_singlescale
set wr_vecnames
wrdata sweep.txt gain s11
.endc

.end
