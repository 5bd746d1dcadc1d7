* =============================================================================
* tone.spi              test tone of the sequences, on for the tone strobes
* =============================================================================

* The tester's pattern starts the tone at tone_req and waits out the pause.
* The bench starts it 150 ns before the first tone strobe and stops it after
* the last tone decision, because the RF transient costs nearly all of the
* run and det has settled well inside 150 ns. The first tone strobe rises
* with the third clock edge after the pause, the last decision is taken at
* the sixth falling edge.
.param tone_hz      = 2.44g
.param t_tone       = {t_resume + 2*period - 150n}
.param t_tone_end   = {t_resume + 5*period + 30n}
.param tone_cycles  = {ceil((t_tone_end - t_tone)*tone_hz)}
.param t_silent     = {t_tone + tone_cycles/tone_hz}

* The second sine starts a whole number of RF cycles later with the opposite
* sign, so the two cancel exactly and the tone ends at a zero crossing.
vrf    rf_on    0       dc 0 sin(0 {tone_amp} {tone_hz} {t_tone})
vstop  rf_open  rf_on   dc 0 sin(0 {-tone_amp} {tone_hz} {t_silent})
rrf    rf_open  rfin    50
vtone  tone     0       pwl(0 0 {t_tone} 0 {t_tone + 1p} 1 {t_silent} 1 {t_silent + 1p} 0)
