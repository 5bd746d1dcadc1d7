Test mode with the tone never started
* =============================================================================
* testquiet.sp          test sequence with no tone
* =============================================================================

* -----------------------------------------------------------------------------
* Default sequence
* -----------------------------------------------------------------------------

.param first_burst  = 6
.param second_burst = 7
.param auto         = 0
.param gear         = 0
.param step_before  = 10m
.param step_after   = 10m
.param t_stop       = {t_resume + 6*period + 40n}

* -----------------------------------------------------------------------------
* RF source, silent
* -----------------------------------------------------------------------------

rrf    rfin     0       50
vtone  tone     0       0

.include $ROOT/benches/sequence.spi

.end
