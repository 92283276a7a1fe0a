agate-zerocross channel bench: calibration, empty slot, charge train
*==============================================================================
* channel.sp
* Whole channel with calibration logic, hit timing at one corner
*==============================================================================

.include spice/channel.spice

*------------------------------------------------------------------------------
* stimulus timing
*------------------------------------------------------------------------------
* Calibration ends near 3.2 us (N = 7, settle 32 cycles, wait 8). The slot
* from 3.3 us stays empty, then charges follow every 714 ns (1.4 MHz), and
* a 1 MIP pair 45 ns apart closes the train.
.param slot   = 714n
.param t0     = 3.3u
.param edge   = 1n
.param vmip   = 38.4m
.param probe  = 0
.param q1 = 1.0   q2 = 3.0   q3 = 0.5   q4 = 2.0   q5 = 0.75   q6 = 1.5   q7 = 1.0   q8 = 1.0
.param tp = {t0 + 6*slot}

*------------------------------------------------------------------------------
* supplies and references
*------------------------------------------------------------------------------
vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
vvdd_csa  vdd_csa_src  0          {vdd_csa}
rvdd_csa  vdd_csa_src  vdd_csa    0.5
vvss      vss_src      0          0
rvss      vss_src      vss        0.5
vdvdd     dvdd_src     vdd_src    0
rdvdd     dvdd_src     dvdd       0.5
rdvss     vss_src      dvss       0.5
iref      vdd_src      ibias      10u
rref      vdd_src      ibias      10meg

*------------------------------------------------------------------------------
* clock, reset, threshold offset 24
*------------------------------------------------------------------------------
vclk      clk_src      0          pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk      clk_src      clk        50
vrst      rst_src      0          pwl(0 0 100n 0 101n {vdd})
rrst      rst_src      rst_n      1k
rthr5     vss          thr5       1k
rthr4     vdd          thr4       1k
rthr3     vdd          thr3       1k
rthr2     vss          thr2       1k
rthr1     vss          thr1       1k
rthr0     vss          thr0       1k

*------------------------------------------------------------------------------
* test charge and strip
*------------------------------------------------------------------------------
* The probe step before reset release measures the test capacitor, and the
* train amplitudes are scaled from it. The 1 ns ramps are PWL, so their
* corners are time points and each step time is exact.
vprobe    probe_src    0          pwl(0 0 20n 0 {20n+edge} {probe})
vtrain    test_bus     probe_src  pwl(0 0
+  {t0+1*slot} 0 {t0+1*slot+edge} {vmip*(q1)}
+  {t0+2*slot} {vmip*(q1)} {t0+2*slot+edge} {vmip*(q1+q2)}
+  {t0+3*slot} {vmip*(q1+q2)} {t0+3*slot+edge} {vmip*(q1+q2+q3)}
+  {t0+4*slot} {vmip*(q1+q2+q3)} {t0+4*slot+edge} {vmip*(q1+q2+q3+q4)}
+  {t0+5*slot} {vmip*(q1+q2+q3+q4)} {t0+5*slot+edge} {vmip*(q1+q2+q3+q4+q5)}
+  {t0+6*slot} {vmip*(q1+q2+q3+q4+q5)} {t0+6*slot+edge} {vmip*(q1+q2+q3+q4+q5+q6)}
+  {tp+slot} {vmip*(q1+q2+q3+q4+q5+q6)} {tp+slot+edge} {vmip*(q1+q2+q3+q4+q5+q6+q7)}
+  {tp+slot+45n} {vmip*(q1+q2+q3+q4+q5+q6+q7)} {tp+slot+45n+edge} {vmip*(q1+q2+q3+q4+q5+q6+q7+q8)})
vtest     test_src     test_bus   0
rtest     test_src     test_in    50

* Charge meter: the simulator integrates the test current on 1 pF with its
* own method, so each step reads the charge that the test capacitor took.
* A sampled current integrated afterwards missed up to 15 % on these edges.
fmeter    qmeter       0          vtest      1
cmeter    qmeter       0          1p
rmeter    qmeter       0          1e15
cstrip    in           vss        30p
chit      hit_n        dvss       20f
cdone     cal_done     dvss       20f

