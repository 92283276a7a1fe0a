agate-zerocross supply step record: each supply pin stepped both ways after calibration
*==============================================================================
* supply_step.sp
* Shaper response and hits for small supply steps
*==============================================================================

.include spice/channel.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* Both codes come from op runs with the sequencer's keep rules, as in the
* zclsb bench. A 1 MIP charge at t1 gives the shaper gain of the run. Each
* case then steps one supply pin up at its start and back down 500 ns later,
* with 1 ns edges. The cases follow each other every microsecond, in the
* order vdd, dvdd, vss, dvss, vdd_csa by 20 uV, vdd_csa by 100 uV and vss
* by 20 uV. The strip returns to vss while the input pfet's source is on
* vdd_csa, so a vss step charges the strip as a vdd_csa step of the other
* sign does, and vss is stepped by 20 uV as well.
.param edge   = 1n
.param t1     = 400n
.param first  = 1.5u
.param case   = 1u
.param hold   = 500n
.param dv     = 100u
.param dv_csa = 20u
.param t_stop = {first + 7*case}

.param up1 = {first}          down1 = {first + hold}
.param up2 = {first + case}   down2 = {first + case + hold}
.param up3 = {first + 2*case} down3 = {first + 2*case + hold}
.param up4 = {first + 3*case} down4 = {first + 3*case + hold}
.param up5 = {first + 4*case} down5 = {first + 4*case + hold}
.param up6 = {first + 5*case} down6 = {first + 5*case + hold}
.param up7 = {first + 6*case} down7 = {first + 6*case + hold}

.csparam first_case = {first}
.csparam case_time  = {case}
.csparam hold_time  = {hold}
.csparam stop_time  = {t_stop}

*------------------------------------------------------------------------------
* supplies and references
*------------------------------------------------------------------------------
* Every pin has its own source, so each can be stepped alone.
vvdd      vdd_src      0            pwl(0 {vdd} {up1} {vdd} {up1+edge} {vdd+dv}
+                                       {down1} {vdd+dv} {down1+edge} {vdd})
rvdd      vdd_src      vdd          0.5
vdvdd     dvdd_src     0            pwl(0 {vdd} {up2} {vdd} {up2+edge} {vdd+dv}
+                                       {down2} {vdd+dv} {down2+edge} {vdd})
rdvdd     dvdd_src     dvdd         0.5
vvss      vss_src      0            pwl(0 0 {up3} 0 {up3+edge} {dv} {down3} {dv} {down3+edge} 0
+                                       {up7} 0 {up7+edge} {dv_csa} {down7} {dv_csa} {down7+edge} 0)
rvss      vss_src      vss          0.5
vdvss     dvss_src     0            pwl(0 0 {up4} 0 {up4+edge} {dv} {down4} {dv} {down4+edge} 0)
rdvss     dvss_src     dvss         0.5
vvdd_csa  vdd_csa_src  0            pwl(0 {vdd_csa} {up5} {vdd_csa} {up5+edge} {vdd_csa+dv_csa}
+                                       {down5} {vdd_csa+dv_csa} {down5+edge} {vdd_csa}
+                                       {up6} {vdd_csa} {up6+edge} {vdd_csa+dv}
+                                       {down6} {vdd_csa+dv} {down6+edge} {vdd_csa})
rvdd_csa  vdd_csa_src  vdd_csa      0.5
iref      vdd_src      ibias        10u
rref      vdd_src      ibias        10meg

*------------------------------------------------------------------------------
* test charge and strip
*------------------------------------------------------------------------------
* A 0.1 V probe step at 20 ns measures the test capacitor, as in the channel
* bench, and scales the 1 MIP step.
vprobe    probe_src    0            pwl(0 0 20n 0 {20n+edge} 0.1)
vpattern  pattern      0            pwl(0 0 {t1} 0 {t1+edge} 1)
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
.option trtol=1

.control
set num_threads=1

op
strcmp op_failed $curplot const
if $op_failed = 0
  echo "error: operating point did not converge"
  quit 1
end
let supply = v(vdd_src)
let half = 0.5*supply
set supply = "$&supply"
set half_v = "$&half"

*------------------------------------------------------------------------------
* search
*------------------------------------------------------------------------------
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
if $amp_code = 0
  echo "error: amplitude search ended at code 0"
  quit 1
end

set index = 0
foreach bit 1 2 4 8 16 32 64 128
  let level = $supply*(floor($amp_cal/$bit) - 2*floor($amp_cal/(2*$bit)))
  alter va$index dc = $&level
  let level = $supply*(floor($zc_cal/$bit) - 2*floor($zc_cal/(2*$bit)))
  alter vz$index dc = $&level
  let next = $index + 1
  set index = "$&next"
end
alter vdone dc = $supply

*------------------------------------------------------------------------------
* steps
*------------------------------------------------------------------------------
save v(hit_n) v(xdut.shaper) v(pmeter) v(vdd_src)
tran 0.05n $&stop_time 0 2n

meas tran qprobe find v(pmeter) at=100n
if qprobe le 0
  echo "error: no probe charge"
  quit 1
end

* shaper gain from the 1 MIP charge
meas tran mip_base avg v(xdut.shaper) from=300n to=400n
meas tran mip_peak max v(xdut.shaper) from=400n to=700n
let mip_mv = 1000*(mip_peak - mip_base)
echo "mip_mv = $&mip_mv"
if mip_mv le 10
  echo "error: no 1 MIP response at the shaper"
  quit 1
end

* Each edge is read from its own time to 450 ns on, against the shaper's mean
* over the 100 ns before it. Hits are counted over the same span. Positive
* is the signal polarity.
let last = length(time) - 1
let before = last - 1
let after = time[1,$&last]
let hit_low = v(hit_n) lt v(vdd_src)[0]/2
let hit_edges = (hit_low[1,$&last] - hit_low[0,$&before]) gt 0
set index = 0
foreach name vdd dvdd vss dvss vdd_csa20 vdd_csa100 vss20
  foreach direction up down
    strcmp is_up $direction up
    let start = first_case + $index*case_time
    if $is_up ne 0
      let start = start + hold_time
    end
    let stop = start + 450n
    let ahead = start - 100n
    meas tran base avg v(xdut.shaper) from=$&ahead to=$&start
    meas tran high max v(xdut.shaper) from=$&start to=$&stop
    meas tran low min v(xdut.shaper) from=$&start to=$&stop
    let rise = high - base
    let fall = base - low
    let peak = rise
    set sign = "+"
    if fall gt rise
      let peak = fall
      set sign = "-"
    end
    let peak_mv = 1000*peak
    let peak_mip = peak_mv/mip_mv
    let inside = (after ge start) * (after lt stop)
    let hits = floor(mean(hit_edges*inside)*length(inside) + 0.5)
    set mv_name   = step_{$name}_{$direction}_mv
    set mip_name  = step_{$name}_{$direction}_mip
    set hits_name = step_{$name}_{$direction}_hits
    echo "$name $direction: shaper peak $sign$&peak_mv mV"
    echo "$mv_name = $&peak_mv"
    echo "$mip_name = $&peak_mip"
    echo "$hits_name = $&hits"
  end
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
