Test sequence after entry from normal operation
* =============================================================================
* testrelease.sp        sequencer start after rst_n and test_en
* =============================================================================

.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice
.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Tester pattern
* -----------------------------------------------------------------------------

* rst_n is low from the start and test_en rises at t_entry. The release
* comes 4 us later, as in the tester's pattern, and clk runs at 20 MHz from
* one period after it with no pause and no tone. t_release below t_entry
* releases rst_n first, so that test_en rises with rst_n high and clk
* running, which must leave the sequencer idle.
.param t_entry   = 1u
.param t_release = 5u
.param period    = 50n
.param t_clock   = {t_release + period}
.param t_stop    = {max(t_entry, t_clock) + 40*period}

xdut   rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna

vsup   supply  0       {vdd}
lsup   supply  lead    1n
rsup   lead    vdd     0.5

xcload rfout 0 cap_cmim w=11.5u l=11.5u

vrf    rfin_open 0     0
rrf    rfin_open rfin  50

vclk   clk_src  0  pulse(0 {vdd} {t_clock} 1n 1n 24n {period})
rclk   clk_src  clk       50
vrst   rst_src  0  pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rrst   rst_src  rst_n     50
vtest  test_src 0  pwl(0 0 {t_entry} 0 {t_entry + 1n} {vdd})
rtest  test_src test_en   50
vauto  auto_src 0  0
rauto  auto_src autozero  50
vpower en_src   0  {vdd}
rpower en_src   en        50

rch    ref     channel 100
cch    channel 0       50p

.option method=gear reltol=1e-4

.tran 10n {t_stop}

.control
set num_threads=1
save v(test_en) v(rst_n) v(xdut.strobe) v(tone_req) v(done) v(pass) v(vdd)
run

let entry   = v(test_en)
let release = v(rst_n)
let strobe  = v(xdut.strobe)
set wr_singlescale
set wr_vecnames
wrdata testrelease.txt entry release strobe tone_req done pass vdd
.endc

.end
