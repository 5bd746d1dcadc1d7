Test mode with the tone started after the tone strobes
* =============================================================================
* testlate.sp           test sequence with a late tone
* =============================================================================

.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice
.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Tester pattern
* -----------------------------------------------------------------------------

* ref is read until t_force, forced 10 mV higher from then on, and rst_n is
* released once the filters have settled. Rising clock edge k of the sequence
* lies at t_clock + (k - 1) * period, delayed by the pause from edge 7 on. The
* tone starts with cycle 13, after the last tone strobe, and the clock runs on
* to cycle 20 so that the detector settles while pass must stay clear.
.param t_force    = 1u
.param t_release  = 1.5u
.param t_clock    = 1.55u
.param period     = 50n
.param pause      = 200n
.param t_resume   = {t_clock + 6*period + pause}
.param t_tone     = {t_resume + 6*period}
.param t_stop     = {t_resume + 14*period}
.param force_step = 10m
.param tone_dbm   = -25
.param tone_level = {tone_dbm}
.param tone_amp   = {sqrt(8*50*1e-3*pow(10, tone_level/10))}

* -----------------------------------------------------------------------------
* Front end
* -----------------------------------------------------------------------------

xdut  rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna

* supply lead
vsup   supply  0       {vdd}
lsup   supply  lead    1n
rsup   lead    vdd     0.5

* mixer load
xcload rfout 0 cap_cmim w=11.5u l=11.5u

* -----------------------------------------------------------------------------
* RF source
* -----------------------------------------------------------------------------

* The sine starts from zero phase at t_tone, so the record before it carries
* no RF and the solver takes long steps there.
vrf    rf_open  0       dc 0 sin(0 {tone_amp} 2.44g {t_tone})
rrf    rf_open  rfin    50
vtone  tone     0       pwl(0 0 {t_tone} 0 {t_tone + 1p} 1)

* -----------------------------------------------------------------------------
* Logic pins
* -----------------------------------------------------------------------------

* Both clock bursts drive one 50 ohm channel: cycles 1 to 6, then 7 to 20
* after the pause.
vclk1  clk_burst1  0           pulse(0 {vdd} {t_clock} 1n 1n 24n {period} 6)
vclk2  clk_open    clk_burst1  pulse(0 {vdd} {t_resume} 1n 1n 24n {period} 14)
rclk   clk_open    clk         50

* Static pins and rst_n come through the tester's 50 ohm channels
vrst   rst_src  0  pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rrst   rst_src  rst_n     50
vtest  test_src 0  {vdd}
rtest  test_src test_en   50
vauto  auto_src 0  0
rauto  auto_src autozero  50
vpower en_src   0  {vdd}
rpower en_src   en        50

* -----------------------------------------------------------------------------
* Tester channel on ref
* -----------------------------------------------------------------------------

rch    ref      channel  100
cch    channel  0        50p

* The meter draws nothing and its reading is held from t_force. The force
* relay then connects the held reading plus 10 mV to the channel. Reading and
* forcing share one transient because the sequencer runs once per process.
emeter reading  0        channel  0  1
strack reading  held     track    0  tester_switch
chold  held     0        1n
eforce forced   0        held     0  1
vstep  level    forced   {force_step}
sforce level    channel  force    0  tester_switch

vtrack track    0  pwl(0 1 {t_force} 1 {t_force + 1n} 0)
vforce force    0  pwl(0 0 {t_force + 10n} 0 {t_force + 11n} 1)

.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

* Solver, chosen by the convergence record; a max_step of 0 leaves ngspice's
* own limit, the tran step. ngspice takes xtrtol and the method only in the
* control language, so these idle sources carry the two parameters there.
* xtrtol takes whole numbers and only raises trtol above 1, so a value under
* 1 is set as the trtol option instead.
.param max_step = 0
.param xtrtol   = 1
.param gear     = 0
vxtrtol  solver_trtol  0  {xtrtol}
vgear    solver_gear   0  {gear}

.tran 10n {t_stop} 0 {max_step}

.control
set num_threads=1
let trtol_value = @vxtrtol[dc]
let gear_value = @vgear[dc]
if trtol_value lt 1
  option trtol=$&trtol_value
else
  set xtrtol = $&trtol_value
end
if gear_value > 0.5
  option method=gear
end
save v(tone) v(xdut.strobe) v(xdut.det) v(xdut.rep) v(pass) v(vdd) v(ref) v(track)
run
rusage all

* meter reading when the hold starts, and its drift since the start
meas tran ref_read_v find v(ref) when v(track)=0.5 fall=1
meas tran ref_start_v find v(ref) at=0
let drift = 1000*(ref_read_v - ref_start_v)
echo "ref_drift_mv = $&drift"

let strobe = v(xdut.strobe)
let det    = v(xdut.det)
let rep    = v(xdut.rep)
* detector rise and pass at the end of the record
let last = length(time) - 1
let late_rise = 1000*(det[last] - rep[last])
let late_pass = pass[last]
echo "late_rise_mv = $&late_rise"
echo "late_pass_v = $&late_pass"

set wr_singlescale
set wr_vecnames
wrdata testlate.txt tone strobe det rep pass vdd
.endc

.end
