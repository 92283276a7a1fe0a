agate-zerocross differentiator block: crossing shift from 0.5 to 3 and 4 MIP, slope, gain, time constant, loop margin
*==============================================================================
* differentiator_block.sp
* Differentiator alone, driven by shaper pulses
*==============================================================================

.include spice/follower.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* The drive is the shaper's 0.5 MIP pulse at tt, a CR-RC2 shape of 7.55 ns
* time constant (peak 15.1 ns after its start) and 40.6 mV, fitted within
* 0.6 mV rms to the shaper output of the noise bench, then scaled by 6 and 8
* for 3 and 4 MIP. The pulse is the same at every corner and does not follow
* the shaper's corner, so the row judges this block alone. At ss_hot the
* shaper's own pulse is 16 % smaller and slower, so this bench overstates both
* the first lobe and the slope there. The pulse comes through
* 100 ohm, near the shaper's closed-loop output impedance. vref_zc comes
* through 110 kohm with 2 pF of decoupling, the divider of the bias block.
.param vhalf = 40.6m
.param tau   = 7.55n
.param t1    = 20n
.param t2    = 220n
.param t3    = 420n

vvdd      vdd_src   0         {vdd}
rvdd      vdd_src   vdd       0.5
vvdd_fol  fol_src   0         {vdd}
rvdd_fol  fol_src   vdd_fol   0.5
rvss      vss       0         0.5

vbase     base      0         {vdd*5/9}
bpulse    pulse     base      v = vhalf*(1*(time > t1 ? pwr((time - t1)/(2*tau), 2)*exp(2 - (time - t1)/tau) : 0)
+                                     + 6*(time > t2 ? pwr((time - t2)/(2*tau), 2)*exp(2 - (time - t2)/tau) : 0)
+                                     + 8*(time > t3 ? pwr((time - t3)/(2*tau), 2)*exp(2 - (time - t3)/tau) : 0))
vac       drive     pulse     dc 0 ac 1
rdrive    drive     in        100

vref      ref_src   0         {vdd*5/9}
rref      ref_src   vref_zc   110k
cref      vref_zc   0         2p
ibias     ib_diff   vss       10u
rbias     ib_diff   vss       10meg
ifol      ib_fol    vss       10u
rfol      ib_fol    vss       10meg

*------------------------------------------------------------------------------
* device under test, loop probe and load
*------------------------------------------------------------------------------
* The follower has its own supply, so supply_ua is the cell's alone.
vprobe    fb        out       dc 0 ac 0
iprobe    0         fb        dc 0 ac 0
xd        in  out  fb  vref_zc  ib_diff  vdd  vss  differentiator
xfol      out  fol  ib_fol  vdd_fol  vss  follower

.control
set num_threads=1
op
let op_out = v(out)
let op_ref = v(vref_zc)
let out_offset_mv = 1000*(op_out - op_ref)
let supply_ua = -1e6*i(vvdd)
echo "operating point: out $&op_out V, vref_zc $&op_ref V"
if abs(out_offset_mv) > 50
  echo "error: the output is not at its baseline"
  quit 1
end
echo "out_offset_mv = $&out_offset_mv"
echo "supply_ua = $&supply_ua"

* gain and time constant
* Far below the low corner the response is 2 pi f Rf Cin, so that slope over
* the mid-band gain is Rf Cf. The -3 dB corner would read about 15 % long,
* because the closed-loop roll-off near 130 MHz narrows the band.
ac dec 50 100k 10g
let mag = mag(v(out))
meas ac gain max mag
meas ac mag_low find mag at=100k
if gain < 1 | mag_low <= 0
  echo "error: no pass band found"
  quit 1
end
let tau_ns = 1e9*mag_low/(2*pi*100k*gain)
echo "gain = $&gain"
echo "tau_ns = $&tau_ns"

* loop margin, Tian probe at fb, phase referred to its low-frequency value
alter vac acmag=0
alter vprobe acmag=1
ac dec 40 100k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100k 10g
let t = -1/(1 - 1/(2*(ac2.i(vprobe)*v(fb) - ac2.v(fb)*i(vprobe)) + ac2.v(fb) + i(vprobe)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tmag=1 fall=1
if ugf_hz <= 0
  echo "error: no loop crossing found"
  quit 1
end
meas ac loop_phase find tph at=ugf_hz
let wraps = floor((tph[0] + 180)/360)
let loop_pm_deg = 180 + loop_phase - 360*wraps
echo "loop_pm_deg = $&loop_pm_deg"

* The first lobe holds the output below its baseline from each pulse start
* until the crossing, so the first rise past the baseline is the crossing.
tran 0.02n 620n 0 0.05n
meas tran base1 find v(out) at=19n
meas tran tc1 when v(out)=base1 rise=1 td=22n
meas tran base2 find v(out) at=219n
meas tran tc2 when v(out)=base2 rise=1 td=222n
meas tran base3 find v(out) at=419n
meas tran tc3 when v(out)=base3 rise=1 td=422n
if tc1 <= 22n | tc2 <= 222n | tc3 <= 422n | tc1 >= 200n | tc2 >= 400n | tc3 >= 600n
  echo "error: a zero crossing was not found"
  quit 1
end
meas tran low4 min v(out) from=420n to=500n
let dout = deriv(v(out))
meas tran slope1 find dout at=tc1
let crossing_ns = 1e9*(tc1 - 20n)
let slope_mv_ns = slope1*1e-6
let shift_3mip_ns = 1e9*((tc2 - 220n) - (tc1 - 20n))
let shift_4mip_ns = 1e9*((tc3 - 420n) - (tc1 - 20n))
let lobe_4mip_mv = 1000*(base3 - low4)
echo "crossing_ns = $&crossing_ns"
echo "slope_mv_ns = $&slope_mv_ns"
echo "lobe_4mip_mv = $&lobe_4mip_mv"
echo "shift_3mip_ns = $&shift_3mip_ns"
echo "shift_4mip_ns = $&shift_4mip_ns"
.endc
.end
