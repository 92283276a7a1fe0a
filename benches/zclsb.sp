agate-zerocross walk per zero-cross LSB: front end, DACs and hit gate
*==============================================================================
* zclsb.sp
* Walk at the calibrated zero-cross code and one LSB each side
*==============================================================================

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* Both codes come from a search of op runs with the sequencer's keep rules
* and cal_done low. The amplitude code then gets the offset of 24 and the
* zero-cross code loses one LSB. Walk is the 0.5 MIP hit time less the 3 MIP
* one, at that zero-cross code and one LSB each side, with cal_done high.
.param vmip   = 38.4m
.param charge = 0.5
.param rise   = 0.4n
.param done   = 0
.param z128 = 1  z64 = 0  z32 = 0  z16 = 0  z8 = 0  z4 = 0  z2 = 0  z1 = 0
.param a128 = 1  a64 = 0  a32 = 0  a16 = 0  a8 = 0  a4 = 0  a2 = 0  a1 = 0

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
vvdd      vdd_src      0            {vdd}
rvdd      vdd_src      vdd          0.5
rdvdd     vdd_src      dvdd         0.5
vvdd_csa  vdd_csa_src  0            {vdd_csa}
rvdd_csa  vdd_csa_src  vdd_csa      0.5
vvss      vss_src      0            0
rvss      vss_src      vss          0.5
rdvss     vss_src      dvss         0.5
iref      vdd_src      ibias        10u
rref      vdd_src      ibias        10meg

*------------------------------------------------------------------------------
* test charge, strip and logic inputs
*------------------------------------------------------------------------------
btest     test_src     0            v = charge*vmip*0.5*(1 + tanh((time - 100n)/rise))
rtest     test_src     test_in      50
cstrip    in           vss          30p
vdone     done_src     0            {done*vdd}
rdone     done_src     cal_done     1k

* code bits through 1 kohm, as the logic bridges drive them
vz7 z7s 0 {z128*vdd}
vz6 z6s 0 {z64*vdd}
vz5 z5s 0 {z32*vdd}
vz4 z4s 0 {z16*vdd}
vz3 z3s 0 {z8*vdd}
vz2 z2s 0 {z4*vdd}
vz1 z1s 0 {z2*vdd}
vz0 z0s 0 {z1*vdd}
rz7 z7s zc7 1k
rz6 z6s zc6 1k
rz5 z5s zc5 1k
rz4 z4s zc4 1k
rz3 z3s zc3 1k
rz2 z2s zc2 1k
rz1 z1s zc1 1k
rz0 z0s zc0 1k
va7 a7s 0 {a128*vdd}
va6 a6s 0 {a64*vdd}
va5 a5s 0 {a32*vdd}
va4 a4s 0 {a16*vdd}
va3 a3s 0 {a8*vdd}
va2 a2s 0 {a4*vdd}
va1 a1s 0 {a2*vdd}
va0 a0s 0 {a1*vdd}
ra7 a7s amp7 1k
ra6 a6s amp6 1k
ra5 a5s amp5 1k
ra4 a4s amp4 1k
ra3 a3s amp3 1k
ra2 a2s amp2 1k
ra1 a1s amp1 1k
ra0 a0s amp0 1k

*------------------------------------------------------------------------------
* front end, discriminators and hit gate, as in the channel
*------------------------------------------------------------------------------
xbias ibias ib_csa vb_rf ib_sh ib_diff ib_cmp_amp ib_cmp_zc
+     ib_fol1 ib_fol2 ib_fol3 ib_fol4 vcm_sh vref_sh vref_zc
+     amp_top amp_bot zc_top zc_bot vdd vss bias

xcsa    in test_in csa_out csa_out pz vcm_sh vb_rf ib_csa vdd_csa vdd vss csa
xshaper pz shaper shaper vcm_sh vref_sh ib_sh vdd vss shaper
xdiff   shaper diff diff vref_zc ib_diff vdd vss differentiator

xfol_amp_sig shaper  amp_sig ib_fol1 vdd vss follower
xfol_amp_thr amp_dac amp_thr ib_fol2 vdd vss follower
xfol_zc_sig  diff    zc_sig  ib_fol3 vdd vss follower
xfol_zc_thr  zc_dac  zc_thr  ib_fol4 vdd vss follower
xcmp_amp     amp_sig amp_thr amp dvdd ib_cmp_amp vdd vss dvdd dvss comparator
xcmp_zc      zc_sig  zc_thr  zc  arm  ib_cmp_zc  vdd vss dvdd dvss comparator

