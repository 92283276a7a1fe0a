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
.param q1 = 1.0   q2 = 3.0   q3 = 0.5   q4 = 2.0   q5 = 0.75   q6 = 1.5   q7 = 1.0   q8 = 1.0
.param tp = {t0 + 6*slot}
.param thr    = 24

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
* clock, reset, threshold offset
*------------------------------------------------------------------------------
* The clock stops after 163 cycles, once calibration is done. From then on
* the sequencer only holds its codes and no analog node sees the clock,
* while every edge would cost the simulator about 30 time points.
vclk      clk_src      0          pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n 163)
rclk      clk_src      clk        50
vrst      rst_src      0          pwl(0 0 100n 0 101n {vdd})
rrst      rst_src      rst_n      1k
vthr5     thr5_src     0          {vdd*(floor(thr/32) - 2*floor(thr/64))}
vthr4     thr4_src     0          {vdd*(floor(thr/16) - 2*floor(thr/32))}
vthr3     thr3_src     0          {vdd*(floor(thr/8) - 2*floor(thr/16))}
vthr2     thr2_src     0          {vdd*(floor(thr/4) - 2*floor(thr/8))}
vthr1     thr1_src     0          {vdd*(floor(thr/2) - 2*floor(thr/4))}
vthr0     thr0_src     0          {vdd*(thr - 2*floor(thr/2))}
rthr5     thr5_src     thr5       1k
rthr4     thr4_src     thr4       1k
rthr3     thr3_src     thr3       1k
rthr2     thr2_src     thr2       1k
rthr1     thr1_src     thr1       1k
rthr0     thr0_src     thr0       1k

*------------------------------------------------------------------------------
* test charge and strip
*------------------------------------------------------------------------------
* A 0.1 V probe step at 20 ns, before reset release, measures the test
* capacitor: pmeter integrates the test current until 90 ns. The train is a
* pattern in MIP, scaled by that charge to 3.84 fC a MIP, so MIP levels hold
* as the MIM capacitor moves with corner. The 1 ns ramps are PWL, so their
* corners are time points and each step time is exact.
vprobe    probe_src    0          pwl(0 0 20n 0 {20n+edge} 0.1)
vpattern  pattern      0          pwl(0 0
+  {t0+1*slot} 0 {t0+1*slot+edge} {q1}
+  {t0+2*slot} {q1} {t0+2*slot+edge} {q1+q2}
+  {t0+3*slot} {q1+q2} {t0+3*slot+edge} {q1+q2+q3}
+  {t0+4*slot} {q1+q2+q3} {t0+4*slot+edge} {q1+q2+q3+q4}
+  {t0+5*slot} {q1+q2+q3+q4} {t0+5*slot+edge} {q1+q2+q3+q4+q5}
+  {t0+6*slot} {q1+q2+q3+q4+q5} {t0+6*slot+edge} {q1+q2+q3+q4+q5+q6}
+  {tp+slot} {q1+q2+q3+q4+q5+q6} {tp+slot+edge} {q1+q2+q3+q4+q5+q6+q7}
+  {tp+slot+45n} {q1+q2+q3+q4+q5+q6+q7} {tp+slot+45n+edge} {q1+q2+q3+q4+q5+q6+q7+q8})
rpattern  pattern      0          1meg
btrain    test_bus     probe_src  v = v(pattern)*3.84e-16/max(1e-12*v(pmeter), 1e-15)
bpmeter   pmeter       0          i = i(vtest)*(time < 90n ? 1 : 0)
cpmeter   pmeter       0          1p
rpmeter   pmeter       0          1e15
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

.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point with rst_n low
op
let op_csa = v(xdut.xreadout.csa_out)
let op_vcm = v(xdut.xreadout.vcm_sh)
let op_hit = v(hit_n)
echo "operating point: csa out $&op_csa V, vcm_sh $&op_vcm V, hit_n $&op_hit V"
if op_hit < 0.5*vdd_src
  echo "error: hit_n is low at the operating point"
  quit 1
end

save v(test_bus) v(probe_src) v(pmeter) v(qmeter) v(hit_n) v(xdut.amp) v(cal_done) v(vdd_src) i(vvdd) v(vdd_csa_src) i(vvdd_csa) v(dvdd_src) i(vdvdd) v(xdut.xreadout.csa_out) v(xdut.xreadout.shaper) v(xdut.xreadout.diff) v(xdut.zc)

* train
tran 0.05n 8.45u 0 2n
meas tran qprobe find v(pmeter) at=100n
if qprobe le 0
  echo "error: no probe charge"
  quit 1
end
let ctest = 1p*qprobe/0.1
echo "test capacitor $&ctest F"
let test_src = v(test_bus) - v(probe_src)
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
let csa_out = v(xdut.xreadout.csa_out)
let shaper = v(xdut.xreadout.shaper)
let diff = v(xdut.xreadout.diff)
let zc = v(xdut.zc)
wrdata channel.txt test_src q_test hit_n amp cal_done vdd_src i_vdd vdd_csa_src i_vdd_csa dvdd_src i_dvdd csa_out shaper diff zc

* rest between cal_done and the first charge
let half = 0.5*vdd_src[0]
meas tran done_at when v(cal_done)=$&half rise=1
if done_at ge 3.3u
  echo "error: cal_done rises at $&done_at s, after the rest window opens"
  quit 1
end
meas tran rest_diff pp v(xdut.xreadout.diff) from=3.3u to=4.0u
meas tran rest_shaper pp v(xdut.xreadout.shaper) from=3.3u to=4.0u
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
