agate-zerocross comparator block: delay at 10 mV overdrive, supply current in both states
*==============================================================================
* comparator_block.sp
* Comparator alone, behind its follower pair
*==============================================================================

.include spice/follower.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* The inputs come through the channel's nfet followers, each driven through
* 100 ohm, with the threshold at the zero-cross reference. The followers have
* their own supply, so the vdd figures are the comparator's alone. The step
* starts 50 mV below the trip at 5 ns and ends 10 mV above it with a 0.1 ns
* edge. vtrim holds the trip point that the DC sweep finds.
.param vthr = {vdd*5/9}

vvdd      vdd_src   0         {vdd}
rvdd      vdd_src   vdd       0.5
vdvdd     dvdd_src  0         {vdd}
rdvdd     dvdd_src  dvdd      0.5
vvdd_fol  fol_src   0         {vdd}
rvdd_fol  fol_src   vdd_fol   0.5
rvss      vss       0         0.5
rdvss     dvss      0         0.5

ibias     ib        0         10u
rbias     ib        0         10meg
ifolp     ib_folp   0         10u
rfolp     ib_folp   0         10meg
ifoln     ib_foln   0         10u
rfoln     ib_foln   0         10meg

* en high, from the sequencer's output through 1 kohm
ven       en_src    0         {vdd}
ren       en_src    en        1k

vref      ref_src   0         {vthr}
rref      ref_src   thr       100
vstep     step      ref_src   pwl(0 -0.05 5n -0.05 5.1n 0.01)
vtrim     trim      step      dc 0
rsig      trim      sig       100

*------------------------------------------------------------------------------
* device under test and load
*------------------------------------------------------------------------------
* The load stands for the hit gate's zc input, its gates and wire.
xfolp     sig   inp   ib_folp  vdd_fol  vss  follower
xfoln     thr   inn   ib_foln  vdd_fol  vss  follower
xc        inp   inn   out  en  ib  vdd  vss  dvdd  dvss  comparator
cload     out   dvss  10f

.control
set num_threads=1

* supply current in both output states
* Every analysis opens a new plot, so figures are carried in variables.
alter vtrim dc=0
op
let half = v(dvdd_src)/2
let high_limit = v(dvdd_src) - 0.1
let ivdd_low_ua = -1e6*i(vvdd)
set half = "$&half"
set high_limit = "$&high_limit"
set ivdd_low_ua = "$&ivdd_low_ua"
if v(out) > 0.1 | ivdd_low_ua < 50
  echo "error: the output did not settle low"
  quit 1
end
alter vtrim dc=0.1
op
let ivdd_high_ua = -1e6*i(vvdd)
if v(out) < $high_limit | ivdd_high_ua < 50
  echo "error: the output did not settle high"
  quit 1
end
echo "ivdd_low_ua = $ivdd_low_ua"
echo "ivdd_high_ua = $&ivdd_high_ua"

* trip point, with the step source at its starting level
dc vtrim 0 0.1 0.0002
meas dc trim_at_trip when v(out)=$half rise=1
if trim_at_trip <= 0 | trim_at_trip >= 0.1
  echo "error: no trip point found"
  quit 1
end
let trip_mv = 1000*(trim_at_trip - 0.05)
let trim_set = trim_at_trip - 0.05
set trim_set = "$&trim_set"
echo "trip_mv = $&trip_mv"

* step from 50 mV below the trip to 10 mV above
alter vtrim dc=$trim_set
tran 2p 15n
let vin = v(trim) - v(ref_src)
meas tran tin when vin=$trim_set rise=1
meas tran tout when v(out)=$half rise=1
if tin <= 5n | tout <= tin
  echo "error: the output did not switch after the step"
  quit 1
end
let delay_10mv_ns = 1e9*(tout - tin)
echo "delay_10mv_ns = $&delay_10mv_ns"
.endc
.end
