* =============================================================================
* sequencer.spice       test sequencer in Icarus through d_cosim
* =============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt sequencer_cosim clk rst_n test_en en autozero decision strobe tone_req pass done
+                       code0 code1 code2 code3 code4 code5 code6 vdd vss

* inputs, switching at half of the nominal supply
bhalf  half  0  v = 0.5*vdd
ain    [%vd(clk half) %vd(rst_n half) %vd(test_en half) %vd(en half) %vd(autozero half)
+       %vd(decision half)]
+      [clk_d rst_n_d test_en_d en_d autozero_d decision_d] seq_in

* logic
* d_cosim maps the code vector MSB first
aseq   [clk_d rst_n_d test_en_d en_d autozero_d decision_d]
+      [strobe_d tone_req_d pass_d done_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] seq_rtl

* Logic levels at the nominal supply, into the kit cells only. Sources that
* read the vdd node here made the solver's factorisation of every transient
* about three times slower, so they take the vdd parameter; the kit cells
* behind them run from the vdd pin.
aout   [strobe_d tone_req_d pass_d done_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+      [strobe_u tone_req_u pass_u done_u code6_u code5_u code4_u code3_u code2_u code1_u code0_u] seq_out
bstb   strobe_l    vss  v = v(strobe_u)*vdd
btone  tone_req_l  vss  v = v(tone_req_u)*vdd
bpass  pass_l      vss  v = v(pass_u)*vdd
bdone  done_l      vss  v = v(done_u)*vdd
bcode0 code0_l     vss  v = v(code0_u)*vdd
bcode1 code1_l     vss  v = v(code1_u)*vdd
bcode2 code2_l     vss  v = v(code2_u)*vdd
bcode3 code3_l     vss  v = v(code3_u)*vdd
bcode4 code4_l     vss  v = v(code4_u)*vdd
bcode5 code5_l     vss  v = v(code5_u)*vdd
bcode6 code6_l     vss  v = v(code6_u)*vdd

* comparator clock, pins and trim code through the kit's cells
xstb   strobe    strobe_l    vdd  vss  sg13g2_buf_2
xtone  tone_req  tone_req_l  vdd  vss  sg13g2_buf_4
xpass  pass      pass_l      vdd  vss  sg13g2_buf_4
xdone  done      done_l      vdd  vss  sg13g2_buf_4
xcode0 code0     code0_l     vdd  vss  sg13g2_buf_1
xcode1 code1     code1_l     vdd  vss  sg13g2_buf_1
xcode2 code2     code2_l     vdd  vss  sg13g2_buf_1
xcode3 code3     code3_l     vdd  vss  sg13g2_buf_1
xcode4 code4     code4_l     vdd  vss  sg13g2_buf_1
xcode5 code5     code5_l     vdd  vss  sg13g2_buf_1
xcode6 code6     code6_l     vdd  vss  sg13g2_buf_1

* Icarus runs a compiled design once in an ngspice process, so a deck that
* holds this instance must run a single analysis (op, ac, noise, sp or tran).
* A second analysis gets a sequencer with its outputs stuck low, and a warning.
.model seq_rtl  d_cosim    simulation = "ivlng"   sim_args   = ["$ROOT/build/sequencer.vvp"]
+                          delay      = 100p
.model seq_in   adc_bridge in_low     = 0         in_high    = 0
+                          rise_delay = 10p       fall_delay = 10p
.model seq_out  dac_bridge out_low    = 0         out_high   = 1        out_undef = 0.5
+                          t_rise     = 100p      t_fall     = 100p

.ends sequencer_cosim
