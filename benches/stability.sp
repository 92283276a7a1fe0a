agate-zerocross stability bench: loop gain of every feedback loop in the front end
*==============================================================================
* stability.sp
* Tian loop gain of every front-end loop, CSA step
*==============================================================================

.include benches/fixtures/frontend.spice

*------------------------------------------------------------------------------
* supplies, reference, strip
*------------------------------------------------------------------------------
.param vmip = 38.4m
.param rise = 0.2n

vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
vvdd_csa  vdd_csa_src  0          {vdd_csa}
rvdd_csa  vdd_csa_src  vdd_csa    0.5
rvss      vss          0          0.5
iref      vdd          ibias      10u
rref      vdd          ibias      10meg
cstrip    in           strip_rtn  30p

* 1 MIP on test_in at 200 ns, nominal test capacitor. The charge meter
* reads what the capacitor took, and the gain is scaled by it.
btest     test_bus     0          v = vmip*0.5*(1 + tanh((time - 200n)/rise))
vtest     test_src     test_bus   0
rtest     test_src     test_in    50
fmeter    qmeter       0          vtest      1
cmeter    qmeter       0          1p
rmeter    qmeter       0          1e15

*------------------------------------------------------------------------------
* loop probes
*------------------------------------------------------------------------------
* Every loop breaks at a pin pair that the channel ties together: the three
* amplifiers at their fb pins, the replica at vcm_fb, the baseline servo at
* servo_fb and the Rf gate copy at vb_rf_fb. Every probe is idle unless its
* loop is being measured.
vprobe_csa csa_fb    csa_out    dc 0 ac 0
iprobe_csa 0         csa_fb     dc 0 ac 0
vprobe_sh  shaper_fb shaper     dc 0 ac 0
iprobe_sh  0         shaper_fb  dc 0 ac 0
vprobe_df  diff_fb   diff       dc 0 ac 0
iprobe_df  0         diff_fb    dc 0 ac 0
vprobe_rep vcm_fb    vcm_sh     dc 0 ac 0
iprobe_rep 0         vcm_fb     dc 0 ac 0
vprobe_srv servo_fb  servo      dc 0 ac 0
iprobe_srv 0         servo_fb   dc 0 ac 0
vprobe_rfg vb_rf_fb  vb_rf      dc 0 ac 0
iprobe_rfg 0         vb_rf_fb   dc 0 ac 0

* The strip returns to vss through a probe as well. Supply current that the
* signal moves drops across the 0.5 ohm vss feed, and the strip turns that
* into input charge, which closes a loop through the whole front end.
vprobe_gnd strip_rtn vss        dc 0 ac 0
iprobe_gnd 0         strip_rtn  dc 0 ac 0

* Both discriminators rest away from their trip points, the amplitude one
* 150 mV below its threshold, above the 1 MIP peak, and the zero-cross one at
* the top of its DAC. A comparator resting in its linear range closes a loop
* through its vss current, the 0.5 ohm feed and the strip, which swamps the
* front-end loops.
xfe in test_in csa_out csa_fb shaper shaper_fb diff diff_fb vcm_fb servo servo_fb vb_rf vb_rf_fb amp zc
+   vcm_sh vref_sh vref_zc zc_top zc_top zc_bot ibias vdd vdd_csa vss
+   frontend amp_offset=150m

.control
set num_threads=1

*------------------------------------------------------------------------------
* operating point
*------------------------------------------------------------------------------
op
strcmp op_failed $curplot const
if $op_failed = 0
  echo "error: operating point did not converge"
  quit 1
end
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

*------------------------------------------------------------------------------
* loop gains
*------------------------------------------------------------------------------
* Tian: T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1 voltage, run 2
* current. The phase is referred to its low-frequency value, which a loop
* gain must start from near zero.
define tian(v1, i1, v2, i2) -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))

* CSA main loop, 30 pF strip
alter vprobe_csa acmag=1
ac dec 40 100 10g
let v1 = v(csa_fb)
let i1 = i(vprobe_csa)
alter vprobe_csa acmag=0
alter iprobe_csa acmag=1
ac dec 40 100 10g
alter iprobe_csa acmag=0
let t = tian(ac1.v1, ac1.i1, v(csa_fb), i(vprobe_csa))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac csa_ugf_hz when tmag=1 fall=1
meas ac csa_phase find tph at=csa_ugf_hz
let wraps = floor((tph[0] + 180)/360)
let csa_pm_deg = 180 + csa_phase - 360*wraps
echo "csa_ugf_hz = $&csa_ugf_hz"
echo "csa_pm_deg = $&csa_pm_deg"

