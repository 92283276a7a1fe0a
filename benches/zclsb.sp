agate-zerocross walk per zero-cross LSB: readout with searched codes
*==============================================================================
* zclsb.sp
* Walk at the calibrated zero-cross code and one LSB each side
*==============================================================================

.include spice/channel.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* Both codes come from a search of op runs with the sequencer's keep rules
* and cal_done low. The amplitude code then gets the offset of 24 and the
* zero-cross code loses one LSB. Walk is the 0.5 MIP hit time less the 3 MIP
* one, at that zero-cross code and one LSB each side, with cal_done high.
* The code bits and cal_done are sources that the search alters, so the
* circuit is read only once.
.param edge = 1n
.param t1   = 400n
.param t2   = 900n

vvdd      vdd_src      0            {vdd}
rvdd      vdd_src      vdd          0.5
vvdd_csa  vdd_csa_src  0            {vdd_csa}
rvdd_csa  vdd_csa_src  vdd_csa      0.5
vvss      vss_src      0            0
rvss      vss_src      vss          0.5
vdvdd     dvdd_src     vdd_src      0
rdvdd     dvdd_src     dvdd         0.5
rdvss     vss_src      dvss         0.5
iref      vdd_src      ibias        10u
rref      vdd_src      ibias        10meg

*------------------------------------------------------------------------------
* test charge and strip
*------------------------------------------------------------------------------
* A 0.1 V probe step at 20 ns measures the test capacitor, as in the channel
* bench, and scales the 0.5 and 3 MIP steps to 3.84 fC a MIP.
vprobe    probe_src    0            pwl(0 0 20n 0 {20n+edge} 0.1)
vpattern  pattern      0            pwl(0 0 {t1} 0 {t1+edge} 0.5 {t2} 0.5 {t2+edge} 3.5)
rpattern  pattern      0            1meg
btrain    test_bus     probe_src    v = v(pattern)*3.84e-16/max(1e-12*v(pmeter), 1e-15)
bpmeter   pmeter       0            i = i(vtest)*(time < 90n ? 1 : 0)
cpmeter   pmeter       0            1p
rpmeter   pmeter       0            1e15
vtest     test_src     test_bus     0
rtest     test_src     test_in      50
cstrip    in           vss          30p
chit      hit_n        dvss         20f

*------------------------------------------------------------------------------
* codes and cal_done, through 1 kohm as the logic bridges drive them
*------------------------------------------------------------------------------
vdone     done_src     0            0
rdone     done_src     cal_done     1k
va7 a7s 0 0
va6 a6s 0 0
va5 a5s 0 0
va4 a4s 0 0
va3 a3s 0 0
va2 a2s 0 0
va1 a1s 0 0
va0 a0s 0 0
vz7 z7s 0 0
vz6 z6s 0 0
vz5 z5s 0 0
vz4 z4s 0 0
vz3 z3s 0 0
vz2 z2s 0 0
vz1 z1s 0 0
vz0 z0s 0 0
ra7 a7s a7 1k
ra6 a6s a6 1k
ra5 a5s a5 1k
ra4 a4s a4 1k
ra3 a3s a3 1k
ra2 a2s a2 1k
ra1 a1s a1 1k
ra0 a0s a0 1k
rz7 z7s z7 1k
rz6 z6s z6 1k
rz5 z5s z5 1k
rz4 z4s z4 1k
rz3 z3s z3 1k
rz2 z2s z2 1k
rz1 z1s z1 1k
rz0 z0s z0 1k

*------------------------------------------------------------------------------
* readout
*------------------------------------------------------------------------------
xdut in test_in ibias a7 a6 a5 a4 a3 a2 a1 a0 z7 z6 z5 z4 z3 z2 z1 z0
+    cal_done amp zc hit_n vdd vdd_csa vss dvdd dvss readout

.option klu

* Without an XSPICE device ngspice keeps trtol at 7, and the hit edges then
* land up to 0.15 ns off. With trtol 1 they agree with a 20 ps step within
* 5 ps, as in the channel bench.
.option trtol=1

.control
set num_threads=1

op
let supply = v(vdd_src)
let half = 0.5*supply
set supply = "$&supply"
set half_v = "$&half"

*------------------------------------------------------------------------------
* search
*------------------------------------------------------------------------------
* Most significant bit first, both DACs together. The amplitude bit stays
* while amp reads the baseline above the threshold, the zero-cross bit while
* zc rests high.
set zc_code = 0
set amp_code = 0
foreach weight 128 64 32 16 8 4 2 1
  let trial = $zc_code + $weight
  set zc_trial = "$&trial"
  let trial = $amp_code + $weight
  set amp_trial = "$&trial"
  set index = 0
  foreach bit 1 2 4 8 16 32 64 128
    let level = $supply*(floor($zc_trial/$bit) - 2*floor($zc_trial/(2*$bit)))
    alter vz$index dc = $&level
    let level = $supply*(floor($amp_trial/$bit) - 2*floor($amp_trial/(2*$bit)))
    alter va$index dc = $&level
    let next = $index + 1
    set index = "$&next"
  end
  op
  if v(zc) gt $half_v
    set zc_code = "$zc_trial"
  end
  if v(amp) gt $half_v
    set amp_code = "$amp_trial"
  end
end
let found = $zc_code - 1
set zc_cal = "$&found"
let found = $amp_code + 24
set amp_cal = "$&found"
echo "trip codes: zero-cross $zc_code, amplitude $amp_code"
echo "calibrated codes: zero-cross $zc_cal, amplitude $amp_cal"
if $zc_code = 0
  echo "error: zero-cross search ended at code 0"
  quit 1
end
if $zc_code = 255
  echo "error: zero-cross search ended at code 255"
  quit 1
end

set index = 0
foreach bit 1 2 4 8 16 32 64 128
  let level = $supply*(floor($amp_cal/$bit) - 2*floor($amp_cal/(2*$bit)))
  alter va$index dc = $&level
  let next = $index + 1
  set index = "$&next"
end
alter vdone dc = $supply

*------------------------------------------------------------------------------
* walk at the calibrated code and one LSB each side
*------------------------------------------------------------------------------
* The steps come at t1 = 400 ns and t2 = 900 ns.
let below = $zc_cal - 1
let above = $zc_cal + 1
set run = 0
foreach code $zc_cal $&below $&above
  let next = $run + 1
  set run = "$&next"
  set index = 0
  foreach bit 1 2 4 8 16 32 64 128
    let level = $supply*(floor($code/$bit) - 2*floor($code/(2*$bit)))
    alter vz$index dc = $&level
    let next = $index + 1
    set index = "$&next"
  end
  tran 0.05n 1.3u 0 1n
  meas tran t_small when v(hit_n)=$half_v fall=1 td=400n
  meas tran t_large when v(hit_n)=$half_v fall=1 td=900n
  let walk = 1e9*((t_small - 400n) - (t_large - 900n))
  echo "code $code: walk $&walk ns"
  set walk$run = "$&walk"
end

let lsb_low = abs($walk2 - $walk1)
let lsb_high = abs($walk3 - $walk1)
let lsb_walk_ns = lsb_low
if lsb_high gt lsb_low
  let lsb_walk_ns = lsb_high
end
let cal_walk_ns = $walk1
echo "cal_walk_ns = $&cal_walk_ns"
echo "lsb_walk_ns = $&lsb_walk_ns"
.endc
.end
