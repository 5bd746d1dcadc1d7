* gadtest-lna iip3: two-tone intermodulation at -30 dBm per tone
* =============================================================================
* iip3.sp               two tones at 2.44 and 2.48 GHz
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

* Each tone has -30 dBm available, Vs = sqrt(8 * 50 ohm * P).
.param tone_dbm   = -30
.param tone_level = {tone_dbm}
.param tone_amp   = {sqrt(8 * 50 * 1e-3 * 10**(tone_level / 10))}
vtone1  source  0       dc 0 sin(0 {tone_amp} 2.44e9)
vtone2  second  source  dc 0 sin(0 {tone_amp} 2.48e9)
rsrc    second  rfin    50

xfe     rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna
* an 11.5 um square cap_cmim is 200 fF at the typical corner
xcload  rfout   0       cap_cmim w=11.5u l=11.5u

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(rfout)

* The bias starts from its operating point, so the record begins once the
* input and output networks have settled.
tran 2p 75n 25n
linearize v(rfout)
let out = v(rfout)

set wr_singlescale
set wr_vecnames
wrdata iip3.txt out
.endc

.end