*------------------------------------------------------------------------------
* channel
*------------------------------------------------------------------------------
xdut in test_in ibias clk rst_n thr5 thr4 thr3 thr2 thr1 thr0 hit_n cal_done vdd vdd_csa vss dvdd dvss
+    channel

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point with rst_n low
op
let op_csa = v(xdut.csa_out)
let op_vcm = v(xdut.vcm_sh)
let op_hit = v(hit_n)
echo "operating point: csa out $&op_csa V, vcm_sh $&op_vcm V, hit_n $&op_hit V"
if op_hit < 0.5*vdd_src
  echo "error: hit_n is low at the operating point"
  quit 1
end

* test capacitor from the integral of its current
alterparam probe = 0.1
reset
tran 0.5n 80n 0 1n
meas tran qprobe_start find v(qmeter) at=15n
meas tran qprobe_end find v(qmeter) at=80n
let qprobe = 1p*(qprobe_end - qprobe_start)
if qprobe = 0
  echo "error: no probe charge"
  quit 1
end
let ctest = qprobe/0.1
let vmip_meas = 3.84e-15/ctest
echo "test capacitor $&ctest F, MIP step $&vmip_meas V"
alterparam probe = 0
alterparam vmip = $&vmip_meas
reset
save v(test_src) v(qmeter) v(hit_n) v(xdut.amp) v(cal_done) v(vdd_src) i(vvdd) v(vdd_csa_src) i(vvdd_csa) v(dvdd_src) i(vdvdd) v(xdut.csa_out) v(xdut.shaper) v(xdut.diff) v(xdut.zc)

* train
tran 0.5n 8.45u 0 2n
let test_src = v(test_src)
let q_test = 1p*v(qmeter)
let hit_n = v(hit_n)
let amp = v(xdut.amp)
let cal_done = v(cal_done)
let vdd_src = v(vdd_src)
let i_vdd = i(vvdd) - i(vdvdd)
let vdd_csa_src = v(vdd_csa_src)
let i_vdd_csa = i(vvdd_csa)
let dvdd_src = v(dvdd_src)
let i_dvdd = i(vdvdd)
let csa_out = v(xdut.csa_out)
let shaper = v(xdut.shaper)
let diff = v(xdut.diff)
let zc = v(xdut.zc)
wrdata channel.txt test_src q_test hit_n amp cal_done vdd_src i_vdd vdd_csa_src i_vdd_csa dvdd_src i_dvdd csa_out shaper diff zc

* rest between cal_done and the first charge
let half = 0.5*vdd_src[0]
meas tran done_at when v(cal_done)=$&half rise=1
if done_at ge 3.3u
  echo "error: cal_done rises at $&done_at s, after the rest window opens"
  quit 1
end
meas tran rest_diff pp v(xdut.diff) from=3.3u to=4.0u
meas tran rest_shaper pp v(xdut.shaper) from=3.3u to=4.0u
meas tran rest_i_dvdd avg i(vdvdd) from=3.3u to=4.0u
let rest_diff_pp_mv = 1000*rest_diff
let rest_shaper_pp_mv = 1000*rest_shaper
let dvdd_power_mw = -1000*vdd_src[0]*rest_i_dvdd
let zc_high = v(xdut.zc) gt half
let window = (time ge 3.3u) * (time le 4.0u)
let last = length(zc_high) - 1
let before = last - 1
let rest_edges = abs(zc_high[1,$&last] - zc_high[0,$&before]) * window[1,$&last]
let rest_zc_edges = mean(rest_edges)*length(rest_edges)
echo "rest_diff_pp_mv = $&rest_diff_pp_mv"
echo "rest_shaper_pp_mv = $&rest_shaper_pp_mv"
echo "rest_zc_edges = $&rest_zc_edges"
echo "dvdd_power_mw = $&dvdd_power_mw"
.endc
.end
