Auto-zeroed trim of the detector pair, no tone
* =============================================================================
* zeroing.sp            SAR trim of det onto rep through the sequencer
* =============================================================================

.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Tester pattern
* -----------------------------------------------------------------------------

* ref is read until t_force and forced at the reading plus force_offset,
* which stands for an offset of the pair that the trim must cancel. Rising
* clock edge k lies at t_clock + (k - 1) * period; the twenty-first falling
* edge raises tone_req and ends the clock. vdd_step moves the supply after
* the reading.
.param t_force      = 1u
.param t_release    = 1.5u
.param t_clock      = 1.55u
.param period       = 50n
.param cycles       = 21
.param t_stop       = {t_clock + cycles*period + 100n}
.param vdd_step     = 0
.param force_offset = 0

* -----------------------------------------------------------------------------
* Detector, comparator, sequencer and their bias
* -----------------------------------------------------------------------------

vsup   supply  0       pwl(0 {vdd} {t_force + 20n} {vdd} {t_force + 21n} {vdd + vdd_step})
lsup   supply  lead    1n
rsup   lead    vdd     0.5

* The amplifier's drain sits at vdd through its load coil, so the held
* detector input follows the supply.
vin    vdd     in      0.1

xbias  vbias   vbuf    vdet    en      vdd     0       bias
xdet   in      det     rep     ref     vdet    test_en
+      code0   code1   code2   code3   code4   code5   code6   vdd   0   detector
xcmp   det     rep     strobe  decision        vdd     0       comparator
xseq   clk     rst_n   test_en en      autozero        decision strobe tone_req pass done
+      code0   code1   code2   code3   code4   code5   code6   vdd   0   sequencer_cosim

* -----------------------------------------------------------------------------
* Logic pins
* -----------------------------------------------------------------------------

vclk   clk_src  0  pulse(0 {vdd} {t_clock} 1n 1n 24n {period} {cycles})
rclk   clk_src  clk       50
vrst   rst_src  0  pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rrst   rst_src  rst_n     50
vtest  test_src 0  {vdd}
rtest  test_src test_en   50
vauto  auto_src 0  {vdd}
rauto  auto_src autozero  50
vpower en_src   0  {vdd}
rpower en_src   en        50

* -----------------------------------------------------------------------------
* Tester channel on ref
* -----------------------------------------------------------------------------

rch    ref      channel  100
cch    channel  0        50p

* The meter draws nothing and its reading is held from t_force. The force
* relay then connects the held reading plus the offset to the channel.
emeter reading  0        channel  0  1
strack reading  held     track    0  tester_switch
chold  held     0        1n
eforce forced   0        held     0  1
voffset level   forced   {force_offset}
sforce level    channel  force    0  tester_switch

vtrack track    0  pwl(0 1 {t_force} 1 {t_force + 1n} 0)
vforce force    0  pwl(0 0 {t_force + 10n} 0 {t_force + 11n} 1)

.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.options method=gear reltol=1e-4
.tran 1n {t_stop}

.control
set num_threads=1
save v(strobe) v(det) v(rep) v(decision) v(tone_req) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
run

let strobe   = v(strobe)
let det      = v(det)
let rep      = v(rep)
let decision = v(decision)
let tone_req = v(tone_req)
let vdd      = v(vdd)
let code0    = v(code0)
let code1    = v(code1)
let code2    = v(code2)
let code3    = v(code3)
let code4    = v(code4)
let code5    = v(code5)
let code6    = v(code6)
set wr_singlescale
set wr_vecnames
wrdata zeroing.txt strobe det rep decision tone_req vdd code0 code1 code2 code3 code4 code5 code6
.endc

.end
