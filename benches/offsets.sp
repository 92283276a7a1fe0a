agate-zerocross offsets bench: comparator and follower pair offsets
*==============================================================================
* offsets.sp
* DC input offset of each discriminator with its followers
*==============================================================================

* Each discriminator sees its threshold follower on the baseline reference
* and its signal follower swept across it. The offset is the signal input
* at the trip point less the threshold input, so it carries the follower
* pair and the comparator.

vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
iref      vdd          ibias      10u
rref      vdd          ibias      10meg

xbias ibias ib_csa vb_rf ib_sh ib_diff ib_cmp_amp ib_cmp_zc
+     ib_fol1 ib_fol2 ib_fol3 ib_fol4 vcm_sh vref_sh vref_zc
+     amp_top amp_bot zc_top zc_bot vdd 0 bias

* loads the bias block would see in the channel
vcm       vcm_sh       0          {0.75*vdd}
rcsa      vdd          ib_csa     100k
rsh       vdd          ib_sh      100k
rdf       vdd          ib_diff    100k
rstr_amp  amp_top      amp_bot    55k
rstr_zc   zc_top       zc_bot     55k

* amplitude pair, threshold on vref_sh
vamp_in   amp_in       vref_sh    dc 0
xfol_amp_sig amp_in  amp_sig ib_fol1 vdd 0 follower
xfol_amp_thr vref_sh amp_thr ib_fol2 vdd 0 follower
xcmp_amp     amp_sig amp_thr amp ib_cmp_amp vdd 0 comparator

* zero-cross pair, threshold on vref_zc
vzc_in    zc_in        vref_zc    dc 0
xfol_zc_sig  zc_in   zc_sig  ib_fol3 vdd 0 follower
xfol_zc_thr  vref_zc zc_thr  ib_fol4 vdd 0 follower
xcmp_zc      zc_sig  zc_thr  zc  ib_cmp_zc  vdd 0 comparator

.control
set num_threads=1
dc vamp_in -40m 40m 0.05m
let half = 0.5*v(vdd_src)[0]
meas dc amp_trip when v(amp)=$&half rise=1
let amp_offset_mv = 1000*amp_trip
dc vzc_in -40m 40m 0.05m
let half = 0.5*v(vdd_src)[0]
meas dc zc_trip when v(zc)=$&half rise=1
let amp_offset_mv = dc1.amp_offset_mv
let zc_offset_mv = 1000*zc_trip
echo "amp_offset_mv = $&amp_offset_mv"
echo "zc_offset_mv = $&zc_offset_mv"
.endc
.end
