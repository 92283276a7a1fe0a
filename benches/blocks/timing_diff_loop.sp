timing diff loop: loop gain and phase margin of the differentiator
* ============================================================================
* timing_diff_loop.sp
* Differentiator loop gain from the reference input
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/differentiator.spice
.include ../../spice/follower.spice
.temp 27

.param vsup=1.8
Vdd   vdd  0 {vsup}
Vref  vref 0 {vsup*5/9} ac 1
Ibd   ibd  0 10u
Ibf   ibf  0 10u
Vsh   shp  0 {vsup*5/9}
Rsh   shp  in 100
Xd    in   dout dout vref ibd vdd 0 differentiator
Xf    dout fout ibf vdd 0 follower

* With the drive on the reference input, the amplifier sees vref - sum,
* so the loop gain is v(sum) / (v(vref) - v(sum)).
.control
set num_threads=1
op
let idd=-i(vdd)*1e6
echo "supply_uA=$&idd"
ac dec 40 1e5 1e10
let t = v(xd.sum)/(v(vref)-v(xd.sum))
let tm = db(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=0
meas ac ph find tp when tm=0
let pm=ph+180
echo "unity_Hz=$&fu phase_margin_deg=$&pm"
.endc
.end