* vcm_sh replica
alter vprobe_rep acmag=1
ac dec 40 100 10g
let v1 = v(vcm_fb)
let i1 = i(vprobe_rep)
alter vprobe_rep acmag=0
alter iprobe_rep acmag=1
ac dec 40 100 10g
alter iprobe_rep acmag=0
let t = tian(ac3.v1, ac3.i1, v(vcm_fb), i(vprobe_rep))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac replica_ugf_hz when tmag=1 fall=1
meas ac replica_phase find tph at=replica_ugf_hz
let wraps = floor((tph[0] + 180)/360)
let replica_pm_deg = 180 + replica_phase - 360*wraps
echo "replica_ugf_hz = $&replica_ugf_hz"
echo "replica_pm_deg = $&replica_pm_deg"

* shaper main loop
* With the shaper loop open, its open-loop gain lifts the ground loop
* above one and the return ratio is no longer that of one loop, so the
* vss feed is shorted while this loop alone is measured.
alter rvss 1e-6
alter vprobe_sh acmag=1
ac dec 40 100 10g
let v1 = v(shaper_fb)
let i1 = i(vprobe_sh)
alter vprobe_sh acmag=0
alter iprobe_sh acmag=1
ac dec 40 100 10g
alter iprobe_sh acmag=0
let t = tian(ac5.v1, ac5.i1, v(shaper_fb), i(vprobe_sh))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac shaper_ugf_hz when tmag=1 fall=1
meas ac shaper_phase find tph at=shaper_ugf_hz
let wraps = floor((tph[0] + 180)/360)
let shaper_pm_deg = 180 + shaper_phase - 360*wraps
echo "shaper_ugf_hz = $&shaper_ugf_hz"
echo "shaper_pm_deg = $&shaper_pm_deg"
alter rvss 0.5

* shaper baseline servo (zb)
alter vprobe_srv acmag=1
ac dec 40 100 10g
let v1 = v(servo_fb)
let i1 = i(vprobe_srv)
alter vprobe_srv acmag=0
alter iprobe_srv acmag=1
ac dec 40 100 10g
alter iprobe_srv acmag=0
let t = tian(ac7.v1, ac7.i1, v(servo_fb), i(vprobe_srv))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac servo_ugf_hz when tmag=1 fall=1
meas ac servo_phase find tph at=servo_ugf_hz
let wraps = floor((tph[0] + 180)/360)
let servo_pm_deg = 180 + servo_phase - 360*wraps
echo "servo_ugf_hz = $&servo_ugf_hz"
echo "servo_pm_deg = $&servo_pm_deg"

* differentiator
alter vprobe_df acmag=1
ac dec 40 100 10g
let v1 = v(diff_fb)
let i1 = i(vprobe_df)
alter vprobe_df acmag=0
alter iprobe_df acmag=1
ac dec 40 100 10g
alter iprobe_df acmag=0
let t = tian(ac9.v1, ac9.i1, v(diff_fb), i(vprobe_df))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac diff_ugf_hz when tmag=1 fall=1
meas ac diff_phase find tph at=diff_ugf_hz
let wraps = floor((tph[0] + 180)/360)
let diff_pm_deg = 180 + diff_phase - 360*wraps
echo "diff_ugf_hz = $&diff_ugf_hz"
echo "diff_pm_deg = $&diff_pm_deg"

* Rf gate replica
alter vprobe_rfg acmag=1
ac dec 40 100 10g
let v1 = v(vb_rf_fb)
let i1 = i(vprobe_rfg)
alter vprobe_rfg acmag=0
alter iprobe_rfg acmag=1
ac dec 40 100 10g
alter iprobe_rfg acmag=0
let t = tian(ac11.v1, ac11.i1, v(vb_rf_fb), i(vprobe_rfg))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let rf_gate_peak_gain = vecmax(tmag)
echo "rf_gate_peak_gain = $&rf_gate_peak_gain"

* Where the copy's 40 nA sink leaves saturation (slow nfets, cold), the
* diode loop's gain stays below one. It cannot ring then, so its margin is
* taken as 180 degrees, and the peak gain above shows the case.
if rf_gate_peak_gain ge 1
  meas ac rf_gate_ugf_hz when tmag=1 fall=1
  meas ac rf_gate_phase find tph at=rf_gate_ugf_hz
  let wraps = floor((tph[0] + 180)/360)
  let rf_gate_pm_deg = 180 + rf_gate_phase - 360*wraps
else
  let rf_gate_ugf_hz = 0
  let rf_gate_pm_deg = 180
end
echo "rf_gate_ugf_hz = $&rf_gate_ugf_hz"
echo "rf_gate_pm_deg = $&rf_gate_pm_deg"

