agate-zerocross differentiator block: zero-crossing slope at 0.5 MIP, crossing shift to 4 MIP, gain and time constant
*==============================================================================
* differentiator_block.sp
* Differentiator alone, driven by a shaper pulse
*==============================================================================

.include spice/follower.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* The drive is the shaper's 0.5 MIP pulse at tt, a CR-RC2 shape of 7.55 ns
* time constant (peak 15.1 ns after its start) and 40.6 mV, fitted within
* 0.6 mV rms to the shaper output of the noise bench. The same pulse is used
* at every corner, so the row judges this block alone. It comes through
* 100 ohm, near the shaper's closed-loop output impedance. vref_zc comes
* through 110 kohm with 2 pF of decoupling, the divider of the bias block.
.param vhalf = 40.6m
.param tau   = 7.55n
.param small = 1
.param large = 8
.param t1    = 20n
.param t2    = 220n

vvdd      vdd_src   0         {vdd}
rvdd      vdd_src   vdd       0.5
rvss      vss       0         0.5

vbase     base      0         {vdd*5/9}
bpulse    pulse     base      v = vhalf*(small*(time > t1 ? pwr((time - t1)/(2*tau), 2)*exp(2 - (time - t1)/tau) : 0)
+                                     + large*(time > t2 ? pwr((time - t2)/(2*tau), 2)*exp(2 - (time - t2)/tau) : 0))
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
* device under test and its load
*------------------------------------------------------------------------------
xd        in  out  out  vref_zc  ib_diff  vdd  vss  differentiator
xfol      out  fol  ib_fol  vdd  vss  follower

.control
set num_threads=1
op
let op_out = v(out)
let op_ref = v(vref_zc)
let out_offset_mv = 1000*(op_out - op_ref)
let supply_ua = -1e6*i(vvdd)
echo "operating point: out $&op_out V, vref_zc $&op_ref V, supply $&supply_ua uA"
if abs(out_offset_mv) > 50
  echo "error: the output is not at its baseline"
  quit 1
end
echo "out_offset_mv = $&out_offset_mv"

* mid-band gain and the time constant from the low corner
ac dec 50 100k 10g
let mag = mag(v(out))
meas ac gain max mag
let corner_level = gain/sqrt(2)
meas ac f_low when mag=corner_level rise=1
if f_low <= 0
  echo "error: no low corner found"
  quit 1
end
let tau_ns = 1e9/(2*pi*f_low)
echo "gain = $&gain"
echo "tau_ns = $&tau_ns"

* 0.5 and 4 MIP: the first lobe holds the output below its baseline from the
* pulse start until the crossing, so the first rise past the baseline is it.
tran 0.02n 400n 0 0.05n
meas tran base1 find v(out) at=19n
meas tran tc1 when v(out)=base1 rise=1 td=22n
meas tran base2 find v(out) at=219n
meas tran tc2 when v(out)=base2 rise=1 td=222n
if tc1 <= 22n | tc2 <= 222n | tc1 >= 200n | tc2 >= 400n
  echo "error: a zero crossing was not found"
  quit 1
end
let dout = deriv(v(out))
meas tran slope1 find dout at=tc1
let crossing_ns = 1e9*(tc1 - 20n)
let slope_mv_ns = slope1*1e-6
let shift_ns = 1e9*((tc2 - 220n) - (tc1 - 20n))
echo "crossing_ns = $&crossing_ns"
echo "slope_mv_ns = $&slope_mv_ns"
echo "shift_ns = $&shift_ns"
.endc
.end
