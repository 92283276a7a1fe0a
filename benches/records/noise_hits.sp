agate-zerocross noise hits record: readout with seeded input noise sized from .noise
*==============================================================================
* noise_hits.sp
* Hit edges with seeded input noise, at rest and at 0.5 MIP
*==============================================================================

.include spice/channel.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* Both codes come from op runs with the sequencer's keep rules, as in the
* zclsb bench, so calibration is noiseless. The amplitude code then gets the
* offset of 24 and the zero-cross code loses one LSB.
* The noise is a white Gaussian staircase (trrandom, 2 ns samples) in series
* with the strip's return, where it acts as the input's series noise, the
* larger part of the ENC. Its sigma is set inside the run from .noise of the
* calibrated readout, so that neither the shaper nor the differentiator gets
* less rms than .noise gives. The noise starts at 100 ns, the rest window
* runs from 0.5 to 4.5 us, and 60 charges of 0.5 MIP follow every 500 ns.
.param edge    = 1n
.param ts      = 2n
.param t_noise = 100n
.param t_rest  = 500n
.param rest    = 4u
.param t0      = {t_rest + rest + 100n}
.param slot    = 500n
.param pulses  = 60
.param qpulse  = 0.5
.param t_stop  = {t0 + pulses*slot}
.csparam sample_time = {ts}
.csparam rest_start  = {t_rest}
.csparam rest_stop   = {t_rest + rest}
.csparam first_pulse = {t0}
.csparam slot_time   = {slot}
.csparam pulse_count = {pulses}
.csparam pulse_mip   = {qpulse}
.csparam stop_time   = {t_stop}

*------------------------------------------------------------------------------
* supplies and references
*------------------------------------------------------------------------------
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
* test charge
*------------------------------------------------------------------------------
* A 0.1 V probe step at 20 ns measures the test capacitor, as in the channel
* bench. The pattern is a staircase in MIP, charged on 1 pF by 1 ns current
* pulses, so each step is qpulse with a 1 ns ramp.
vprobe    probe_src    0            pwl(0 0 20n 0 {20n+edge} 0.1)
ipattern  0            pattern      pulse(0 {qpulse*1p/edge} {t0} 10p 10p {edge-10p} {slot} {pulses})
cpattern  pattern      0            1p
rpattern  pattern      0            1e15
btrain    test_bus     probe_src    v = v(pattern)*3.84e-16/max(1e-12*v(pmeter), 1e-15)
bpmeter   pmeter       0            i = i(vtest)*(time < 90n ? 1 : 0)
cpmeter   pmeter       0            1p
rpmeter   pmeter       0            1e15
vtest     test_src     test_bus     0
rtest     test_src     test_in      50
fmeter    qmeter       0            vtest      1
cmeter    qmeter       0            1p
rmeter    qmeter       0            1e15

*------------------------------------------------------------------------------
* strip and its noise
*------------------------------------------------------------------------------
* vinj is the .noise input. bnoise scales the unit staircase by v(sigma),
* which the run sets once .noise has been read.
cstrip    in           strip_rtn    30p
vinj      strip_rtn    noise_rtn    dc 0 ac 1
bnoise    noise_rtn    vss          v = v(unit)*v(sigma)
vunit     unit         0            dc 0 trrandom(2 {ts} {t_noise} 1 0)
runit     unit         0            1meg
vsigma    sigma        0            dc 0
rsigma    sigma        0            1meg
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
* noise targets and injection gain
*------------------------------------------------------------------------------
* KLU breaks .noise, so these two runs take the sparse solver. Each noise
* run leaves its spectra in one plot and its totals in the next.
* The gain from vinj is onoise over inoise, and the staircase has the
* one-sided density 2 sigma^2 ts sinc^2(pi f ts).
option sparse
noise v(xdut.shaper) vinj dec 20 10 10g
let total = onoise_total
set target_sh = "$&total"
setplot previous
let gain_sq = (onoise_spectrum/inoise_spectrum)^2
let x = pi*frequency*sample_time
let dens = 2*sample_time*(sin(x)/x)^2*gain_sq
let last = length(frequency) - 1
let before = last - 1
let seg = 0.5*(dens[0,$&before] + dens[1,$&last])*(frequency[1,$&last] - frequency[0,$&before])
let k = mean(seg)*length(seg)
set k_sh = "$&k"

noise v(xdut.diff) vinj dec 20 10 10g
let total = onoise_total
set target_df = "$&total"
setplot previous
let gain_sq = (onoise_spectrum/inoise_spectrum)^2
let x = pi*frequency*sample_time
let dens = 2*sample_time*(sin(x)/x)^2*gain_sq
let last = length(frequency) - 1
let before = last - 1
let seg = 0.5*(dens[0,$&before] + dens[1,$&last])*(frequency[1,$&last] - frequency[0,$&before])
let k = mean(seg)*length(seg)
set k_df = "$&k"

