Wake-up of the front end when en rises with the supply already up
* =============================================================================
* wakeup.sp             amplifier and buffer currents after en rises
* =============================================================================

.include $ROOT/spice/coil.spice
.include $ROOT/spice/gadtest_lna.spice
.include $ROOT/spice/sequencer.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

.param t_ramp     = 1u
.param t_enable   = 3u
.param t_stop     = 10u
.csparam t_enable = {t_enable}
.csparam t_stop   = {t_stop}

* -----------------------------------------------------------------------------
* Supply lead and front end
* -----------------------------------------------------------------------------

vsup    supply  0       pwl(0 0 {t_ramp} {vdd})
llead   supply  lead    1n
rlead   lead    vdd     0.5

xfe     rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna
* an 11.5 um square cap_cmim is 200 fF at the typical corner
xcload  rfout   0       cap_cmim w=11.5u l=11.5u

* -----------------------------------------------------------------------------
* Logic pins through the tester's 50 ohm channels, and an idle RF source
* -----------------------------------------------------------------------------

vpower  en_src   0       pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
rpower  en_src   en      50
vtest   test_src 0       0
rtest   test_src test_en 50
vclk    clk_src  0       0
rclk    clk_src  clk     50
vrst    rst_src  0       0
rrst    rst_src  rst_n   50
vauto   auto_src 0       0
rauto   auto_src autozero 50

rmeter  ref     meter   100
cmeter  meter   0       50p

vin     source  0       0
rsrc    source  rfin    50

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(en) v(xfe.xbias.nr) v(xfe.xbias.nx) @l.xfe.xld.ls[i]

* Snapshot times of the device currents: every 50 ns for 2 us after en
* rises, then every 250 ns
let fine_until = t_enable + 2u
let next = t_enable
let index = 0
stop when time > $&next
tran 2n $&t_stop 0 10n

* The extracted blocks' devices are renumbered, so the deck cannot name
* them. The run pauses at each snapshot, writes every drain current, and
* resumes the same analysis, as the sequencer allows only one.
while next < t_stop
  let now = time[length(time) - 1]
  echo "$&index $&now" >> snapshots.txt
  show n : ids > ids$&index
  delete all
  let index = index + 1
  if next < fine_until
    let next = next + 50n
  else
    let next = next + 250n
  end
  if next < t_stop
    stop when time > $&next
  end
  resume
end
let now = time[length(time) - 1]
echo "$&index $&now" >> snapshots.txt
show n : ids > ids$&index

* The load coil carries the amplifier's current, less the share of the
* 150 ohm de-Q resistor in parallel, which is a fixed fraction at DC.
let en = v(en)
let iamp = @l.xfe.xld.ls[i]
let gm_loop = v(xfe.xbias.nr)
let vgs_loop = v(xfe.xbias.nx)

set wr_singlescale
set wr_vecnames
wrdata wakeup.txt en iamp gm_loop vgs_loop
.endc

.end
