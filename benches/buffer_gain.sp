* gadtest-lna buffer_gain: output buffer gain into the mixer load
* =============================================================================
* buffer_gain.sp        follower gain at 2.44 GHz into 200 fF
* =============================================================================

vsup    vdd     0       {vdd}

* -----------------------------------------------------------------------------
* Sink bias, as the bias cell's M10 and M11 branch at tt
* -----------------------------------------------------------------------------

* 46.7 uA is the branch current in the operating point of the ac bench at tt
ibias   vdd     vb      46.7u
xdiode  vb      vb      0       0       sg13_lv_nmos w=4u l=0.13u ng=1

* -----------------------------------------------------------------------------
* Drive from the amplifier node, buffer and mixer load
* -----------------------------------------------------------------------------

* The amplifier's output node sits 26 mV under vdd at tt (operating point of
* the ac bench), so `in` is held 30 mV under vdd. Its source impedance is
* taken as 90 ohm, the core's output resistance at 2.44 GHz.
vin     drive   0       dc {vdd - 0.03} ac 1
rdrive  drive   in      90

xdut    in      out     vb      vdd     0       buffer
* an 11.5 um square cap_cmim is 200 fF at the typical corner
xcload  out     0       cap_cmim w=11.5u l=11.5u

.control
set num_threads=1

ac lin 3 2.43e9 2.45e9

* gain over the open-circuit drive voltage
let gain = db(v(out))
meas ac gain_db find gain at=2.44e9
.endc

.end