let sigma_sh = $target_sh/sqrt($k_sh)
let sigma_df = $target_df/sqrt($k_df)
let predicted_df = sigma_sh*sqrt($k_df)
let predicted_sh = sigma_df*sqrt($k_sh)
echo "target rms: shaper $target_sh V, differentiator $target_df V"
echo "sigma for the shaper $&sigma_sh V, for the differentiator $&sigma_df V"
echo "with the shaper sigma the differentiator gets $&predicted_df V"
echo "with the differentiator sigma the shaper gets $&predicted_sh V"

* The larger sigma is taken, so neither node sees less than its .noise rms.
let sigma = sigma_sh
if sigma_df gt sigma_sh
  let sigma = sigma_df
end
alter vsigma dc = $&sigma
option klu
let sigma_uv = 1e6*sigma
let target_sh_mv = 1000*$target_sh
let target_df_mv = 1000*$target_df
echo "sigma_uv = $&sigma_uv"
echo "target_sh_mv = $&target_sh_mv"
echo "target_df_mv = $&target_df_mv"

*------------------------------------------------------------------------------
* noisy transient
*------------------------------------------------------------------------------
save v(hit_n) v(zc) v(amp) v(xdut.shaper) v(xdut.diff) v(pmeter) v(qmeter) v(vdd_src)
tran 0.05n $&stop_time 0 2n

meas tran qprobe find v(pmeter) at=100n
if qprobe le 0
  echo "error: no probe charge"
  quit 1
end
let half = 0.5*v(vdd_src)[0]

* rms at both nodes over the rest window
meas tran sh_avg avg v(xdut.shaper) from=$&rest_start to=$&rest_stop
meas tran df_avg avg v(xdut.diff) from=$&rest_start to=$&rest_stop
let sh_dev = v(xdut.shaper) - sh_avg
let df_dev = v(xdut.diff) - df_avg
meas tran sh_rms rms sh_dev from=$&rest_start to=$&rest_stop
meas tran df_rms rms df_dev from=$&rest_start to=$&rest_stop
let rest_sh_mv = 1000*sh_rms
let rest_df_mv = 1000*df_rms
echo "rest_sh_mv = $&rest_sh_mv"
echo "rest_df_mv = $&rest_df_mv"

* edges, each counted at the time point after it
let last = length(time) - 1
let before = last - 1
let after = time[1,$&last]
let zc_high = v(zc) gt half
let zc_edges = abs(zc_high[1,$&last] - zc_high[0,$&before])
let hit_low = v(hit_n) lt half
let hit_edges = (hit_low[1,$&last] - hit_low[0,$&before]) gt 0
let rest = (after ge rest_start) * (after lt rest_stop)
let rest_zc_edges = floor(mean(zc_edges*rest)*length(rest) + 0.5)
let rest_hits = floor(mean(hit_edges*rest)*length(rest) + 0.5)
echo "rest_zc_edges = $&rest_zc_edges"
echo "rest_hits = $&rest_hits"

* hit edges in each slot, from 50 ns before its charge
let one_hit = 0
let no_hit = 0
let extra_hits = 0
let pulse = 0
while pulse lt pulse_count
  let start = first_pulse + pulse*slot_time - 50n
  let inside = (after ge start) * (after lt start + slot_time)
  let count = floor(mean(hit_edges*inside)*length(inside) + 0.5)
  if count = 1
    let one_hit = one_hit + 1
  end
  if count = 0
    let no_hit = no_hit + 1
  end
  if count gt 1
    let extra_hits = extra_hits + 1
  end
  let pulse = pulse + 1
end
let bad_pulses = no_hit + extra_hits
echo "pulses = $&pulse_count"
echo "pulses_one_hit = $&one_hit"
echo "pulses_bad = $&bad_pulses"
echo "pulses_no_hit = $&no_hit"
echo "pulses_extra_hits = $&extra_hits"

* charge of each step, from the test current
meas tran q_first find v(qmeter) at=$&rest_stop
meas tran q_last find v(qmeter) at=$&stop_time
let pulse_charge_mip = 1p*(q_last - q_first)/(pulse_count*3.84e-15)
echo "pulse_charge_mip = $&pulse_charge_mip"
if abs(pulse_charge_mip - pulse_mip) gt 0.05*pulse_mip
  echo "error: the test steps carry $&pulse_charge_mip MIP each"
  quit 1
end
.endc
.end
