Auto-zeroed test mode with the tone never started
* =============================================================================
* autoquiet.sp          auto-zeroed sequence with no tone
* =============================================================================

* -----------------------------------------------------------------------------
* Auto-zeroed sequence
* -----------------------------------------------------------------------------

.param first_burst  = 21
.param second_burst = 7
.param auto         = 1
* Gear integration, because trapezoidal integration stopped with "Timestep
* too small" in a zeroing strobe at ss_hot; only flags are judged here
.param gear         = 1
.param step_before  = 0
.param step_after   = 10m
.param t_stop       = {t_resume + 6*period + 40n}

* -----------------------------------------------------------------------------
* RF source, silent
* -----------------------------------------------------------------------------

rrf    rfin     0       50
vtone  tone     0       0

.include $ROOT/benches/sequence.spi

.end
