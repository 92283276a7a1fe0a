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
.param vmip   = 38.4m
.param probe  = 0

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
* ladder amplitudes are scaled from it, with 1 ns PWL ramps.
vprobe    probe_src    0          pwl(0 0 20n 0 {20n+edge} {probe})
vtrain    test_bus     probe_src  pwl(0 0
+  {t0+0*gap} 0 {t0+0*gap+edge} {vmip*0.150}
+  {t0+1*gap} {vmip*0.150} {t0+1*gap+edge} {vmip*0.325}
+  {t0+2*gap} {vmip*0.325} {t0+2*gap+edge} {vmip*0.525}
+  {t0+3*gap} {vmip*0.525} {t0+3*gap+edge} {vmip*0.750}
+  {t0+4*gap} {vmip*0.750} {t0+4*gap+edge} {vmip*1.000}
+  {t0+5*gap} {vmip*1.000} {t0+5*gap+edge} {vmip*1.275}
+  {t0+6*gap} {vmip*1.275} {t0+6*gap+edge} {vmip*1.575}
+  {t0+7*gap} {vmip*1.575} {t0+7*gap+edge} {vmip*1.900}
+  {t0+8*gap} {vmip*1.900} {t0+8*gap+edge} {vmip*2.250}
+  {t0+9*gap} {vmip*2.250} {t0+9*gap+edge} {vmip*2.625}
+  {t0+10*gap} {vmip*2.625} {t0+10*gap+edge} {vmip*3.025}
+  {t0+11*gap} {vmip*3.025} {t0+11*gap+edge} {vmip*3.450}
+  {t0+12*gap} {vmip*3.450} {t0+12*gap+edge} {vmip*3.900})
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
save v(test_src) v(qmeter) v(xdut.amp) v(xdut.shaper) v(cal_done) v(vdd_src) v(xdut.amp_top) v(xdut.amp_bot) v(xdut.zc_top) v(xdut.zc_bot) v(xdut.amp7) v(xdut.amp6) v(xdut.amp5) v(xdut.amp4) v(xdut.amp3) v(xdut.amp2) v(xdut.amp1) v(xdut.amp0) v(xdut.zc7) v(xdut.zc6) v(xdut.zc5) v(xdut.zc4) v(xdut.zc3) v(xdut.zc2) v(xdut.zc1) v(xdut.zc0)

* ladder
tran 0.5n 7.4u 0 2n
let test_src = v(test_src)
let q_test = 1p*v(qmeter)
let amp = v(xdut.amp)
let shaper = v(xdut.shaper)
let cal_done = v(cal_done)
let vdd_src = v(vdd_src)
wrdata threshold.txt test_src q_test amp shaper cal_done vdd_src

* codes and spans
meas tran amp_top_v find v(xdut.amp_top) at=7.35u
meas tran amp_bot_v find v(xdut.amp_bot) at=7.35u
meas tran zc_top_v  find v(xdut.zc_top)  at=7.35u
meas tran zc_bot_v  find v(xdut.zc_bot)  at=7.35u
let last = length(vdd_src) - 1
let half = 0.5*vdd_src[last]
let amp_code = 128*(v(xdut.amp7)[last] gt half) + 64*(v(xdut.amp6)[last] gt half) + 32*(v(xdut.amp5)[last] gt half) + 16*(v(xdut.amp4)[last] gt half) + 8*(v(xdut.amp3)[last] gt half) + 4*(v(xdut.amp2)[last] gt half) + 2*(v(xdut.amp1)[last] gt half) + (v(xdut.amp0)[last] gt half)
let zc_code = 128*(v(xdut.zc7)[last] gt half) + 64*(v(xdut.zc6)[last] gt half) + 32*(v(xdut.zc5)[last] gt half) + 16*(v(xdut.zc4)[last] gt half) + 8*(v(xdut.zc3)[last] gt half) + 4*(v(xdut.zc2)[last] gt half) + 2*(v(xdut.zc1)[last] gt half) + (v(xdut.zc0)[last] gt half)

* searched codes, before the offset of 24 and the one-LSB margin
let amp_found = amp_code - 24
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
