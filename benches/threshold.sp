agate-zerocross threshold bench: calibration, then a charge ladder
*==============================================================================
* threshold.sp
* Calibrated amplitude threshold and DAC spans at one corner
*==============================================================================

.include spice/channel.spice

*------------------------------------------------------------------------------
* stimulus timing
*------------------------------------------------------------------------------
* Thirteen charges from 0.15 to 0.45 MIP, 0.025 MIP apart, every 300 ns
* after calibration. The test source is a staircase, so every step is a
* positive charge.
.param t0     = 3.4u
.param gap    = 300n
.param edge   = 1n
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
vthrval   thr_value    0          {thr}
rthrval   thr_value    0          1meg

*------------------------------------------------------------------------------
* test charge and strip
*------------------------------------------------------------------------------
* A 0.1 V probe step at 20 ns, before reset release, measures the test
* capacitor: pmeter integrates the test current until 90 ns. The ladder is a
* pattern in MIP, scaled by that charge to 3.84 fC a MIP, with 1 ns PWL
* ramps.
vprobe    probe_src    0          pwl(0 0 20n 0 {20n+edge} 0.1)
vpattern  pattern      0          pwl(0 0
+  {t0+0*gap} 0 {t0+0*gap+edge} 0.150
+  {t0+1*gap} 0.150 {t0+1*gap+edge} 0.325
+  {t0+2*gap} 0.325 {t0+2*gap+edge} 0.525
+  {t0+3*gap} 0.525 {t0+3*gap+edge} 0.750
+  {t0+4*gap} 0.750 {t0+4*gap+edge} 1.000
+  {t0+5*gap} 1.000 {t0+5*gap+edge} 1.275
+  {t0+6*gap} 1.275 {t0+6*gap+edge} 1.575
+  {t0+7*gap} 1.575 {t0+7*gap+edge} 1.900
+  {t0+8*gap} 1.900 {t0+8*gap+edge} 2.250
+  {t0+9*gap} 2.250 {t0+9*gap+edge} 2.625
+  {t0+10*gap} 2.625 {t0+10*gap+edge} 3.025
+  {t0+11*gap} 3.025 {t0+11*gap+edge} 3.450
+  {t0+12*gap} 3.450 {t0+12*gap+edge} 3.900)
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

save v(test_bus) v(probe_src) v(pmeter) v(qmeter) v(thr_value) v(xdut.amp) v(xdut.xreadout.shaper) v(cal_done) v(vdd_src) v(xdut.xreadout.amp_top) v(xdut.xreadout.amp_bot) v(xdut.xreadout.zc_top) v(xdut.xreadout.zc_bot) v(xdut.amp7) v(xdut.amp6) v(xdut.amp5) v(xdut.amp4) v(xdut.amp3) v(xdut.amp2) v(xdut.amp1) v(xdut.amp0) v(xdut.zc7) v(xdut.zc6) v(xdut.zc5) v(xdut.zc4) v(xdut.zc3) v(xdut.zc2) v(xdut.zc1) v(xdut.zc0)

* ladder
tran 0.05n 7.4u 0 2n
meas tran qprobe find v(pmeter) at=100n
if qprobe le 0
  echo "error: no probe charge"
  quit 1
end
let ctest = 1p*qprobe/0.1
echo "test capacitor $&ctest F"
let test_src = v(test_bus) - v(probe_src)
let q_test = 1p*v(qmeter)
let amp = v(xdut.amp)
let shaper = v(xdut.xreadout.shaper)
let cal_done = v(cal_done)
let vdd_src = v(vdd_src)
wrdata threshold.txt test_src q_test amp shaper cal_done vdd_src

* codes and spans
meas tran amp_top_v find v(xdut.xreadout.amp_top) at=7.35u
meas tran amp_bot_v find v(xdut.xreadout.amp_bot) at=7.35u
meas tran zc_top_v  find v(xdut.xreadout.zc_top)  at=7.35u
meas tran zc_bot_v  find v(xdut.xreadout.zc_bot)  at=7.35u
let last = length(vdd_src) - 1
let half = 0.5*vdd_src[last]
let amp_code = 128*(v(xdut.amp7)[last] gt half) + 64*(v(xdut.amp6)[last] gt half) + 32*(v(xdut.amp5)[last] gt half) + 16*(v(xdut.amp4)[last] gt half) + 8*(v(xdut.amp3)[last] gt half) + 4*(v(xdut.amp2)[last] gt half) + 2*(v(xdut.amp1)[last] gt half) + (v(xdut.amp0)[last] gt half)
let zc_code = 128*(v(xdut.zc7)[last] gt half) + 64*(v(xdut.zc6)[last] gt half) + 32*(v(xdut.zc5)[last] gt half) + 16*(v(xdut.zc4)[last] gt half) + 8*(v(xdut.zc3)[last] gt half) + 4*(v(xdut.zc2)[last] gt half) + 2*(v(xdut.zc1)[last] gt half) + (v(xdut.zc0)[last] gt half)

* searched codes, before the threshold offset and the one-LSB margin
let offset = floor(v(thr_value)[last] + 0.5)
let amp_found = amp_code - offset
let zc_found = zc_code + 1
let amp_lsb_mv = 1000*(amp_top_v - amp_bot_v)/256
let zc_lsb_mv = 1000*(zc_top_v - zc_bot_v)/256
let amp_low = amp_found
let amp_high = 255 - amp_found
let zc_low = zc_found
let zc_high = 255 - zc_found
if amp_high < amp_low
  let amp_low = amp_high
end
if zc_high < zc_low
  let zc_low = zc_high
end
let amp_span_mv = amp_lsb_mv*amp_low
let zc_span_mv = zc_lsb_mv*zc_low
echo "codes: amp $&amp_code, zc $&zc_code"
echo "amp_lsb_mv = $&amp_lsb_mv"
echo "zc_lsb_mv = $&zc_lsb_mv"
echo "amp_span_mv = $&amp_span_mv"
echo "zc_span_mv = $&zc_span_mv"
.endc
.end
