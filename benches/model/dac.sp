agate-zerocross model parameters: threshold DAC ends and LSB
*==============================================================================
* dac.sp
* Both threshold DACs on the bias block, codes 0 and 255
*==============================================================================

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
.param code = 0

vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
vdvdd     dvdd_src     vdd_src    0
rdvdd     dvdd_src     dvdd       0.5
rvss      vss          0          0.5
rdvss     dvss         0          0.5
iref      vdd          ibias      10u
rref      vdd          ibias      10meg

vd7       d7           0          {vdd*(floor(code/128) - 2*floor(code/256))}
vd6       d6           0          {vdd*(floor(code/64) - 2*floor(code/128))}
vd5       d5           0          {vdd*(floor(code/32) - 2*floor(code/64))}
vd4       d4           0          {vdd*(floor(code/16) - 2*floor(code/32))}
vd3       d3           0          {vdd*(floor(code/8) - 2*floor(code/16))}
vd2       d2           0          {vdd*(floor(code/4) - 2*floor(code/8))}
vd1       d1           0          {vdd*(floor(code/2) - 2*floor(code/4))}
vd0       d0           0          {vdd*(code - 2*floor(code/2))}

xbias ibias ib_csa vb_rf ib_sh ib_diff ib_cmp_amp ib_cmp_zc
+     ib_fol1 ib_fol2 ib_fol3 ib_fol4 vb_rf vcm_sh vref_sh vref_zc
+     amp_top amp_bot zc_top zc_bot vdd vss bias
xdac_amp d7 d6 d5 d4 d3 d2 d1 d0 amp_dac amp_top amp_bot vdd vss dvdd dvss dac
xdac_zc  d7 d6 d5 d4 d3 d2 d1 d0 zc_dac  zc_top  zc_bot  vdd vss dvdd dvss dac

.control
set num_threads=1
foreach c 0 255
  alterparam code = $c
  reset
  op
  strcmp failed $curplot const
  if $failed = 0
    echo "error: operating point did not converge at code $c"
    quit 1
  end
  let amp_v = v(amp_dac)
  let zc_v = v(zc_dac)
  let sh_v = v(vref_sh)
  let zr_v = v(vref_zc)
  echo "code $c amp_dac_v = $&amp_v"
  echo "code $c zc_dac_v = $&zc_v"
  echo "code $c vref_sh_v = $&sh_v"
  echo "code $c vref_zc_v = $&zr_v"
end
.endc
.end