xdac_amp amp7 amp6 amp5 amp4 amp3 amp2 amp1 amp0 amp_dac amp_top amp_bot vdd vss dvdd dvss dac
xdac_zc  zc7 zc6 zc5 zc4 zc3 zc2 zc1 zc0 zc_dac zc_top zc_bot vdd vss dvdd dvss dac

xhit amp zc cal_done hit_n arm vss dvdd dvss hitgate
chit      hit_n        dvss         20f

* estimated wire loads, as in the channel
cw_csa_out  csa_out  vss  10f
cw_pz       pz       vss  5f
cw_shaper   shaper   vss  15f
cw_diff     diff     vss  10f
cw_amp_dac  amp_dac  vss  10f
cw_zc_dac   zc_dac   vss  10f
cw_amp_sig  amp_sig  vss  5f
cw_amp_thr  amp_thr  vss  5f
cw_zc_sig   zc_sig   vss  5f
cw_zc_thr   zc_thr   vss  5f
cw_amp      amp      vss  10f
cw_zc       zc       vss  10f
cw_arm      arm      vss  10f
cw_vcm_sh   vcm_sh   vss  10f
cw_vb_rf    vb_rf    vss  10f

* Without an XSPICE device ngspice keeps trtol at 7, and the hit edges then
* land up to 0.15 ns off. With trtol 1 they agree with a 20 ps step within
* 5 ps, as in the channel bench.
.option trtol=1

.control
set num_threads=1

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
  foreach bit 1 2 4 8 16 32 64 128
    let level = floor($zc_trial/$bit) - 2*floor($zc_trial/(2*$bit))
    alterparam z$bit = $&level
    let level = floor($amp_trial/$bit) - 2*floor($amp_trial/(2*$bit))
    alterparam a$bit = $&level
  end
  reset
  op
  let half = 0.5*v(vdd_src)
  if v(zc) gt half
    set zc_code = "$zc_trial"
  end
  if v(amp) gt half
    set amp_code = "$amp_trial"
  end
end
let found = $zc_code - 1
set zc_cal = "$&found"
let found = $amp_code + 24
set amp_cal = "$&found"
set half_v = "$&half"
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

foreach bit 1 2 4 8 16 32 64 128
  let level = floor($amp_cal/$bit) - 2*floor($amp_cal/(2*$bit))
  alterparam a$bit = $&level
end
alterparam done = 1

*------------------------------------------------------------------------------
* walk at the calibrated code and one LSB each side
*------------------------------------------------------------------------------
let below = $zc_cal - 1
let above = $zc_cal + 1
set index = 0
foreach code $zc_cal $&below $&above
  let next = $index + 1
  set index = "$&next"
  foreach bit 1 2 4 8 16 32 64 128
    let level = floor($code/$bit) - 2*floor($code/(2*$bit))
    alterparam z$bit = $&level
  end
  alterparam charge = 0.5
  reset
  tran 0.05n 200n 0 0.2n
  meas tran rest_zc max v(zc) from=0 to=95n
  meas tran t_small when v(hit_n)=$half_v fall=1 td=110n
  set t_small = "$&t_small"
  set rest_zc = "$&rest_zc"
  alterparam charge = 3
  reset
  tran 0.05n 200n 0 0.2n
  meas tran t_large when v(hit_n)=$half_v fall=1 td=110n
  let walk = 1e9*($t_small - t_large)
  echo "code $code: walk $&walk ns, zc at rest at most $rest_zc V"
  set walk$index = "$&walk"
end

set walk_cal = "$walk1"
set walk_low = "$walk2"
set walk_high = "$walk3"
let lsb_low = abs($walk_low - $walk_cal)
let lsb_high = abs($walk_high - $walk_cal)
let lsb_walk_ns = lsb_low
if lsb_high gt lsb_low
  let lsb_walk_ns = lsb_high
end
let cal_walk_ns = $walk_cal
echo "cal_walk_ns = $&cal_walk_ns"
echo "lsb_walk_ns = $&lsb_walk_ns"
.endc
.end
