timing chain: differentiator, follower pairs, comparators and hit gate
* ============================================================================
* timing_chain.sp
* Zero-cross timing from a CR-RC stand-in pulse
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/differentiator.spice
.include ../../spice/follower.spice
.include ../../spice/comparator.spice
.include ../../spice/hitgate.spice
.temp 27

* ----------------------------------------------------------------------------
* Supplies, bias and references
* ----------------------------------------------------------------------------
.param vsup=1.8 q=1 t0=10n tau=18n t2=1 thamp=0 thzc=0 done=0
Vdd_d   vdd_d   0 {vsup}
Vdd_f   vdd_f   0 {vsup}
Vdd_cz  vdd_cz  0 {vsup}
Vdd_ca  vdd_ca  0 {vsup}
Vdd_h   vdd_h   0 {vsup}
Rdvdd   vdd_h   dvdd 0.5
Rdvss   0       dvss 0.5
Vref    vref    0 {vsup*5/9}
Ibd     ibd     0 10u
Ibf1    ibf1    0 10u
Ibf2    ibf2    0 10u
Ibf3    ibf3    0 10u
Ibf4    ibf4    0 10u
Ibcz    ibcz    0 10u
Ibca    ibca    0 10u

* Calibrated thresholds: thamp and thzc are offsets from the trip points
* found in the control block.
Vthamp  thamp_n 0 {vsup*5/9 + thamp}
Vthzc   thzc_n  0 {vsup*5/9 + thzc}

* ----------------------------------------------------------------------------
* Shaper stand-in, one pulse at t0 and an optional second one t2 later
* ----------------------------------------------------------------------------
Bsh shp 0 V = {vsup*5/9} + (time > t0 ? q*0.08*((time-t0)/tau)*exp(1-(time-t0)/tau) : 0)
+ + (time > t0+t2 ? q*0.08*((time-t0-t2)/tau)*exp(1-(time-t0-t2)/tau) : 0)
Rsh shp sh 100
Vcal cal 0 {vsup*done}
Rcal cal cal_done 1k

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
Xd    sh   dout dout vref ibd vdd_d 0 differentiator
Xfz1  dout fzp  ibf1 vdd_f 0 follower
Xfz2  thzc_n fzn ibf2 vdd_f 0 follower
Xcz   fzp  fzn  zc   arm  ibcz vdd_cz 0 dvdd dvss comparator
Xfa1  sh   fap  ibf3 vdd_f 0 follower
Xfa2  thamp_n fan ibf4 vdd_f 0 follower
Xca   fap  fan  amp  dvdd ibca vdd_ca 0 dvdd dvss comparator
Xh    amp  zc   cal_done hit_n arm 0 dvdd dvss hitgate
Cl    hit_n dvss 20f
Carm  arm   dvss 10f

* Without an XSPICE device ngspice keeps trtol at 7, which puts the hit
* edges up to 0.15 ns off.
.option trtol=1

.control
set num_threads=1
set vs = 1.8

* Trip points of both comparators with their follower pairs, with cal_done
* low so that the zero-cross comparator is armed
op
let base=v(dout)
set bv="$&base"
let idiff=-i(vdd_d)*1e6
let ifol=-i(vdd_f)*1e6/4
let icmp=-i(vdd_cz)*1e6
let ihit=-i(vdd_h)*1e6
echo "op: dout=$&base I_diff_uA=$&idiff I_follower_uA=$&ifol I_comparator_uA=$&icmp I_hitgate_uA=$&ihit"
let vr=v(vref)
let vlo=vr-0.01
let vhi=vr+0.01
set vrs="$&vr"
set vlos="$&vlo"
set vhis="$&vhi"
dc vthzc $vlos $vhis 0.00005
meas dc tripz when v(zc)=0.9
let thz = tripz - $vrs - 0.0005
let tripzo = (tripz - $bv) * 1000
set thzs="$&thz"
set tripzos="$&tripzo"
dc vthamp $vlos $vhis 0.00005
meas dc tripa when v(amp)=0.9
let tha = tripa - $vrs + 0.024
let tripao = (tripa - $vrs) * 1000
set thas="$&tha"
echo "trip: zc pair trips $tripzos mV from the dout baseline, amp pair $&tripao mV from vref"

* Charge scan, calibrated
alterparam done=1
foreach qq 0.5 0.75 1 1.5 2 3 4
  alterparam q=$qq
  alterparam t2=1
  alterparam thzc=$thzs
  alterparam thamp=$thas
  reset
  tran 50p 120n
  meas tran tc when v(dout)=$bv rise=1 from=20n
  let tcr=(tc-10e-9)*1e9
  set tcs="$&tc"
  let ta=tc-0.25e-9
  let tb=tc+0.25e-9
  set tav="$&ta"
  set tbv="$&tb"
  meas tran va find v(dout) at=$tav
  meas tran vb find v(dout) at=$tbv
  let slope=(vb-va)/0.5*1000
  meas tran vmin min v(dout)
  meas tran th when v(hit_n)=0.9 fall=1
  meas tran th2 when v(hit_n)=0.9 fall=2
  meas tran tzr when v(zc)=0.9 rise=1 from=20n
  meas tran tar when v(amp)=0.9 rise=1
  meas tran taf when v(amp)=0.9 fall=1
  meas tran tzf when v(zc)=0.9 fall=1
  meas tran tarm when v(arm)=0.9 rise=1
  let thr=(th-10e-9)*1e9
  let tzc=(tzr-10e-9)*1e9
  let width=(taf-tar)*1e9
  let armed=(tc-tarm)*1e9
  let after=(taf-tzr)*1e9
  echo "q=$qq crossing_ns=$&tcr slope_mV_ns=$&slope dout_min=$&vmin zc_rise_ns=$&tzc hit_fall_ns=$&thr amp_width_ns=$&width armed_before_crossing_ns=$&armed amp_after_zc_ns=$&after second_hit_fall=$&th2"
end

* Pulse pair 45 ns apart at 1 MIP
alterparam q=1
alterparam t2=45n
reset
tran 50p 200n
meas tran p1 when v(hit_n)=0.9 fall=1
meas tran p2 when v(hit_n)=0.9 fall=2
meas tran p3 when v(hit_n)=0.9 fall=3
echo "pair: falls at $&p1 $&p2 third=$&p3"
.endc
.end
