Auto-zeroed test mode with a -25 dBm tone started in a clock pause
* =============================================================================
* autotone.sp           gain check through the auto-zeroed sequence
* =============================================================================

* -----------------------------------------------------------------------------
* Auto-zeroed sequence
* -----------------------------------------------------------------------------

* ref is forced at its reading while the zeroing strobes trim the detector.
* In the pause the tester adds the 10 mV step, and the tone follows once rep
* has followed the step.
.param first_burst  = 21
.param second_burst = 7
.param auto         = 1
* Gear integration, because trapezoidal integration stopped with "Timestep
* too small" in a zeroing strobe at ss_hot; only flags are judged here
.param gear         = 1
.param step_before  = 0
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
