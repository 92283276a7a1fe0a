* dac_settle.sp: DAC settling after mid-scale and 64-LSB code steps
*==============================================================================
* dac_settle.sp
* DAC settling after code steps
*==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/dac.spice
.param vdd  = 1.8
.param istr = 5u
.param vbot = {5/9*vdd - 0.06}
.param runit = 214
.param vtop = {vbot + 256*runit*istr}
.temp 27
.options reltol=1e-4 vntol=1e-7 klu

*------------------------------------------------------------------------------
* supply and string divider
*------------------------------------------------------------------------------
* End resistors as the bias block will place them, sized for 5 uA with the
* typical unit. Their parallel value sets how fast the string recovers the
* charge that the tree and the load draw at a code step.
Vsupply vdd_ext 0     {vdd}
Rsupply vdd_ext vdd   0.5
Rground vss     0     0.5
Rdsupply vdd_ext dvdd 0.5
Rdground dvss   0     0.5
Rtop    vdd     top   {(vdd - vtop)/istr}
Rbot    bot     vss   {vbot/istr}

*------------------------------------------------------------------------------
* code steps
*------------------------------------------------------------------------------
* Codes 127, 128 at 20 ns, 127 at 220 ns, 64 at 420 ns and 128 at 620 ns,
* with 100 ps edges as from a bridge, through 1 kohm.
Vbit7 bit7 0 pwl(0 0 20n 0 20.1n {vdd} 220n {vdd} 220.1n 0 420n 0 420.1n 0 620n 0 620.1n {vdd})
Vbit6 bit6 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 220n 0 220.1n {vdd} 420n {vdd} 420.1n {vdd} 620n {vdd} 620.1n 0)
Vbit5 bit5 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 220n 0 220.1n {vdd} 420n {vdd} 420.1n 0 620n 0 620.1n 0)
Vbit4 bit4 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 220n 0 220.1n {vdd} 420n {vdd} 420.1n 0 620n 0 620.1n 0)
Vbit3 bit3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 220n 0 220.1n {vdd} 420n {vdd} 420.1n 0 620n 0 620.1n 0)
Vbit2 bit2 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 220n 0 220.1n {vdd} 420n {vdd} 420.1n 0 620n 0 620.1n 0)
Vbit1 bit1 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 220n 0 220.1n {vdd} 420n {vdd} 420.1n 0 620n 0 620.1n 0)
Vbit0 bit0 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 220n 0 220.1n {vdd} 420n {vdd} 420.1n 0 620n 0 620.1n 0)
Rbit7 bit7 d7 1k
Rbit6 bit6 d6 1k
Rbit5 bit5 d5 1k
Rbit4 bit4 d4 1k
Rbit3 bit3 d3 1k
Rbit2 bit2 d2 1k
Rbit1 bit1 d1 1k
Rbit0 bit0 d0 1k

*------------------------------------------------------------------------------
* device under test and follower gate load
*------------------------------------------------------------------------------
Xdac  d7 d6 d5 d4 d3 d2 d1 d0 out top bot vdd vss dvdd dvss dac
Cload out vss 20f

.control
set num_threads=1
save v(out) v(top) v(bot)
tran 20p 820n

* Each step is judged against the static tap voltage from the operating
* point, so the slow string recovery after a step counts as settling.
let lsb  = (v(top)[0] - v(bot)[0]) / 256
let band = lsb / 2
let error_a = abs(v(out) - v(bot)[0] - 128*lsb)
let error_b = abs(v(out) - v(bot)[0] - 127*lsb)
let error_c = abs(v(out) - v(bot)[0] - 64*lsb)
let error_d = abs(v(out) - v(bot)[0] - 128*lsb)
meas tran left_a find error_a at=100n
meas tran left_b find error_b at=300n
meas tran left_c find error_c at=500n
meas tran left_d find error_d at=700n

* last time outside half an LSB in each 200 ns window
let late_a = vecmax(time * (error_a gt band) * (time ge 20n)  * (time le 220n))
let late_b = vecmax(time * (error_b gt band) * (time ge 220n) * (time le 420n))
let late_c = vecmax(time * (error_c gt band) * (time ge 420n) * (time le 620n))
let late_d = vecmax(time * (error_d gt band) * (time ge 620n) * (time le 820n))

let lsb_mv          = lsb * 1000
let settle_up_ns    = (late_a - 20n) * 1e9
let settle_down_ns  = (late_b - 220n) * 1e9
let settle_drop_ns  = (late_c - 420n) * 1e9
let settle_rise_ns  = (late_d - 620n) * 1e9
let error_up_lsb    = left_a / lsb
let error_down_lsb  = left_b / lsb
let error_drop_lsb  = left_c / lsb
let error_rise_lsb  = left_d / lsb
let error_80ns_lsb  = error_up_lsb
if error_down_lsb > error_80ns_lsb
  let error_80ns_lsb = error_down_lsb
end
if error_drop_lsb > error_80ns_lsb
  let error_80ns_lsb = error_drop_lsb
end
if error_rise_lsb > error_80ns_lsb
  let error_80ns_lsb = error_rise_lsb
end
let worst = settle_up_ns
if settle_down_ns > worst
  let worst = settle_down_ns
end
if settle_drop_ns > worst
  let worst = settle_drop_ns
end
if settle_rise_ns > worst
  let worst = settle_rise_ns
end
echo "lsb_mv = $&lsb_mv"
echo "settle_127_128_ns = $&settle_up_ns"
echo "settle_128_127_ns = $&settle_down_ns"
echo "settle_127_64_ns = $&settle_drop_ns"
echo "settle_64_128_ns = $&settle_rise_ns"
echo "settle_ns = $&worst"
echo "error_80ns_127_128_lsb = $&error_up_lsb"
echo "error_80ns_128_127_lsb = $&error_down_lsb"
echo "error_80ns_127_64_lsb = $&error_drop_lsb"
echo "error_80ns_64_128_lsb = $&error_rise_lsb"
echo "error_80ns_lsb = $&error_80ns_lsb"
.endc
.end
