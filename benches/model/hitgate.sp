agate-zerocross model parameters: hit gate delays and the long zero-cross low
*==============================================================================
* hitgate.sp
* Hit gate edges, arming window and zclong time
*==============================================================================

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* The comparator outputs are driven with 0.3 ns edges through 1 kohm. zc
* rests low, as a disarmed comparator holds it. cal_done rises at 20 ns,
* the first pulse arms at 100 ns and crosses at 120 ns, and the second
* leaves zc low from 310 ns.
.param edge = 0.3n

vvdd      vdd_src      0          {vdd}
vdvdd     dvdd_src     vdd_src    0
rdvdd     dvdd_src     dvdd       0.5
rvss      vss          0          0.5
rdvss     dvss         0          0.5

vamp      amp_src      0          pwl(0 0 100n 0 {100n+edge} {vdd} 160n {vdd} {160n+edge} 0
+                                       300n 0 {300n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vzc       zc_src       0          pwl(0 0 120n 0 {120n+edge} {vdd} 200n {vdd} {200n+edge} 0
+                                       302n 0 {302n+edge} {vdd} 310n {vdd} {310n+edge} 0)
vcal      cal_src      0          pwl(0 0 20n 0 {20n+edge} {vdd})
ramp      amp_src      amp        1k
rzc       zc_src       zc         1k
rcal      cal_src      cal_done   1k
camp      amp          dvss       5f
czc       zc           dvss       5f

xhg       amp zc cal_done hit_n arm vss dvdd dvss hitgate
chit      hit_n        dvss       20f

.control
set num_threads=1
op
strcmp failed $curplot const
if $failed = 0
  echo "error: operating point did not converge"
  quit 1
end
let half = 0.5*v(vdd_src)
set vhalf = "$&half"
tran 5p 450n 0 0.05n

* Each edge starts at -1, so an edge that is not found stops the run.
foreach edge t_zc t_hit t_amp t_rca t_amp_fall t_release t_arm t_cal t_cald t_zc_low t_long
  let $edge = -1
end

* hit edge after the crossing
meas tran t_zc when v(zc)=$vhalf rise=1
meas tran t_hit when v(hit_n)=$vhalf fall=1
meas tran t_amp when v(amp)=$vhalf rise=1
meas tran t_rca when v(xhg.rca1)=$vhalf rise=1
meas tran t_amp_fall when v(amp)=$vhalf fall=1
meas tran t_release when v(hit_n)=$vhalf rise=1
meas tran t_arm when v(arm)=$vhalf rise=1
let zc_to_hit_ns = 1e9*(t_hit - t_zc)
let amp_to_rca_ns = 1e9*(t_rca - t_amp)
let amp_to_arm_ns = 1e9*(t_arm - t_amp)
let release_ns = 1e9*(t_release - t_amp_fall)
echo "zc_to_hit_ns = $&zc_to_hit_ns"
echo "amp_to_rca_ns = $&amp_to_rca_ns"
echo "amp_to_arm_ns = $&amp_to_arm_ns"
echo "release_ns = $&release_ns"

* calibration hold-off
meas tran t_cal when v(cal_done)=$vhalf rise=1
meas tran t_cald when v(xhg.cald)=$vhalf rise=1
let holdoff_ns = 1e9*(t_cald - t_cal)
echo "holdoff_ns = $&holdoff_ns"

* long zero-cross low after the last zc fall
meas tran t_zc_low when v(zc)=$vhalf fall=2
meas tran t_long when v(xhg.zclong)=$vhalf rise=2
let zclong_ns = 1e9*(t_long - t_zc_low)
echo "zclong_ns = $&zclong_ns"
let missing = (t_zc lt 0) + (t_hit lt 0) + (t_amp lt 0) + (t_rca lt 0) + (t_amp_fall lt 0)
let missing = missing + (t_release lt 0) + (t_arm lt 0) + (t_cal lt 0) + (t_cald lt 0)
let missing = missing + (t_zc_low lt 0) + (t_long lt 0)
if missing > 0
  echo "error: $&missing hit-gate edges not found"
  quit 1
end
.endc
.end
