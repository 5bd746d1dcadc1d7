* =============================================================================
* sequencer.spice       test sequencer in Icarus through d_cosim
* =============================================================================

.subckt sequencer_cosim clk rst_n test_en decision strobe tone_req pass done vdd vss

* inputs, switching at half of the supply pins
bhalf  half  0  v = 0.5*(v(vdd) + v(vss))
ain    [%vd(clk half) %vd(rst_n half) %vd(test_en half) %vd(decision half)]
+      [clk_d rst_n_d test_en_d decision_d] seq_in

* logic
aseq   [clk_d rst_n_d test_en_d decision_d] [strobe_d tone_req_d pass_d done_d] seq_rtl

* outputs, swinging between the supply pins
aout   [strobe_d tone_req_d pass_d done_d] [strobe_u tone_req_u pass_u done_u] seq_out
bstb   strobe    vss  v = v(strobe_u)*v(vdd, vss)
btone  tone_req  vss  v = v(tone_req_u)*v(vdd, vss)
bpass  pass      vss  v = v(pass_u)*v(vdd, vss)
bdone  done      vss  v = v(done_u)*v(vdd, vss)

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
