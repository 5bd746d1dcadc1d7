* gadtest-lna startup: bias start-up on a 10 us supply ramp
* =============================================================================
* startup.sp            bias loops after a ramp from 0 V
* =============================================================================

.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice
.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Supply, test pins and tester meter
* -----------------------------------------------------------------------------

vsup    supply  0       pwl(0 0 10u {vdd})
llead   supply  lead    1n
rlead   lead    vdd     0.5

vclk    clk_src 0       0
rclk    clk_src clk     50
vrst    rst_n   0       0
vtest   test_en 0       0
vauto   autozero 0      0
* en strapped to the supply, as on a board
rpower  vdd     en      50

rmeter  ref     meter   100
cmeter  meter   0       50p

* -----------------------------------------------------------------------------
* Idle RF source, front end and mixer load
* -----------------------------------------------------------------------------

vin     source  0       0
rsrc    source  rfin    50

xfe     rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna
* an 11.5 um square cap_cmim is 200 fF at the typical corner
xcload  rfout   0       cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
save v(vdd) vsup#branch v(xfe.xbias.nr) v(xfe.xbias.nx)

* Each self-biased loop is watched at its own resistor, whose voltage
* follows the loop's branch current; the supply current is kept as well.
tran 10n 20u
let vdd = v(vdd)
let isup = -i(vsup)
let gm_loop = v(xfe.xbias.nr)
let vgs_loop = v(xfe.xbias.nx)

set wr_singlescale
set wr_vecnames
wrdata startup.txt vdd isup gm_loop vgs_loop
.endc

.end
