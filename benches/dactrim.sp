Trim DAC transfer: det minus rep over the 128 codes
* =============================================================================
* dactrim.sp            detector trim DAC swept over its codes
* =============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_first = 2u
.param hold    = 150n
.param balance = 52
.param t_stop  = {t_first + 128*hold}
.csparam t_first = {t_first}
.csparam hold    = {hold}
.csparam balance = {balance}

* -----------------------------------------------------------------------------
* Detector and its bias, no tone
* -----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
ven    en     0      {vdd}
xbias  vbias  vbuf   vdet   en     vdd    0      bias
vin    in     0      {vdd-0.1}
xdet   in     det    rep    ref    vdet   en
+      code0  code1  code2  code3  code4  code5  code6  vdd  0  detector
xcmp   det    rep    0      q      vdd    0      comparator

* tester channel on ref, meter only
rch    ref    channel 100
cch    channel 0      50p

* -----------------------------------------------------------------------------
* Code, counting up one step per hold through kit buffers
* -----------------------------------------------------------------------------

vbit0  bit0   0  pulse(0 {vdd} {t_first +  1*hold} 1n 1n {1*hold - 1n} {2*hold})
vbit1  bit1   0  pulse(0 {vdd} {t_first +  2*hold} 1n 1n {2*hold - 1n} {4*hold})
vbit2  bit2   0  pulse(0 {vdd} {t_first +  4*hold} 1n 1n {4*hold - 1n} {8*hold})
vbit3  bit3   0  pulse(0 {vdd} {t_first +  8*hold} 1n 1n {8*hold - 1n} {16*hold})
vbit4  bit4   0  pulse(0 {vdd} {t_first + 16*hold} 1n 1n {16*hold - 1n} {32*hold})
vbit5  bit5   0  pulse(0 {vdd} {t_first + 32*hold} 1n 1n {32*hold - 1n} {64*hold})
vbit6  bit6   0  pulse(0 {vdd} {t_first + 64*hold} 1n 1n {64*hold - 1n} {128*hold})
xbuf0  code0  bit0  vdd  0  sg13g2_buf_1
xbuf1  code1  bit1  vdd  0  sg13g2_buf_1
xbuf2  code2  bit2  vdd  0  sg13g2_buf_1
xbuf3  code3  bit3  vdd  0  sg13g2_buf_1
xbuf4  code4  bit4  vdd  0  sg13g2_buf_1
xbuf5  code5  bit5  vdd  0  sg13g2_buf_1
xbuf6  code6  bit6  vdd  0  sg13g2_buf_1

.options method=gear reltol=1e-4
.tran 1n {t_stop}

.control
set num_threads=1
save v(det) v(rep) v(vdet) @n.xdet.xm1.nsg13_lv_nmos[ids] @n.xdet.xm2.nsg13_lv_nmos[ids]
run
let diff = v(det) - v(rep)
let idet = @n.xdet.xm1.nsg13_lv_nmos[ids]
let irep = @n.xdet.xm2.nsg13_lv_nmos[ids]
let bias = v(vdet)

* det minus rep at the end of each hold
let dmv = vector(128)
let follower = vector(128)
let code = 0
while code < 128
  let t = t_first + (code + 1)*hold - 5n
  meas tran dd find diff at=$&t
  meas tran ii find idet at=$&t
  meas tran vb find bias at=$&t
  let dmv[code] = 1000*dd
  let follower[code] = 1e6*ii
  let mv = 1000*dd
  let ua = 1e6*ii
  let vbmv = 1000*vb
  echo "code $&code dmv $&mv follower_ua $&ua vb_mv $&vbmv"
  let code = code + 1
end
meas tran ir find irep at=$&t

* Code 1 and code 126 are the last that the sequencer accepts, so the
* range is judged there. Both sides are printed as magnitudes.
let steps = dmv[0,126] - dmv[1,127]
let range_up_mv = dmv[1]
let range_down_mv = -dmv[126]
let step_mean_mv = (dmv[0] - dmv[127])/127
let step_max_mv = vecmax(abs(steps))
let step_min_mv = vecmin(steps)
let step_balance_mv = 0.5*(steps[balance - 1] + steps[balance])
let balance_mv = dmv[balance]
let follower_ua = follower[balance]
let follower_min_ua = follower[0]
let span = follower[127]/follower[0]
let replica_ua = 1e6*ir
echo "range_up_mv = $&range_up_mv"
echo "range_down_mv = $&range_down_mv"
echo "step_mean_mv = $&step_mean_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_balance_mv = $&step_balance_mv"
echo "balance_mv = $&balance_mv"
echo "follower_ua = $&follower_ua"
echo "follower_min_ua = $&follower_min_ua"
echo "span = $&span"
echo "replica_ua = $&replica_ua"
.endc

.end
