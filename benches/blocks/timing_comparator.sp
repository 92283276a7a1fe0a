timing comparator: delay against slope and overdrive, with follower pair
* ============================================================================
* timing_comparator.sp
* Comparator delay against input slope and step overdrive
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/comparator.spice
.include ../../spice/follower.spice
.temp 27

.param vsup=1.8 sl=5e6 vstart=-0.1 od=0 mode=0
Vdd   vdd  0 {vsup}
Vthr  thr  0 {vsup*5/9}
I1    ib1  0 10u
I2    ib2  0 10u
I3    ibc  0 10u

* Ramp (mode 0) from vstart at slope sl, or step (mode 1) from vstart to od
Bsig  rsig 0 V = {vsup*5/9} + (time > 0 ? (mode < 0.5 ? max(vstart, min(0.2, vstart + sl*(time-5n))) : (time > 5n ? od : vstart)) : 0)
Voff  sig  rsig 0
X1    sig  fp   ib1 vdd 0 follower
X2    thr  fn   ib2 vdd 0 follower
Xc    fp   fn   out ibc vdd 0 comparator
Cl    out  0    5f

.control
set num_threads=1
op
let idd=-i(vdd)*1e6
echo "supply_uA (comparator, two followers)=$&idd"
dc voff -0.02 0.02 0.0001
meas dc trip when v(out)=0.9
let tripmv=trip*1000
echo "trip_offset_mV=$&tripmv"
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
end
.endc
.end
