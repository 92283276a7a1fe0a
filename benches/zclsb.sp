agate-zerocross walk per zero-cross LSB: differentiator to hit gate
*==============================================================================
* zclsb.sp
* Walk at the calibrated zero-cross code and one LSB each side
*==============================================================================

.include benches/fixtures/frontend.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* The zero-cross DAC code comes from a search of op runs with the same keep
* rule as the sequencer, less one LSB. Walk is the 0.5 MIP hit time less the
* 3 MIP one, at that code and one LSB each side.
.param vmip  = 38.4m
.param charge = 0.5
.param rise  = 0.4n
.param b7 = 1  b6 = 0  b5 = 0  b4 = 0  b3 = 0  b2 = 0  b1 = 0  b0 = 0

vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
vvdd_csa  vdd_csa_src  0          {vdd_csa}
rvdd_csa  vdd_csa_src  vdd_csa    0.5
iref      vdd          ibias      10u
rref      vdd          ibias      10meg
cstrip    in           0          30p
btest     test_src     0          v = charge*vmip*0.5*(1 + tanh((time - 100n)/rise))
rtest     test_src     test_in    50
rdone     vdd          cal_done   1k

* code bits through 1 kohm, as the logic bridge drives them
vb7 d7s 0 {b7*vdd}
vb6 d6s 0 {b6*vdd}
vb5 d5s 0 {b5*vdd}
vb4 d4s 0 {b4*vdd}
vb3 d3s 0 {b3*vdd}
vb2 d2s 0 {b2*vdd}
vb1 d1s 0 {b1*vdd}
vb0 d0s 0 {b0*vdd}
rb7 d7s d7 1k
rb6 d6s d6 1k
rb5 d5s d5 1k
rb4 d4s d4 1k
rb3 d3s d3 1k
rb2 d2s d2 1k
rb1 d1s d1 1k
rb0 d0s d0 1k

xfe in test_in csa_out csa_out shaper shaper diff diff amp zc
+   vcm_sh vref_sh vref_zc zc_dac zc_top zc_bot ibias vdd vdd_csa 0 frontend
xdac_zc d7 d6 d5 d4 d3 d2 d1 d0 zc_dac zc_top zc_bot vdd 0 dac
xhit amp zc cal_done hit_n vdd 0 hitgate
chit      hit_n        0          20f

.control
set num_threads=1

* search, most significant bit first, keeping a bit while zc rests high
set code = 0
foreach weight 128 64 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  let bit7 = floor($trial/128) - 2*floor($trial/256)
  alterparam b7 = $&bit7
  let bit6 = floor($trial/64) - 2*floor($trial/128)
  alterparam b6 = $&bit6
  let bit5 = floor($trial/32) - 2*floor($trial/64)
  alterparam b5 = $&bit5
  let bit4 = floor($trial/16) - 2*floor($trial/32)
  alterparam b4 = $&bit4
  let bit3 = floor($trial/8) - 2*floor($trial/16)
  alterparam b3 = $&bit3
  let bit2 = floor($trial/4) - 2*floor($trial/8)
  alterparam b2 = $&bit2
  let bit1 = floor($trial/2) - 2*floor($trial/4)
  alterparam b1 = $&bit1
  let bit0 = floor($trial/1) - 2*floor($trial/2)
  alterparam b0 = $&bit0
  reset
  op
  let half = 0.5*v(vdd_src)
  if v(zc) gt half
    set code = "$trial"
  end
end
let calibrated = $code - 1
set calibrated = "$&calibrated"
echo "zero-cross trip code $code, calibrated code $calibrated"

* calibrated code
let target = $calibrated
set target = "$&target"
let bit7 = floor($target/128) - 2*floor($target/256)
alterparam b7 = $&bit7
let bit6 = floor($target/64) - 2*floor($target/128)
alterparam b6 = $&bit6
let bit5 = floor($target/32) - 2*floor($target/64)
alterparam b5 = $&bit5
let bit4 = floor($target/16) - 2*floor($target/32)
alterparam b4 = $&bit4
let bit3 = floor($target/8) - 2*floor($target/16)
alterparam b3 = $&bit3
let bit2 = floor($target/4) - 2*floor($target/8)
alterparam b2 = $&bit2
let bit1 = floor($target/2) - 2*floor($target/4)
alterparam b1 = $&bit1
let bit0 = floor($target/1) - 2*floor($target/2)
alterparam b0 = $&bit0
alterparam charge = 0.5
reset
tran 0.05n 200n 0 0.2n
meas tran t_small when v(hit_n)=0.9 fall=1 td=110n
set t_small = "$&t_small"
alterparam charge = 3
reset
tran 0.05n 200n 0 0.2n
meas tran t_large when v(hit_n)=0.9 fall=1 td=110n
let walk = 1e9*($t_small - t_large)
echo "code $target: walk $&walk ns"
set walk_cal = "$&walk"

* one LSB below
let target = $calibrated - 1
set target = "$&target"
let bit7 = floor($target/128) - 2*floor($target/256)
alterparam b7 = $&bit7
let bit6 = floor($target/64) - 2*floor($target/128)
alterparam b6 = $&bit6
let bit5 = floor($target/32) - 2*floor($target/64)
alterparam b5 = $&bit5
let bit4 = floor($target/16) - 2*floor($target/32)
alterparam b4 = $&bit4
let bit3 = floor($target/8) - 2*floor($target/16)
alterparam b3 = $&bit3
let bit2 = floor($target/4) - 2*floor($target/8)
alterparam b2 = $&bit2
let bit1 = floor($target/2) - 2*floor($target/4)
alterparam b1 = $&bit1
let bit0 = floor($target/1) - 2*floor($target/2)
alterparam b0 = $&bit0
alterparam charge = 0.5
reset
tran 0.05n 200n 0 0.2n
meas tran t_small when v(hit_n)=0.9 fall=1 td=110n
set t_small = "$&t_small"
alterparam charge = 3
reset
tran 0.05n 200n 0 0.2n
meas tran t_large when v(hit_n)=0.9 fall=1 td=110n
let walk = 1e9*($t_small - t_large)
echo "code $target: walk $&walk ns"
set walk_low = "$&walk"

* one LSB above
let target = $calibrated + 1
set target = "$&target"
let bit7 = floor($target/128) - 2*floor($target/256)
alterparam b7 = $&bit7
let bit6 = floor($target/64) - 2*floor($target/128)
alterparam b6 = $&bit6
let bit5 = floor($target/32) - 2*floor($target/64)
alterparam b5 = $&bit5
let bit4 = floor($target/16) - 2*floor($target/32)
alterparam b4 = $&bit4
let bit3 = floor($target/8) - 2*floor($target/16)
alterparam b3 = $&bit3
let bit2 = floor($target/4) - 2*floor($target/8)
alterparam b2 = $&bit2
let bit1 = floor($target/2) - 2*floor($target/4)
alterparam b1 = $&bit1
let bit0 = floor($target/1) - 2*floor($target/2)
alterparam b0 = $&bit0
alterparam charge = 0.5
reset
tran 0.05n 200n 0 0.2n
meas tran t_small when v(hit_n)=0.9 fall=1 td=110n
set t_small = "$&t_small"
alterparam charge = 3
reset
tran 0.05n 200n 0 0.2n
meas tran t_large when v(hit_n)=0.9 fall=1 td=110n
let walk = 1e9*($t_small - t_large)
echo "code $target: walk $&walk ns"
set walk_high = "$&walk"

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
