* gadtest-lna trip: comparator trip point behind the detector filters
* =============================================================================
* trip.sp               trip point and kickback, ref stepped 1 mV at a time
* =============================================================================

* -----------------------------------------------------------------------------
* Detector, comparator and their bias, no tone
* -----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
ven    en     0      {vdd}
xbias  vbias  vbuf   vdet   en     vdd    0      bias
vin    in     0      {vdd-0.1}
* trim code at the balance that the default sequence holds (0110100)
xdet   in     det    rep    ref    vdet   en
+      0      0      en     0      en     en     0      vdd    0      detector
xcmp   det    rep    strobe q      vdd    0      comparator

* -----------------------------------------------------------------------------
* Tester on ref
* -----------------------------------------------------------------------------

* The meter reading from the operating point is forced back with a staircase
* from +6 mV to -6 mV, 1 mV every two strobes.
vforce force0 0      0
vstep  force  force0 pwl(
+ 0 6m  180n 6m  181n 5m  280n 5m
+ 281n 4m  380n 4m  381n 3m  480n 3m
+ 481n 2m  580n 2m  581n 1m  680n 1m
+ 681n 0m  780n 0m  781n -1m  880n -1m
+ 881n -2m  980n -2m  981n -3m  1080n -3m
+ 1081n -4m  1180n -4m  1181n -5m  1280n -5m
+ 1281n -6m )
rforce force  ref    1e12
cpin   ref    0      50p

* strobe from a logic output, 25 ns high every 50 ns
vclk   clkgen 0      pulse(0 {vdd} 50n 100p 100p 25n 50n 27)
rclk   clkgen strobe 1k

.control
set num_threads=1
op
let reading = v(ref)
alter rforce = 100
alter vforce dc = $&reading
tran 20p 1410n 0

let det = v(det)
let rep = v(rep)
let strobe = v(strobe)
let q = v(q)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata trip.txt strobe det rep q vdd
.endc

.end
