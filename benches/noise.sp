* gadtest-lna noise: noise figure of the front end at 2.44 GHz
* =============================================================================
* noise.sp              noise figure against a 290 K source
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

* The source resistor is noiseless, so its 290 K noise is added below at
* every corner instead of at the corner temperature.
vin     source  0       dc 0 ac 1
rsrc    source  rfin    50 noisy=0

xfe     rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna
* an 11.5 um square cap_cmim is 200 fF at the typical corner
xcload  rfout   0       cap_cmim w=11.5u l=11.5u

.control
set num_threads=1

noise v(rfout) vin lin 1 2.44e9 2.44e9
setplot noise1

* input noise of the amplifier alone, over that of 50 ohm at 290 K
let source_noise = 4 * 1.380649e-23 * 290 * 50
let nf = 10 * log10(1 + inoise_spectrum^2 / source_noise)
echo "nf_db = $&nf"
.endc

.end
