* gadtest-lna stability: S parameters from rfin to rfout
* =============================================================================
* stability.sp          two-port S parameters, 0.1 to 20 GHz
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
* 50 ohm ports and mixer load
* -----------------------------------------------------------------------------

vport1  rfin    0       dc 0 ac 1 portnum 1 z0 50

xfe     rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna
* an 11.5 um square cap_cmim is 200 fF at the typical corner
xcload  rfout   0       cap_cmim w=11.5u l=11.5u

* Port 2 is DC blocked so that its 50 ohm does not load the follower bias.
cblock  rfout   port2   1u
vport2  port2   0       dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* One analysis for both ports: the co-simulated sequencer cannot be restarted
* by a second ac run.
sp dec 100 1e8 2e10
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2

let s11r = real(s11)
let s11i = imag(s11)
let s21r = real(s21)
let s21i = imag(s21)
let s12r = real(s12)
let s12i = imag(s12)
let s22r = real(s22)
let s22i = imag(s22)

set wr_singlescale
set wr_vecnames
wrdata stability.txt s11r s11i s21r s21i s12r s12i s22r s22i
.endc

.end
