timing comparator: delay against slope and overdrive, supply current, arming
* ============================================================================
* timing_comparator.sp
* Comparator delay, state current and arming
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/comparator.spice
.include ../../spice/follower.spice
.temp 27

.param vsup=1.8 sl=5e6 vstart=-0.1 od=0 mode=0 en0=1.8 tarm=1

* ----------------------------------------------------------------------------
* Supplies, bias and arming
* ----------------------------------------------------------------------------
Vsup   vsup_src 0        {vsup}
Vfol   vsup_src vdd_fol  0
Rfol   vdd_fol  vdd      0.5
Vcmp   vsup_src vdd_c    0
Rcmp   vdd_c    vdd_cmp  0.5
Vdig   vsup_src dvdd_m   0
Rdig   dvdd_m   dvdd     0.5
Rvss   0        vss      0.5
Rdvss  0        dvss     0.5
Vthr   thr  0 {vsup*5/9}
I1     ib1  0 10u
I2     ib2  0 10u
I3     ibc  0 10u

* en starts at en0 and rises at tarm with a 0.2 ns edge, through 1 kohm
Ven    en_src 0 pwl(0 {en0} {tarm} {en0} {tarm+0.2n} {vsup})
Ren    en_src en 1k
Cen    en     dvss 5f

* ----------------------------------------------------------------------------
* Input and comparator
* ----------------------------------------------------------------------------
* Ramp (mode 0) from vstart at slope sl, or step (mode 1) from vstart to od
Bsig  rsig 0 V = {vsup*5/9} + (time > 0 ? (mode < 0.5 ? max(vstart, min(0.2, vstart + sl*(time-5n))) : (time > 5n ? od : vstart)) : 0)
Voff  sig  rsig 0
Rsig  sig  sigr 100
X1    sigr fp   ib1 vdd vss follower
X2    thr  fn   ib2 vdd vss follower
Xc    fp   fn   out en ibc vdd_cmp vss dvdd dvss comparator
Cl    out  dvss 10f

.control
set num_threads=1

* Supply current in both output states
alter voff dc=-0.05
op
set ilow = "$&i(vcmp)"
set dlow = "$&i(vdig)"
set vlow = "$&v(out)"
set y3low = "$&v(xc.y3)"
alter voff dc=0.05
op
set ihigh = "$&i(vcmp)"
set dhigh = "$&i(vdig)"
set vhigh = "$&v(out)"
set y3high = "$&v(xc.y3)"
let idelta = 1e6*($ihigh - $ilow)
let ilow_ua = 1e6*$ilow
let ihigh_ua = 1e6*$ihigh
let dlow_ua = 1e6*$dlow
let dhigh_ua = 1e6*$dhigh
echo "out low $vlow V, y3 $y3low V: vdd $&ilow_ua uA, dvdd $&dlow_ua uA"
echo "out high $vhigh V, y3 $y3high V: vdd $&ihigh_ua uA, dvdd $&dhigh_ua uA"
echo "supply_delta_ua = $&idelta"

* Trip point
dc voff -0.02 0.02 0.0001
meas dc trip when v(out)=0.9
let tripmv=trip*1000
echo "trip_offset_mv = $&tripmv"
let vin0=v(thr)[0]
set trs="$&vin0"
alter voff dc=$&trip

* Ramps through the trip point, slopes of 0.5 to 3 MIP and beyond
foreach s 5e6 10e6 20e6 33e6 50e6
  alterparam sl=$s
  alterparam mode=0
  reset
  tran 5p 40n
  meas tran tin when v(rsig)=$trs rise=1
  meas tran tout when v(out)=0.9 rise=1
  let d=(tout-tin)*1e9
  echo "ramp_V_per_s=$s delay_ns=$&d"
end

* Steps from 50 mV below the trip to the overdrive
foreach o 0.002 0.005 0.01 0.02 0.05
  alterparam od=$o
  alterparam mode=1
  alterparam vstart=-0.05
  reset
  tran 5p 20n
  meas tran tout when v(out)=0.9 rise=1
  let d=(tout-5e-9)*1e9
  echo "step_overdrive_V=$o delay_ns=$&d"
  if $o = 0.01
    set delay_10mv = "$&d"
  end
end
echo "delay_10mv_ns = $delay_10mv"

* Arming 50 mV below the trip must leave out low
alterparam mode=1
alterparam vstart=-0.05
alterparam od=-0.05
alterparam en0=0
alterparam tarm=10n
reset
tran 5p 30n
meas tran arm_peak max v(out) from=9n to=30n
echo "arm_peak_v = $&arm_peak"

* Arming 50 mV above the trip raises out after the arming delay
alterparam vstart=0.05
alterparam od=0.05
reset
tran 5p 30n
meas tran hold_peak max v(out) from=1n to=10n
meas tran tarmed when v(out)=0.9 rise=1
let arm_delay=(tarmed-10.1e-9)*1e9
echo "hold_peak_v = $&hold_peak"
echo "arm_delay_ns = $&arm_delay"
.endc
.end
