* frontend_stab.sp: csa and shaper loop gain by Tian probes at the fb pins

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/csa.spice
.include ../../spice/shaper.spice
.include ../../spice/bias.spice
.temp 27
.param supply=1.8
.param ctest=100f

* ---------------------------------------------------------------- supplies
Vvdd     vdd_s     0  {supply}
Rvdd     vdd_s     vdd      0.5
Vvddcsa  vddcsa_s  0  {supply}
Rvddcsa  vddcsa_s  vdd_csa  0.5
Rvss     vss       0        0.5
Iibias   vdd       ibias    10u

* ---------------------------------------------------------------- detector and test charge
* Steps on test_in, in mV per 100 fF: 2 fC, 0.5, 1, 3 MIP, 15 fC, 15.4 fC.
Cdet     in        vss      30p

* ---------------------------------------------------------------- loop probes
Vic      csa_fb    csa_out     dc 0 ac 0
Iic      vss       csa_fb      dc 0 ac 0
Vis      sh_fb     shaper_out  dc 0 ac 0
Iis      vss       sh_fb       dc 0 ac 0
Vtest    tin_s     0  pwl(0 0 2u 0 2.001u 20m 3.5u 20m 3.501u 39.2m 5u 39.2m 5.001u 77.6m
+                          6.5u 77.6m 6.501u 192.8m 8u 192.8m 8.001u 342.8m 9.5u 342.8m 9.501u 496.8m)
Rtest    tin_s     test_in  50

* ---------------------------------------------------------------- device under test
Xcsa     in test_in csa_out csa_fb pz vcm_sh vcm_sh vb_rf ib_csa vdd_csa vdd vss csa
Xshaper  pz shaper_out sh_fb vcm_sh vref_sh ib_sh servo servo vdd vss shaper
Xbias    ibias ib_csa vb_rf ib_sh ib_diff ib_cmp_amp ib_cmp_zc ib_fol1 ib_fol2 ib_fol3 ib_fol4
+        vb_rf vcm_sh vref_sh vref_zc amp_top amp_bot zc_top zc_bot vdd vss bias

* ---------------------------------------------------------------- loads
* differentiator input and one follower gate on the shaper output
Cload    shaper_out vss     0.3p
Cfol     shaper_out vss     20f
XPdiff   ib_diff    ib_diff    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPcmpa   ib_cmp_amp ib_cmp_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPcmpz   ib_cmp_zc  ib_cmp_zc  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfol1   ib_fol1    ib_fol1    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfol2   ib_fol2    ib_fol2    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfol3   ib_fol3    ib_fol3    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfol4   ib_fol4    ib_fol4    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamp_str vss vss vss vss vss vss vss vss amp_dac amp_top amp_bot vdd vss dac
Xzc_str  vss vss vss vss vss vss vss vss zc_dac  zc_top  zc_bot  vdd vss dac
.include ../../spice/dac.spice

.control
set num_threads=1
save all
op
print v(csa_out)-v(vcm_sh) v(shaper_out)-v(vref_sh)

* probe runs: voltage then current, csa then shaper
alter vic acmag=1
ac dec 40 10k 3g
alter vic acmag=0
alter iic acmag=1
ac dec 40 10k 3g
alter iic acmag=0
alter vis acmag=1
ac dec 40 10k 3g
alter vis acmag=0
alter iis acmag=1
ac dec 40 10k 3g

* loop gain and margins
let tc = -1/(1-1/(2*(ac1.i(vic)*ac2.v(csa_fb)-ac1.v(csa_fb)*ac2.i(vic))+ac1.v(csa_fb)+ac2.i(vic)))
let ts = -1/(1-1/(2*(ac3.i(vis)*ac4.v(sh_fb)-ac3.v(sh_fb)*ac4.i(vis))+ac3.v(sh_fb)+ac4.i(vis)))
let tcdb = db(tc)
let tsdb = db(ts)
let tcph = 180/pi*cph(tc)
let tsph = 180/pi*cph(ts)
meas ac csa_ugf when tcdb=0 fall=last
meas ac csa_ph find tcph at=csa_ugf
meas ac sh_ugf when tsdb=0 fall=last
meas ac sh_ph find tsph at=sh_ugf
let csa_pm = 180 + csa_ph
let sh_pm = 180 + sh_ph
print csa_ugf csa_pm sh_ugf sh_pm
.endc
.end
