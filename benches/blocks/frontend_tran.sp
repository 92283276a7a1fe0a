* frontend_tran.sp: csa, shaper and bias, charge pulses, gain, peaking, linearity, power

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
Vtest    tin_s     0  pwl(0 0 2u 0 2.001u 20m 3.5u 20m 3.501u 39.2m 5u 39.2m 5.001u 77.6m
+                          6.5u 77.6m 6.501u 192.8m 8u 192.8m 8.001u 342.8m 9.5u 342.8m 9.501u 496.8m)
Rtest    tin_s     test_in  50

* ---------------------------------------------------------------- device under test
Xcsa     in test_in csa_out csa_out pz vcm_sh vcm_sh vb_rf ib_csa vdd_csa vdd vss csa
Xshaper  pz shaper_out shaper_out vcm_sh vref_sh ib_sh servo servo vdd vss shaper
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
save in csa_out pz shaper_out vcm_sh vref_sh vref_zc vb_rf amp_top amp_bot zc_top zc_bot i(Vvdd) i(Vvddcsa) i(Vtest) xcsa.fold xshaper.zb
op
print v(in) v(csa_out) v(vcm_sh) v(csa_out)-v(vcm_sh) v(shaper_out) v(vref_sh) v(shaper_out)-v(vref_sh) v(vb_rf) v(xcsa.fold)
print v(vref_zc) v(amp_top) v(amp_bot) v(zc_top) v(zc_bot) (v(amp_top)-v(amp_bot))/256 (v(zc_top)-v(zc_bot))/256
print v(amp_bot)-v(vref_sh) v(amp_top)-v(vref_sh) v(zc_bot)-v(vref_zc) v(zc_top)-v(vref_zc)
print -i(Vvdd) -i(Vvddcsa) (-i(Vvdd)-i(Vvddcsa))*1.8
print @m.xcsa.xpin1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcsa.xncas.msky130_fd_pr__nfet_01v8[id] @m.xshaper.xm7.msky130_fd_pr__nfet_01v8[id] @m.xbias.xpm1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 11u 0 0.2n
let t0 = vector(6)
let t0[0]=2u
let t0[1]=3.5u
let t0[2]=5u
let t0[3]=6.5u
let t0[4]=8u
let t0[5]=9.5u
let k = 0
while k < 6
  let ta = t0[k]-100n
  let tb = t0[k]-5n
  let tc = t0[k]+150n
  let td = t0[k]-10n
  let te = t0[k]+60n
  meas tran base avg v(shaper_out) from=$&ta to=$&tb
  meas tran peak max v(shaper_out) from=$&tb to=$&tc
  let lvl = base + 0.999*(peak-base)
  meas tran tpk when v(shaper_out)=$&lvl rise=1 from=$&tb to=$&tc
  meas tran qin integ i(Vtest) from=$&td to=$&te
  meas tran cbase avg v(csa_out) from=$&ta to=$&tb
  meas tran cmin min v(csa_out) from=$&tb to=$&tc
  print k base peak tpk qin cbase cmin
  let k = k + 1
end
meas tran pavg avg i(Vvdd) from=1.5u to=1.9u
meas tran pcavg avg i(Vvddcsa) from=1.5u to=1.9u
linearize v(shaper_out) v(csa_out) i(Vtest)
wrdata frontend_tran_wave.txt v(shaper_out) v(csa_out) i(Vtest)
.endc
.end
