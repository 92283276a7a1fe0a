* dac_transfer.sp: DAC static transfer, LSB, INL and DNL
*==============================================================================
* dac_transfer.sp
* DAC static transfer, LSB, INL and DNL
*==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/dac.spice
.param vdd  = 1.8
.param istr = 5u
.param vbot = {5/9*vdd - 0.06}
.temp 27
.options reltol=1e-5 vntol=1e-7

*------------------------------------------------------------------------------
* supply and string current
*------------------------------------------------------------------------------
Vsupply vdd_ext 0     {vdd}
Rsupply vdd_ext vdd   0.5
Rground vss     0     0.5
Rdsupply vdd_ext dvdd 0.5
Rdground dvss   0     0.5
Itop    vss     top   {istr}
Rbot    bot     vss   {vbot/istr}

*------------------------------------------------------------------------------
* code bits
*------------------------------------------------------------------------------
* The bits are decoded from one swept source so a single .dc visits every code.
Vcode code 0 0
Bbit7 b7 0 v = {vdd} * (floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))
Bbit6 b6 0 v = {vdd} * (floor((v(code)+0.25)/64)  - 2*floor((v(code)+0.25)/128))
Bbit5 b5 0 v = {vdd} * (floor((v(code)+0.25)/32)  - 2*floor((v(code)+0.25)/64))
Bbit4 b4 0 v = {vdd} * (floor((v(code)+0.25)/16)  - 2*floor((v(code)+0.25)/32))
Bbit3 b3 0 v = {vdd} * (floor((v(code)+0.25)/8)   - 2*floor((v(code)+0.25)/16))
Bbit2 b2 0 v = {vdd} * (floor((v(code)+0.25)/4)   - 2*floor((v(code)+0.25)/8))
Bbit1 b1 0 v = {vdd} * (floor((v(code)+0.25)/2)   - 2*floor((v(code)+0.25)/4))
Bbit0 b0 0 v = {vdd} * (floor((v(code)+0.25)/1)   - 2*floor((v(code)+0.25)/2))
Rbit7 b7 d7 1k
Rbit6 b6 d6 1k
Rbit5 b5 d5 1k
Rbit4 b4 d4 1k
Rbit3 b3 d3 1k
Rbit2 b2 d2 1k
Rbit1 b1 d1 1k
Rbit0 b0 d0 1k

*------------------------------------------------------------------------------
* device under test and follower gate load
*------------------------------------------------------------------------------
Xdac  d7 d6 d5 d4 d3 d2 d1 d0 out top bot vdd vss dvdd dvss dac
Cload out vss 20f

.control
set num_threads=1
save v(out) v(top) v(bot)
dc Vcode 0 255 1

let k      = vector(256)
let vout   = v(out)
let lsb    = (vout[255] - vout[0]) / 255
let unit   = (v(top)[0] - v(bot)[0]) / 256
let inl    = (vout - vout[0] - k*lsb) / lsb
let step   = vout[1,255] - vout[0,254]
let dnl    = step / lsb - 1
let inl_abs = abs(inl)
let dnl_abs = abs(dnl)
let gain   = lsb / unit
let lsb_mv = lsb * 1000
let unit_offset_mv = (vout[0] - v(bot)[0]) * 1000
let inl_lsb = vecmax(inl_abs)
let dnl_lsb = vecmax(dnl_abs)
let dnl_min = vecmin(dnl)
echo "lsb_mv = $&lsb_mv"
echo "lsb_gain = $&gain"
echo "zero_offset_mv = $&unit_offset_mv"
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "dnl_min_lsb = $&dnl_min"
.endc
.end
