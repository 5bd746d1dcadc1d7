* =============================================================================
* sequence.spi          tester pattern and front end of the test sequences
* =============================================================================

.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice
.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Tester pattern
* -----------------------------------------------------------------------------

* The including deck sets the clock bursts before and after the pause
* (first_burst, second_burst), the sequence (auto), the step forced above the
* reading before and after the pause (step_before, step_after), the
* integration method (gear) and t_stop, and drives rfin and the tone marker.
* ref is read until t_force and forced
* from then on, and rst_n is released once the filters have settled. Rising
* clock edge k lies at t_clock + (k - 1) * period, delayed by the pause after
* the first burst.
.param t_force    = 1u
.param t_release  = 1.5u
.param t_clock    = 1.55u
.param period     = 50n
.param pause      = 200n
.param t_pause    = {t_clock + first_burst*period}
.param t_resume   = {t_pause + pause}
.param vdd_step   = 0

* Solver, chosen by the convergence record; a max_step of 0 leaves ngspice's
* own limit, the tran step
.param max_step   = 0
.param xtrtol     = 1
.param reltol     = 1e-3

* -----------------------------------------------------------------------------
* Front end
* -----------------------------------------------------------------------------

xdut  rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna

* supply lead; vdd_step moves the supply once ref has been read
vsup   supply  0       pwl(0 {vdd} {t_force + 20n} {vdd} {t_force + 21n} {vdd + vdd_step})
lsup   supply  lead    1n
rsup   lead    vdd     0.5

* mixer load
xcload rfout 0 cap_cmim w=11.5u l=11.5u

* -----------------------------------------------------------------------------
* Logic pins
* -----------------------------------------------------------------------------

* Both clock bursts drive one 50 ohm channel
vclk1  clk_burst1  0           pulse(0 {vdd} {t_clock} 1n 1n 24n {period} {first_burst})
vclk2  clk_open    clk_burst1  pulse(0 {vdd} {t_resume} 1n 1n 24n {period} {second_burst})
rclk   clk_open    clk         50

* Static pins and rst_n come through the tester's 50 ohm channels
vrst   rst_src  0  pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rrst   rst_src  rst_n     50
vtest  test_src 0  {vdd}
rtest  test_src test_en   50
vauto  auto_src 0  {auto*vdd}
rauto  auto_src autozero  50
vpower en_src   0  {vdd}
rpower en_src   en        50

* -----------------------------------------------------------------------------
* Tester channel on ref
* -----------------------------------------------------------------------------

rch    ref      channel  100
cch    channel  0        50p

* The meter draws nothing and its reading is held from t_force. The force
* relay then connects the held reading plus the step to the channel, and the
* step changes in the clock pause. Reading and forcing share one transient
* because the sequencer runs once per process.
emeter reading  0        channel  0  1
strack reading  held     track    0  tester_switch
chold  held     0        1n
eforce forced   0        held     0  1
vstep  level    forced   pwl(0 {step_before} {t_pause} {step_before} {t_pause + 1n} {step_after})
sforce level    channel  force    0  tester_switch

vtrack track    0  pwl(0 1 {t_force} 1 {t_force + 1n} 0)
vforce force    0  pwl(0 0 {t_force + 10n} 0 {t_force + 11n} 1)

.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

* ngspice takes xtrtol and the method only in the control language, so
* these idle sources carry the two parameters there. xtrtol takes whole
* numbers and only raises trtol above 1, so a value under 1 is set as the
* trtol option instead.
vxtrtol  solver_trtol  0  {xtrtol}
vgear    solver_gear   0  {gear}
vreltol  solver_reltol 0  {reltol}

.tran 10n {t_stop} 0 {max_step}

.control
set num_threads=1
let trtol_value = @vxtrtol[dc]
let gear_value = @vgear[dc]
let reltol_value = @vreltol[dc]
option reltol=$&reltol_value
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
set wr_singlescale
set wr_vecnames
wrdata sequence.txt tone strobe det rep pass vdd
.endc
