agate-zerocross offsets bench: comparator and follower pair offsets
*==============================================================================
* offsets.sp
* DC input offset of each discriminator with its followers
*==============================================================================

* Each discriminator sees its threshold follower on the baseline reference
* and its signal follower moved across it. The offset is the signal input at
* the trip point less the threshold input, so it carries the follower pair
* and the comparator.

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
vcmp_amp  vdd_src      vdd_amp_m  0
rcmp_amp  vdd_amp_m    vdd_amp    0.5
vcmp_zc   vdd_src      vdd_zc_m   0
rcmp_zc   vdd_zc_m     vdd_zc     0.5
rdvdd     vdd_src      dvdd       0.5
rvss      0            vss        0.5
rdvss     0            dvss       0.5
iref      vdd          ibias      10u
rref      vdd          ibias      10meg

xbias ibias ib_csa vb_rf ib_sh ib_diff ib_cmp_amp ib_cmp_zc
+     ib_fol1 ib_fol2 ib_fol3 ib_fol4 vb_rf vcm_sh vref_sh vref_zc
+     amp_top amp_bot zc_top zc_bot vdd vss bias

* loads the bias block would see in the channel
vcm       vcm_sh       vss        {0.75*vdd}
rcsa      vdd          ib_csa     100k
rsh       vdd          ib_sh      100k
rdf       vdd          ib_diff    100k
rstr_amp  amp_top      amp_bot    55k
rstr_zc   zc_top       zc_bot     55k

*------------------------------------------------------------------------------
* discriminators
*------------------------------------------------------------------------------
* amplitude pair, threshold on vref_sh
vamp_in   amp_in       vref_sh    dc 0
xfol_amp_sig amp_in  amp_sig ib_fol1 vdd vss follower
xfol_amp_thr vref_sh amp_thr ib_fol2 vdd vss follower
xcmp_amp     amp_sig amp_thr amp dvdd ib_cmp_amp vdd_amp vss dvdd dvss comparator
camp         amp     dvss    10f

* zero-cross pair, threshold on vref_zc
vzc_in    zc_in        vref_zc    dc 0
xfol_zc_sig  zc_in   zc_sig  ib_fol3 vdd vss follower
xfol_zc_thr  vref_zc zc_thr  ib_fol4 vdd vss follower
xcmp_zc      zc_sig  zc_thr  zc  dvdd ib_cmp_zc  vdd_zc  vss dvdd dvss comparator
czc          zc      dvss    10f

.control
set num_threads=1

*------------------------------------------------------------------------------
* both states and supply current
*------------------------------------------------------------------------------
* The vdd current of each comparator must not follow its output.
alter vamp_in dc = -40m
alter vzc_in dc = -40m
op
let half = 0.5*v(vdd_src)
set half_v = "$&half"
set amp_low = "$&v(amp)"
set zc_low = "$&v(zc)"
set amp_i_low = "$&i(vcmp_amp)"
set zc_i_low = "$&i(vcmp_zc)"
alter vamp_in dc = 40m
alter vzc_in dc = 40m
op
set amp_high = "$&v(amp)"
set zc_high = "$&v(zc)"
set amp_i_high = "$&i(vcmp_amp)"
set zc_i_high = "$&i(vcmp_zc)"
if $amp_low gt $half_v
  echo "error: amp is high 40 mV below the threshold"
  quit 1
end
if $zc_low gt $half_v
  echo "error: zc is high 40 mV below the threshold"
  quit 1
end
if $amp_high lt $half_v
  echo "error: amp is low 40 mV above the threshold"
  quit 1
end
if $zc_high lt $half_v
  echo "error: zc is low 40 mV above the threshold"
  quit 1
end
let amp_supply_ua = 1e6*$amp_i_low
let amp_supply_delta_ua = 1e6*($amp_i_high - $amp_i_low)
let zc_supply_delta_ua = 1e6*($zc_i_high - $zc_i_low)
echo "amp_supply_ua = $&amp_supply_ua"
echo "amp_supply_delta_ua = $&amp_supply_delta_ua"
echo "zc_supply_delta_ua = $&zc_supply_delta_ua"

*------------------------------------------------------------------------------
* trip points
*------------------------------------------------------------------------------
* Bisection between -40 and +40 mV, both pairs together, 14 halvings to
* 5 uV. Neither comparator has hysteresis, so each op stands alone.
set amp_lower = -40m
set amp_upper = 40m
set zc_lower = -40m
set zc_upper = 40m
repeat 14
  let middle = 0.5*($amp_lower + $amp_upper)
  set amp_middle = "$&middle"
  let middle = 0.5*($zc_lower + $zc_upper)
  set zc_middle = "$&middle"
  alter vamp_in dc = $amp_middle
  alter vzc_in dc = $zc_middle
  op
  if v(amp) gt $half_v
    set amp_upper = "$amp_middle"
  else
    set amp_lower = "$amp_middle"
  end
  if v(zc) gt $half_v
    set zc_upper = "$zc_middle"
  else
    set zc_lower = "$zc_middle"
  end
end
let amp_offset_mv = 500*($amp_lower + $amp_upper)
let zc_offset_mv = 500*($zc_lower + $zc_upper)
echo "amp_offset_mv = $&amp_offset_mv"
echo "zc_offset_mv = $&zc_offset_mv"
.endc
.end
