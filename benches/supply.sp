* gadtest-lna supply: vdd node impedance with the supply lead
* =============================================================================
* supply.sp             vdd impedance from 0.1 to 20 GHz
* =============================================================================

.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice
.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Supply lead with a 1 A AC probe at the vdd pin
* -----------------------------------------------------------------------------

vsup    supply  0       {vdd}
llead   supply  lead    1n
rlead   lead    vdd     0.5
iprobe  0       vdd     dc 0 ac 1

* -----------------------------------------------------------------------------
* Test pins, RF source and mixer load as in normal operation
* -----------------------------------------------------------------------------

vclk    clk_src 0       0
rclk    clk_src clk     50
vrst    rst_n   0       0
vtest   test_en 0       0
vauto   autozero 0      0
vpower  en      0       {vdd}
rmeter  ref     meter   100
cmeter  meter   0       50p

vin     source  0       0
rsrc    source  rfin    50

xfe     rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna
xcload  rfout   0       cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
ac dec 400 1e8 2e10

let zmag = mag(v(vdd))
set wr_singlescale
set wr_vecnames
wrdata supply.txt zmag
.endc

.end
