agate-zerocross stability bench: loop gain of every feedback amplifier
*==============================================================================
* stability.sp
* Tian probe loop gain of csa, shaper and differentiator
*==============================================================================

.include benches/fixtures/frontend.spice

*------------------------------------------------------------------------------
* supplies, reference, strip
*------------------------------------------------------------------------------
vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
vvdd_csa  vdd_csa_src  0          {vdd_csa}
rvdd_csa  vdd_csa_src  vdd_csa    0.5
iref      vdd          ibias      10u
rtest     test_in      0          50
cstrip    in           0          30p

*------------------------------------------------------------------------------
* loop probes
*------------------------------------------------------------------------------
* Each probe is a zero-volt source from the amplifier output to its feedback
* network, plus a current source into the network side. Both are idle
* unless their loop is being measured.
vprobe_csa csa_fb    csa_out    dc 0 ac 0
iprobe_csa 0         csa_fb     dc 0 ac 0
vprobe_sh  shaper_fb shaper     dc 0 ac 0
iprobe_sh  0         shaper_fb  dc 0 ac 0
vprobe_df  diff_fb   diff       dc 0 ac 0
iprobe_df  0         diff_fb    dc 0 ac 0

xfe in test_in csa_out csa_fb shaper shaper_fb diff diff_fb amp zc
+   vcm_sh vref_sh vref_zc vref_zc zc_top zc_bot ibias vdd vdd_csa 0 frontend

.control
set num_threads=1
op
let op_csa = v(csa_out)
let op_sh = v(shaper)
let op_df = v(diff)
echo "operating point: csa $&op_csa V, shaper $&op_sh V, differentiator $&op_df V"

* pole-zero resistor and shaper baseline at rest
let pz_vds_mv = 1000*abs(v(csa_out) - v(xfe.pz))
let csa_vcm_mv = 1000*(v(csa_out) - v(vcm_sh))
let baseline_mv = 1000*(v(shaper) - v(vref_sh))
echo "pz_vds_mv = $&pz_vds_mv"
echo "csa_vcm_mv = $&csa_vcm_mv"
echo "baseline_mv = $&baseline_mv"

* Tian: T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1 voltage, run 2 current.
* The phase is referred to its low-frequency value, which a loop gain must
* start from near zero.
define tian(v1, i1, v2, i2) -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))

* csa
alter vprobe_csa acmag=1
ac dec 40 1k 10g
alter vprobe_csa acmag=0
alter iprobe_csa acmag=1
ac dec 40 1k 10g
alter iprobe_csa acmag=0
let t = tian(ac1.v(csa_fb), ac1.i(vprobe_csa), v(csa_fb), i(vprobe_csa))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac csa_ugf_hz when tmag=1 fall=1
meas ac csa_phase find tph at=csa_ugf_hz
let wraps = floor((tph[0] + 180)/360)
let csa_pm_deg = 180 + csa_phase - 360*wraps

* shaper
alter vprobe_sh acmag=1
ac dec 40 1k 10g
alter vprobe_sh acmag=0
alter iprobe_sh acmag=1
ac dec 40 1k 10g
alter iprobe_sh acmag=0
let t = tian(ac3.v(shaper_fb), ac3.i(vprobe_sh), v(shaper_fb), i(vprobe_sh))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac shaper_ugf_hz when tmag=1 fall=1
meas ac shaper_phase find tph at=shaper_ugf_hz
let wraps = floor((tph[0] + 180)/360)
let shaper_pm_deg = 180 + shaper_phase - 360*wraps

* differentiator
alter vprobe_df acmag=1
ac dec 40 1k 10g
alter vprobe_df acmag=0
alter iprobe_df acmag=1
ac dec 40 1k 10g
alter iprobe_df acmag=0
let t = tian(ac5.v(diff_fb), ac5.i(vprobe_df), v(diff_fb), i(vprobe_df))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac diff_ugf_hz when tmag=1 fall=1
meas ac diff_phase find tph at=diff_ugf_hz
let wraps = floor((tph[0] + 180)/360)
let diff_pm_deg = 180 + diff_phase - 360*wraps

* worst margin over the three loops
let margins = vector(3)
let margins[0] = ac2.csa_pm_deg
let margins[1] = ac4.shaper_pm_deg
let margins[2] = ac6.diff_pm_deg
let worst_pm_deg = vecmin(margins)
echo "loop      unity gain (Hz)   phase margin (deg)"
echo "csa       $&ac2.csa_ugf_hz   $&ac2.csa_pm_deg"
echo "shaper    $&ac4.shaper_ugf_hz   $&ac4.shaper_pm_deg"
echo "diff      $&ac6.diff_ugf_hz   $&ac6.diff_pm_deg"
echo "csa_pm_deg = $&ac2.csa_pm_deg"
echo "worst_pm_deg = $&worst_pm_deg"
.endc
.end
