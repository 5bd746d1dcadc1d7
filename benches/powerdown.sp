Power-down supply current with en low, test_en low and then high
* =============================================================================
* powerdown.sp          supply current of the whole front end with en low
* =============================================================================

.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice
.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

* test_en rises halfway, so each half ends in its own settled window.
.param t_ramp     = 1u
.param t_test     = 20u
.param t_stop     = 40u
.csparam t_test   = {t_test}
.csparam t_stop   = {t_stop}

* -----------------------------------------------------------------------------
* Supply lead and front end
* -----------------------------------------------------------------------------

vsup    supply  0       pwl(0 0 {t_ramp} {vdd})
llead   supply  lead    1n
rlead   lead    vdd     0.5

xfe     rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna
* an 11.5 um square cap_cmim is 200 fF at the typical corner
xcload  rfout   0       cap_cmim w=11.5u l=11.5u

* -----------------------------------------------------------------------------
* Logic pins through the tester's 50 ohm channels, and an idle RF source
* -----------------------------------------------------------------------------

vpower  en_src   0       0
rpower  en_src   en      50
vtest   test_src 0       pwl(0 0 {t_test} 0 {t_test + 1n} {vdd})
rtest   test_src test_en 50
vclk    clk_src  0       0
rclk    clk_src  clk     50
vrst    rst_src  0       0
rrst    rst_src  rst_n   50
vauto   auto_src 0       0
rauto   auto_src autozero 50

rmeter  ref     meter   100
cmeter  meter   0       50p

vin     source  0       0
rsrc    source  rfin    50

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(test_en) vsup#branch

* Every node settles with en low from a supply ramp, so no operating point
* is needed, and the current is read from the transient alone.
tran 20n $&t_stop 0 20n
let isup = -vsup#branch
let test = v(test_en)

set wr_singlescale
set wr_vecnames
wrdata powerdown.txt isup test

* drain currents at the end, for the split by block
show n : ids > currents.txt
.endc

.end
