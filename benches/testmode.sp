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
.param gear         = 0
.param step_before  = 10m
.param step_after   = 10m
.param t_stop       = {t_resume + 6*period + 40n}
.param tone_dbm     = -25
.param tone_level   = {tone_dbm}
.param tone_amp     = {sqrt(8*50*1e-3*pow(10, tone_level/10))}

* -----------------------------------------------------------------------------
* RF source
* -----------------------------------------------------------------------------

.include $ROOT/benches/tone.spi

.include $ROOT/benches/sequence.spi

.end
