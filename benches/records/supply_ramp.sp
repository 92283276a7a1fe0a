agate-zerocross supply ramp record: CSA settling after power-up with the strip at 0 V
*==============================================================================
* supply_ramp.sp
* CSA power-up time against the sequencer's settle step
*==============================================================================

.include spice/channel.spice

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* Every supply and the reference current ramp from 0 to their values over
* 10 us, together, from a state where every node and the strip sit at 0 V.
* The readout runs with both DACs at mid-scale and cal_done low, as during
* the sequencer's settle step. The CSA has settled once its output stays
* within 1 mV of its DC operating point at full supply. The run is bounded
* at 800 us.
.param ramp   = 10u
.param t_stop = 800u
.param window = 1m

.csparam stop_time    = {t_stop}
.csparam settle_band  = {window}
.csparam settle_limit = {16384/50meg}

*------------------------------------------------------------------------------
* supplies and references
*------------------------------------------------------------------------------
* The dc values give the final operating point, and the transient starts
* from the ramps' value at time 0.
vvdd      vdd_src      0            dc {vdd} pwl(0 0 {ramp} {vdd})
rvdd      vdd_src      vdd          0.5
vvdd_csa  vdd_csa_src  0            dc {vdd_csa} pwl(0 0 {ramp} {vdd_csa})
rvdd_csa  vdd_csa_src  vdd_csa      0.5
vdvdd     dvdd_src     0            dc {vdd} pwl(0 0 {ramp} {vdd})
rdvdd     dvdd_src     dvdd         0.5
vvss      vss_src      0            0
rvss      vss_src      vss          0.5
rdvss     vss_src      dvss         0.5
iref      vdd_src      ibias        dc 10u pwl(0 0 {ramp} 10u)
rref      vdd_src      ibias        10meg

*------------------------------------------------------------------------------
* strip and test input
*------------------------------------------------------------------------------
cstrip    in           vss          30p
rtest     test_in      0            50
chit      hit_n        dvss         20f

*------------------------------------------------------------------------------
* codes at mid-scale and cal_done low, through 1 kohm from the logic supply
*------------------------------------------------------------------------------
rdone     cal_done     dvss         1k
ra7       dvdd_src     a7           1k
ra6       a6           dvss         1k
ra5       a5           dvss         1k
ra4       a4           dvss         1k
ra3       a3           dvss         1k
ra2       a2           dvss         1k
ra1       a1           dvss         1k
ra0       a0           dvss         1k
rz7       dvdd_src     z7           1k
rz6       z6           dvss         1k
rz5       z5           dvss         1k
rz4       z4           dvss         1k
rz3       z3           dvss         1k
rz2       z2           dvss         1k
rz1       z1           dvss         1k
rz0       z0           dvss         1k

*------------------------------------------------------------------------------
* readout
*------------------------------------------------------------------------------
xdut in test_in ibias a7 a6 a5 a4 a3 a2 a1 a0 z7 z6 z5 z4 z3 z2 z1 z0
+    cal_done amp zc hit_n vdd vdd_csa vss dvdd dvss readout

.option klu

.control
set num_threads=1

* final operating point
op
strcmp op_failed $curplot const
if $op_failed = 0
  echo "error: operating point at full supply did not converge"
  quit 1
end
let csa_final = v(xdut.csa_out)
let in_final = v(in)
set csa_final = "$&csa_final"
echo "full supply: CSA output $&csa_final V, input $&in_final V"

*------------------------------------------------------------------------------
* ramp
*------------------------------------------------------------------------------
save v(xdut.csa_out) v(in) v(vdd_src)
tran 10n $&stop_time 0 100n

meas tran supply_start find v(vdd_src) at=0
meas tran in_start find v(in) at=0
if supply_start gt 1m
  echo "error: the ramp does not start from 0 V"
  quit 1
end
echo "at time 0: vdd $&supply_start V, input $&in_start V"

* settle time, the last time the error leaves the 1 mV band
let error = abs(v(xdut.csa_out) - $csa_final)
let last = length(error) - 1
let csa_end_mv = 1000*(v(xdut.csa_out)[$&last] - $csa_final)
echo "CSA output at the end of the run is $&csa_end_mv mV from its final DC"
let csa_settled = error[$&last] lt settle_band
if csa_settled
  meas tran settle_at when error=$&settle_band cross=last
  let csa_settle_us = 1e6*settle_at
else
  echo "the CSA output is still more than 1 mV from its final DC at the end of the run"
  let csa_settle_us = 1e6*stop_time
end
let settle_step_us = 1e6*settle_limit
echo "csa_settled = $&csa_settled"
echo "csa_settle_us = $&csa_settle_us"
echo "settle_step_us = $&settle_step_us"
.endc
.end