* CSA main loop, no detector
alter cstrip c=0
alter vprobe_csa acmag=1
ac dec 40 100 10g
let v1 = v(csa_fb)
let i1 = i(vprobe_csa)
alter vprobe_csa acmag=0
alter iprobe_csa acmag=1
ac dec 40 100 10g
alter iprobe_csa acmag=0
let t = tian(ac13.v1, ac13.i1, v(csa_fb), i(vprobe_csa))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac csa_nodet_ugf_hz when tmag=1 fall=1
meas ac csa_nodet_phase find tph at=csa_nodet_ugf_hz
let wraps = floor((tph[0] + 180)/360)
let csa_nodet_pm_deg = 180 + csa_nodet_phase - 360*wraps
echo "csa_nodet_ugf_hz = $&csa_nodet_ugf_hz"
echo "csa_nodet_pm_deg = $&csa_nodet_pm_deg"
alter cstrip c=30p

* ground return through the strip, whose gain must stay below one
alter vprobe_gnd acmag=1
ac dec 40 100 10g
let v1 = v(strip_rtn)
let i1 = i(vprobe_gnd)
alter vprobe_gnd acmag=0
alter iprobe_gnd acmag=1
ac dec 40 100 10g
alter iprobe_gnd acmag=0
let t = tian(ac15.v1, ac15.i1, v(strip_rtn), i(vprobe_gnd))
let tmag = mag(t)
meas ac gnd_loop_gain max tmag
echo "gnd_loop_gain = $&gnd_loop_gain"

*------------------------------------------------------------------------------
* worst margin with the strip
*------------------------------------------------------------------------------
let margins = vector(6)
let margins[0] = ac2.csa_pm_deg
let margins[1] = ac4.replica_pm_deg
let margins[2] = ac6.shaper_pm_deg
let margins[3] = ac8.servo_pm_deg
let margins[4] = ac10.diff_pm_deg
let margins[5] = ac12.rf_gate_pm_deg
let worst_pm_deg = vecmin(margins)
let csa_pm_deg = ac2.csa_pm_deg
let csa_ugf_hz = ac2.csa_ugf_hz
let csa_nodet_pm_deg = ac14.csa_nodet_pm_deg
echo "loop        crossing (Hz)      phase margin (deg)"
echo "csa         $&ac2.csa_ugf_hz  $&ac2.csa_pm_deg"
echo "replica     $&ac4.replica_ugf_hz  $&ac4.replica_pm_deg"
echo "shaper      $&ac6.shaper_ugf_hz  $&ac6.shaper_pm_deg"
echo "servo       $&ac8.servo_ugf_hz  $&ac8.servo_pm_deg"
echo "diff        $&ac10.diff_ugf_hz  $&ac10.diff_pm_deg"
echo "rf_gate     $&ac12.rf_gate_ugf_hz  $&ac12.rf_gate_pm_deg"
echo "csa_nodet   $&ac14.csa_nodet_ugf_hz  $&ac14.csa_nodet_pm_deg"
echo "csa_ugf_hz = $&csa_ugf_hz"
echo "csa_pm_deg = $&csa_pm_deg"
echo "csa_nodet_pm_deg = $&csa_nodet_pm_deg"
echo "worst_pm_deg = $&worst_pm_deg"

*------------------------------------------------------------------------------
* 1 MIP step at the CSA output
*------------------------------------------------------------------------------
* Gain is read 20 ns after the charge, about one peaking time. Overshoot is
* the first excursion, within 12 ns, beyond the furthest the output reaches
* from then to 60 ns. It reads negative while the output is still creeping
* toward its final step.
tran 0.02n 300n 0 0.05n
meas tran q0 find v(qmeter) at=190n
meas tran q1 find v(qmeter) at=260n
meas tran base find v(csa_out) at=195n
meas tran v20 find v(csa_out) at=220n
meas tran vfirst min v(csa_out) from=200n to=212n
meas tran vlater min v(csa_out) from=212n to=260n
let qin = 1p*(q1 - q0)
let step = base - v20
let csa_gain_mv_per_mip = 1000*step*3.84e-15/qin
let csa_overshoot_pct = 100*(vlater - vfirst)/(base - vlater)
let lvl10 = base - 0.1*step
let lvl90 = base - 0.9*step
meas tran t10 when v(csa_out)=$&lvl10 fall=1 td=199n
meas tran t90 when v(csa_out)=$&lvl90 fall=1 td=199n
let csa_rise_ns = 1e9*(t90 - t10)

echo "csa_gain_mv_per_mip = $&csa_gain_mv_per_mip"
echo "csa_overshoot_pct = $&csa_overshoot_pct"
echo "csa_rise_ns = $&csa_rise_ns"
.endc
.end
