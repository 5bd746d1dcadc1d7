Test mode with a -25 dBm tone started in a clock pause
* =============================================================================
* testmode.sp           gain check through the test sequence
* =============================================================================

* -----------------------------------------------------------------------------
* Default sequence
* -----------------------------------------------------------------------------

* Cycles 1 to 6 strobe without the tone, cycles 7 to 13 follow the pause
.param first_burst  = 6
.param second_burst = 7
.param auto         = 0
.param step_before  = 10m
.param step_after   = 10m
.param t_tone       = {t_pause}
.param t_stop       = {t_resume + 6*period + 40n}
.param tone_dbm     = -25
.param tone_level   = {tone_dbm}
.param tone_amp     = {sqrt(8*50*1e-3*pow(10, tone_level/10))}

* -----------------------------------------------------------------------------
* RF source
* -----------------------------------------------------------------------------

* The sine starts from zero phase at t_tone, so the record before it carries
* no RF and the solver takes long steps there.
vrf    rf_open  0       dc 0 sin(0 {tone_amp} 2.44g {t_tone})
rrf    rf_open  rfin    50
vtone  tone     0       pwl(0 0 {t_tone} 0 {t_tone + 1p} 1)

.include $ROOT/benches/sequence.spi

.end
