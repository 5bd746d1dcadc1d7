* gadtest-lna chain: transient gain and supply power in normal operation
* =============================================================================
* chain.sp              supply ramp, bias start-up, then a tone
* =============================================================================

.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice
.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Supply, test pins and tester meter
* -----------------------------------------------------------------------------

* The supply ramps from 0 V, so the bias starts inside the run.
vsup    supply  0       pwl(0 0 1u {vdd})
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

.param tone_dbm = -30
.param tone_amp = {sqrt(8 * 50 * 1e-3 * 10**(tone_dbm / 10))}
* -30 dBm available from 50 ohm, on from 2 us to 2.1 us, where the second
* source cancels it (244 whole cycles later, so in phase)
vtone   tone_on 0       dc 0 sin(0 {tone_amp} 2.44e9 2u)
vstop   source  tone_on dc 0 sin(0 {-tone_amp} 2.44e9 2.1u)
rsrc    source  rfin    50

xfe     rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna
* an 11.5 um square cap_cmim is 200 fF at the typical corner
xcload  rfout   0       cap_cmim w=11.5u l=11.5u

.option reltol=1e-4

* Solver, chosen by the convergence record; a max_step of 0 leaves ngspice's
* own limit. The idle sources carry the parameters into the control language,
* which alone sets xtrtol and the method. xtrtol takes whole numbers and only
* raises trtol above 1, so a value under 1 is set as the trtol option instead.
.param max_step = 0
.param xtrtol   = 1
.param gear     = 0
vmaxstep  solver_step   0  {max_step}
vxtrtol   solver_trtol  0  {xtrtol}
vgear     solver_gear   0  {gear}

.control
set num_threads=1
let step_value = @vmaxstep[dc]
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
save v(rfout) v(supply) vsup#branch

* The step is left to the truncation error while the tone runs, so only the
* record is put on a 2 ps grid.
* The tone stops at 2.1 us and the run goes on until the RF has died out, so
* the drain currents that the post script splits by block are DC ones.
tran 1n 2.13u 2.049u $&step_value
rusage all
show n : ids > currents.txt

setplot new
let time = 2.05e-6 + 2e-12 * vector(25001)
setscale time
let out = interpolate(tran1.v(rfout))
let vsup = interpolate(tran1.v(supply))
let isup = -interpolate(tran1.vsup#branch)

set wr_singlescale
set wr_vecnames
wrdata chain.txt out vsup isup
.endc

.end
