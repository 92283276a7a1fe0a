agate-zerocross noise bench: ENC at 30 pF and zero-cross jitter at 0.5 MIP
*==============================================================================
* noise.sp
* ENC and jitter from .noise and a charge transient
*==============================================================================

.include benches/fixtures/frontend.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* The test step is scaled from the measured integral of its current, with
* tanh edges as in the channel bench. ngspice devices are silent in
* transient, so noise comes from .noise alone.
.param vmip  = 38.4m
.param probe = 0
.param qhalf = 0.5
.param rise  = 0.4n

vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
vvdd_csa  vdd_csa_src  0          {vdd_csa}
rvdd_csa  vdd_csa_src  vdd_csa    0.5
rvss      vss          0          0.5
iref      vdd          ibias      10u
rref      vdd          ibias      10meg
cstrip    in           vss        30p

bprobe    probe_src    0          v = probe*0.5*(1 + tanh((time - 20n)/rise))
btest     test_bus     probe_src  v = qhalf*vmip*0.5*(1 + tanh((time - 200n)/rise))
vtest     test_src     test_bus   dc 0 ac 1
rtest     test_src     test_in    50

* Charge meter: the simulator integrates the test current on 1 pF with its
* own method, so each step reads the charge that the test capacitor took.
* A sampled current integrated afterwards missed up to 15 % on these edges.
fmeter    qmeter       0          vtest      1
cmeter    qmeter       0          1p
rmeter    qmeter       0          1e15

* The strip returns to the channel's own vss behind its feed. The amplitude
* threshold sits above the 0.5 MIP peak and the zero-cross one at the top
* of its DAC, so neither comparator rests in its linear range, where its
* vss current would close a loop through the feed and the strip.
xfe in test_in csa_out csa_out shaper shaper diff diff vcm_sh servo servo vb_rf vb_rf amp zc
+   vcm_sh vref_sh vref_zc zc_top zc_top zc_bot ibias vdd vdd_csa vss
+   frontend amp_offset=150m

.control
set num_threads=1
op
strcmp op_failed $curplot const
if $op_failed = 0
  echo "error: operating point did not converge"
  quit 1
end
let op_sh = v(shaper)
let op_df = v(diff)
echo "operating point: shaper $&op_sh V, differentiator $&op_df V"

* test capacitor from the integral of its current
alterparam probe = 0.1
reset
tran 0.05n 80n
meas tran qprobe_start find v(qmeter) at=15n
meas tran qprobe_end find v(qmeter) at=80n
let qprobe = 1p*(qprobe_end - qprobe_start)
let ctest = qprobe/0.1
let vmip_meas = 3.84e-15/ctest
alterparam probe = 0
alterparam vmip = $&vmip_meas
reset

* 0.5 MIP response: charge gain and zero-cross slope. The first lobe holds
* the differentiator below its baseline from just after the step until the
* crossing, so the first rise after 205 ns is the crossing.
tran 0.02n 400n 0 0.1n
meas tran qin_start find v(qmeter) at=190n
meas tran qin_end find v(qmeter) at=300n
let qin = 1p*(qin_end - qin_start)
meas tran base_sh find v(shaper) at=190n
meas tran peak_sh max v(shaper) from=200n to=300n
meas tran base_df find v(diff) at=190n
meas tran t_cross when v(diff)=$&base_df rise=1 td=205n
let ddiff = deriv(v(diff))
meas tran slope find ddiff at=$&t_cross
let gain_v_per_c = (peak_sh - base_sh)/qin
let cross_ns = 1e9*(t_cross - 200n)

* output noise to 10 GHz
* output noise to 10 GHz, each read in the integrated plot that its
* analysis leaves current
echo "charge gain $&tran2.gain_v_per_c V/C, crossing $&tran2.cross_ns ns after the charge"
echo "slope at the crossing $&tran2.slope V/s at 0.5 MIP"
noise v(shaper) vtest dec 20 10 10g
let vn_shaper = onoise_total
let enc_e = vn_shaper/(tran2.gain_v_per_c*1.602e-19)
echo "noise at the shaper $&vn_shaper V rms"
echo "enc_e = $&enc_e"
noise v(diff) vtest dec 20 10 10g
let vn_diff = onoise_total
let jitter_ns = 1e9*vn_diff/tran2.slope
echo "noise at the differentiator $&vn_diff V rms"
echo "jitter_ns = $&jitter_ns"
.endc
.end
