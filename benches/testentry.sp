Test mode entered from normal operation
* =============================================================================
* testentry.sp          ref settling after test_en rises
* =============================================================================

.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice
.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Normal operation, then test mode
* -----------------------------------------------------------------------------

* With test_en low the followers' sinks are off and ref drifts high on the
* tester's channel, so the operating point at t = 0 holds that level.
.param t_entry = 1u
.param t_stop  = 40u

xdut   rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna

vsup   supply  0       {vdd}
lsup   supply  lead    1n
rsup   lead    vdd     0.5

xcload rfout 0 cap_cmim w=11.5u l=11.5u

vrf    rfin_open 0     0
rrf    rfin_open rfin  50

vclk   clk_src  0  0
rclk   clk_src  clk       50
vrst   rst_src  0  0
rrst   rst_src  rst_n     50
vtest  test_src 0  pwl(0 0 {t_entry} 0 {t_entry + 1n} {vdd})
rtest  test_src test_en   50
vauto  auto_src 0  0
rauto  auto_src autozero  50
vpower en_src   0  {vdd}
rpower en_src   en        50

rch    ref     channel 100
cch    channel 0       50p

.tran 20n {t_stop}

.control
set num_threads=1
save v(test_en) v(ref) v(vdd)
run

let entry = v(test_en)
let ref = v(ref)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata testentry.txt entry ref vdd
.endc

.end
