* gadtest-lna bias_mirror: amplifier bias current of the bias cell
* =============================================================================
* bias_mirror.sp        M8 current into vbias after a supply ramp
* =============================================================================

* -----------------------------------------------------------------------------
* Supply ramp and bias cell
* -----------------------------------------------------------------------------

vsup    supply  0       pwl(0 0 1u {vdd})
llead   supply  lead    1n
rlead   lead    vdd     0.5

* en follows the supply through a 50 ohm pin, as a tied-high input
ren     vdd     en      50
xdut    vbias vbuf vdet en vdd 0 bias

* -----------------------------------------------------------------------------
* Copy of M9, one finger of the amplifier input device
* -----------------------------------------------------------------------------

* The copy's drain is held at vbias, so it sits at the diode's own bias and
* carries the current that M8 delivers without loading vbias.
ehold   hold    0       vbias   0       1
vmeter  hold    drain   0
xcopy   drain   vbias   0       0       sg13_lv_nmos w=4u l=0.13u ng=1

.control
set num_threads=1
save v(vbias) vmeter#branch

* The supply starts at 0 V, so the start-up branch has to bring the loop up.
tran 10n 10u
let last = length(time) - 1
let iamp_ua = vmeter#branch[last] * 1e6
echo "iamp_ua = $&iamp_ua"
.endc

.end
