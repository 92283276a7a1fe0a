agate-zerocross linearity bench: shaper peak from 2 to 15.4 fC
*==============================================================================
* linearity.sp
* Shaper peak linearity and feedback resistor margin
*==============================================================================

.include benches/fixtures/frontend.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* Each charge (2, 4, 6, 8, 10, 12, 14, 15 and 15.4 fC) is a run of its own
* from the operating point, with its step height from the measured test
* capacitor.
.param ctest  = 100f
.param charge = 2f
.param probe  = 0
.param rise   = 0.4n

vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
vvdd_csa  vdd_csa_src  0          {vdd_csa}
rvdd_csa  vdd_csa_src  vdd_csa    0.5
rvss      vss          0          0.5
iref      vdd          ibias      10u
rref      vdd          ibias      10meg
cstrip    in           vss        30p
iin       0            in         dc 0

bprobe    probe_src    0          v = probe*0.5*(1 + tanh((time - 20n)/rise))
btest     test_bus     probe_src  v = charge/ctest*0.5*(1 + tanh((time - 100n)/rise))
vtest     test_src     test_bus   0
rtest     test_src     test_in    50

* Charge meter: the simulator integrates the test current on 1 pF with its
* own method, so each step reads the charge that the test capacitor took.
* A sampled current integrated afterwards missed up to 15 % on these edges.
fmeter    qmeter       0          vtest      1
cmeter    qmeter       0          1p
rmeter    qmeter       0          1e15

* The strip returns to the channel's own vss behind its feed. The amplitude
* threshold sits 150 mV above the baseline and the zero-cross one at the
* top of its DAC, so neither comparator rests in its linear range, where its
* vss current would close a loop through the feed and the strip.
xfe in test_in csa_out csa_out shaper shaper diff diff vcm_sh servo servo vb_rf vb_rf amp zc
+   vcm_sh vref_sh vref_zc zc_top zc_top zc_bot ibias vdd vdd_csa vss
+   frontend amp_offset=150m

.control
set num_threads=1

* feedback resistor with 11 and 22 nA of mean signal current
op
strcmp op_failed $curplot const
if $op_failed = 0
  echo "error: operating point did not converge"
  quit 1
end
let out0 = v(csa_out)
alter iin dc=11n
op
let out11 = v(csa_out)
alter iin dc=22n
op
let out22 = v(csa_out)
alter iin dc=0
let rf_shift_mv = 1000*(op1.out0 - op3.out22)
let rf_nonlinearity_pct = 100*abs((op1.out0 - op3.out22)/(2*(op1.out0 - op2.out11)) - 1)
let rf_mohm = (op1.out0 - op3.out22)/22n/1e6
echo "csa output $&op1.out0 V, $&op3.out22 V with 22 nA into in (Rf $&rf_mohm Mohm)"

* test capacitor from the integral of its current
alterparam probe = 0.1
reset
tran 0.1n 80n 0 0.5n
meas tran qprobe_start find v(qmeter) at=15n
meas tran qprobe_end find v(qmeter) at=80n
let qprobe = 1p*(qprobe_end - qprobe_start)
let ctest_meas = qprobe/0.1
echo "test capacitor $&ctest_meas F"
alterparam probe = 0
alterparam ctest = $&ctest_meas
reset

* one run for each charge, 2 and 15 fC first so the line is known
set peak_2 = 0
set peak_15 = 0
set worst = 0
echo "charge fC   peak V   error %"
foreach q 2 15 4 6 8 10 12 14 15.4
  let charge_c = $q*1e-15
  alterparam charge = $&charge_c
  reset
  tran 0.1n 300n 0 0.5n
  meas tran base find v(shaper) at=95n
  meas tran top max v(shaper) from=100n to=300n
  let peak = top - base
  if $q = 2
    set peak_2 = "$&peak"
  end
  if $q = 15
    set peak_15 = "$&peak"
  end
  let line = $peak_2 + ($peak_15 - $peak_2)*($q - 2)/13
  let error = 100*abs(peak - line)/line
  if error > $worst
    set worst = "$&error"
  end
  echo "$q  $&peak  $&error"
end

let error_pct = $worst
let gain_mv_per_fc = 1000*($peak_15 - $peak_2)/13
echo "gain $&gain_mv_per_fc mV/fC"
echo "error_pct = $&error_pct"
echo "rf_shift_mv = $&op3.rf_shift_mv"
echo "rf_nonlinearity_pct = $&op3.rf_nonlinearity_pct"
.endc
.end
