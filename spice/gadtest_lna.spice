* =============================================================================
* gadtest_lna.spice     front end top level with test sequencer
* =============================================================================

* gate and source coils, read by the coil bench too
.param lg_henry = 5.4n
.param ls_henry = 0.65n

.subckt gadtest_lna rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd vss

* coils, outside the drawn core
xlg   rfin   gate   vss  coil  k={lg_henry/6.05n}
xls   src    vss    vss  coil  k={ls_henry/6.05n}
xld   vdd    out    vss  coil  k=1

* amplifier path
xlna  gate   src    out    vbias  vdd    vss    lna
xbias vbias  vbuf   vdet   en     vdd    vss    bias
xbuf  out    rfout  vbuf   vdd    vss    buffer

* test path
xdet  out    det    rep    ref    vdet   test_en
+     code0  code1  code2  code3  code4  code5  code6  vdd  vss  detector
xcmp  det    rep    strobe decision      vdd      vss  comparator
xseq  clk    rst_n  test_en  en  autozero  decision  strobe  tone_req  pass  done
+     code0  code1  code2  code3  code4  code5  code6  vdd  vss  sequencer_cosim

.ends gadtest_lna
