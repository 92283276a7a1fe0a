agate-zerocross model parameters: discriminator trip point and delay against slope
*==============================================================================
* discriminator.sp
* Follower pair and comparator, trip point and ramp delays
*==============================================================================

*------------------------------------------------------------------------------
* conditions
*------------------------------------------------------------------------------
* The threshold sits at vref, where both discriminators calibrate. Each ramp
* starts 100 mV beyond the trip point, so the comparator begins saturated as
* it does in the channel, and crosses the trip point at 20 ns plus 0.1 V over
* its slope.
.param vref  = 1.0
.param slope = 5e6
.param dir   = 0
.param trip  = 0

vvdd      vdd_src      0          {vdd}
rvdd      vdd_src      vdd        0.5
vdvdd     dvdd_src     vdd_src    0
rdvdd     dvdd_src     dvdd       0.5
rvss      vss          0          0.5
rdvss     dvss         0          0.5
ifol1     ib_fol1      0          10u
ifol2     ib_fol2      0          10u
icmp      ib_cmp       0          10u

vthr      thr          0          {vref}
bsig      sig_ramp     0          v = vref + trip + dir*max(-0.1, min(0.1, slope*(time - 20n) - 0.1))
voff      sig_src      sig_ramp   0
rsig      sig_src      sig        100

xfol_sig  sig          fsig       ib_fol1    vdd  vss  follower
xfol_thr  thr          fthr       ib_fol2    vdd  vss  follower
xcmp      fsig         fthr       out        dvdd ib_cmp vdd vss dvdd dvss comparator
cout      out          dvss       10f

.control
set num_threads=1

* trip point, swept from below
op
strcmp failed $curplot const
if $failed = 0
  echo "error: operating point did not converge"
  quit 1
end
let half = 0.5*v(vdd_src)
set vhalf = "$&half"
dc voff -0.03 0.03 0.0001
let trip_v = 1
meas dc trip_v when v(out)=$vhalf rise=1
if trip_v > 0.5
  echo "error: no trip point in the sweep"
  quit 1
end
let trip_mv = 1000*trip_v
echo "trip_offset_mv = $&trip_mv"
set trip_at = "$&trip_v"
alterparam trip = $trip_at

* ramps through the trip point, rising then falling
foreach way 1 -1
  alterparam dir = $way
  foreach s 2e6 4e6 8e6 16e6 32e6 64e6
    alterparam slope = $s
    reset
    let stop = 40n + 0.1/$s
    tran 5p $&stop
    let t_in = 20n + 0.1/$s
    let t_out = -1
    if $way > 0
      meas tran t_out when v(out)=$vhalf rise=1
    else
      meas tran t_out when v(out)=$vhalf fall=1
    end
    if t_out < 0
      echo "error: no output edge on the ramp of $s V/s"
      quit 1
    end
    let delay_ns = 1e9*(t_out - t_in)
    echo "ramp dir $way slope $s V/s delay_ns = $&delay_ns"
  end
end
.endc
.end
