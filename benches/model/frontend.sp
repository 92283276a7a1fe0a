agate-zerocross model parameters: front-end pulse response, baselines and noise
*==============================================================================
* frontend.sp
* Front-end pulse response and noise spectra for the model
*==============================================================================

.include benches/fixtures/frontend.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* Charges are set from the measured integral of the test current, as in the
* noise bench. Both comparator thresholds sit far below their signals. The
* fixture's comparators switch on vdd and vss, and a 2 MIP pulse that crossed
* a 150 mV threshold moved the zero crossing by 0.4 ns through the supply.
.param vmip   = 38.4m
.param probe  = 0
.param charge = 1
.param rise   = 0.4n

vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
vvdd_csa  vdd_csa_src  0          {vdd_csa}
rvdd_csa  vdd_csa_src  vdd_csa    0.5
rvss      vss          0          0.5
iref      vdd          ibias      10u
rref      vdd          ibias      10meg
cstrip    in           vss        30p

bprobe    probe_src    0          v = probe*0.5*(1 + tanh((time - 20n)/rise))
btest     test_bus     probe_src  v = charge*vmip*0.5*(1 + tanh((time - 200n)/rise))
vtest     test_src     test_bus   dc 0 ac 1
rtest     test_src     test_in    50

fmeter    qmeter       0          vtest      1
cmeter    qmeter       0          1p
rmeter    qmeter       0          1e15

xfe in test_in csa_out csa_out shaper shaper diff diff vcm_sh servo servo vb_rf vb_rf amp zc
+   vcm_sh vref_sh vref_zc vss zc_top zc_bot ibias vdd vdd_csa vss
+   frontend amp_offset=-0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
strcmp op_failed $curplot const
if $op_failed = 0
  echo "error: operating point did not converge"
  quit 1
end
let base_shaper = v(shaper)
let base_diff = v(diff)
let base_amp_sig = v(xfe.amp_sig)
let base_zc_sig = v(xfe.zc_sig)
let ref_shaper = v(vref_sh)
let ref_diff = v(vref_zc)
echo "base_shaper_v = $&base_shaper"
echo "base_diff_v = $&base_diff"
echo "base_amp_sig_v = $&base_amp_sig"
echo "base_zc_sig_v = $&base_zc_sig"
echo "vref_sh_v = $&ref_shaper"
echo "vref_zc_v = $&ref_diff"

* test capacitor
alterparam probe = 0.1
reset
tran 0.05n 80n
let qprobe_start = 1
let qprobe_end = -1
meas tran qprobe_start find v(qmeter) at=15n
meas tran qprobe_end find v(qmeter) at=80n
let ctest = 1p*(qprobe_end - qprobe_start)/0.1
if ctest le 0
  echo "error: no probe charge"
  quit 1
end
let vmip_meas = 3.84e-15/ctest
echo "test_capacitor_f = $&ctest"
alterparam probe = 0
alterparam vmip = $&vmip_meas

* pulse responses; the first step of each run is at 200 ns
foreach q 0.5 1 2 3
  alterparam charge = $q
  reset
  tran 0.05n 700n 0 0.1n
  set table = "pulse_{$q}.txt"
  wrdata $table v(qmeter) v(shaper) v(diff) v(xfe.amp_sig) v(xfe.zc_sig) v(csa_out)
end

* output noise spectra
* Each analysis leaves its integrated plot current, after its spectrum.
noise v(shaper) vtest dec 20 1k 10g
let vn = onoise_total
echo "noise_shaper_v = $&vn"
setplot previous
wrdata noise_shaper.txt onoise_spectrum
noise v(diff) vtest dec 20 1k 10g
let vn = onoise_total
echo "noise_diff_v = $&vn"
setplot previous
wrdata noise_diff.txt onoise_spectrum
.endc
.end
