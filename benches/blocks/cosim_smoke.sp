* cosim_smoke.sp: calibration sequencer in d_cosim against ideal comparators
*==============================================================================
* cosim_smoke.sp
* Calibration sequencer smoke test through d_cosim
*==============================================================================

.param vdd        = 1.8
.param offset     = 24
.param amp_lsb    = 1m
.param zc_lsb     = 0.5m
.param amp_bottom = {5/9*vdd - 0.06}
.param zc_bottom  = {5/9*vdd - 0.064}
.param amp_trip   = 77
.param zc_trip    = 131
.temp 27

*------------------------------------------------------------------------------
* supply, clock and reset
*------------------------------------------------------------------------------
Vsupply vdd     0       {vdd}
Vclock  clk_src 0       pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rclock  clk_src clk     1k
Cclock  clk     0       20f
Vreset  rst_src 0       pwl(0 0 100n 0 100.2n {vdd})
Rreset  rst_src rst_n   1k
Creset  rst_n   0       20f

*------------------------------------------------------------------------------
* threshold offset
*------------------------------------------------------------------------------
Voffset5 offset5 0 {vdd*(floor(offset/32) - 2*floor(offset/64))}
Voffset4 offset4 0 {vdd*(floor(offset/16) - 2*floor(offset/32))}
Voffset3 offset3 0 {vdd*(floor(offset/8) - 2*floor(offset/16))}
Voffset2 offset2 0 {vdd*(floor(offset/4) - 2*floor(offset/8))}
Voffset1 offset1 0 {vdd*(floor(offset/2) - 2*floor(offset/4))}
Voffset0 offset0 0 {vdd*(floor(offset/1) - 2*floor(offset/2))}

*------------------------------------------------------------------------------
* logic inputs
*------------------------------------------------------------------------------
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p
.model compare  adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
Aclock  [clk rst_n offset5 offset4 offset3 offset2 offset1 offset0]
+       [clk_d rst_n_d offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d] to_logic

* Ideal comparators stand in for the analog channel. Each baseline sits half
* an LSB above its trip code, so the search must end exactly on that code.
Aamp    [%vd(amp_baseline amp_threshold)] [amp_d] compare
Azc     [%vd(zc_baseline zc_threshold)]   [zc_d]  compare
Vamp_baseline amp_baseline 0 {amp_bottom + (amp_trip + 0.5)*amp_lsb}
Vzc_baseline  zc_baseline  0 {zc_bottom + (zc_trip + 0.5)*zc_lsb}

*------------------------------------------------------------------------------
* sequencer
*------------------------------------------------------------------------------
* din  = {clk, rst_n, amp, zc, thr_offset[5:0]}
* dout = {cal_done, amp_code[7:0], zc_code[7:0]}
* Nets are listed most significant bit first.
.model sequencer d_cosim simulation="$ROOT/build/cosim/calibration_cosim.so" delay=100p
Acalibration [clk_d rst_n_d amp_d zc_d offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d]
+            [cal_done_d amp7_d amp6_d amp5_d amp4_d amp3_d amp2_d amp1_d amp0_d
+             zc7_d zc6_d zc5_d zc4_d zc3_d zc2_d zc1_d zc0_d] sequencer

*------------------------------------------------------------------------------
* logic outputs and stand-in DACs
*------------------------------------------------------------------------------
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Aoutputs [cal_done_d amp7_d amp6_d amp5_d amp4_d amp3_d amp2_d amp1_d amp0_d
+         zc7_d zc6_d zc5_d zc4_d zc3_d zc2_d zc1_d zc0_d]
+        [cal_done amp7 amp6 amp5 amp4 amp3 amp2 amp1 amp0
+         zc7 zc6 zc5 zc4 zc3 zc2 zc1 zc0] to_analog
Bamp_code amp_code 0 v = (128*v(amp7) + 64*v(amp6) + 32*v(amp5) + 16*v(amp4) + 8*v(amp3) + 4*v(amp2) + 2*v(amp1) + 1*v(amp0)) / {vdd}
Bzc_code zc_code 0 v = (128*v(zc7) + 64*v(zc6) + 32*v(zc5) + 16*v(zc4) + 8*v(zc3) + 4*v(zc2) + 2*v(zc1) + 1*v(zc0)) / {vdd}
Bamp_threshold amp_threshold 0 v = {amp_bottom} + v(amp_code)*{amp_lsb}
Bzc_threshold  zc_threshold  0 v = {zc_bottom} + v(zc_code)*{zc_lsb}
Rload_cal_done cal_done 0 1Meg
Rload_amp0 amp0 0 1Meg
Rload_amp1 amp1 0 1Meg
Rload_amp2 amp2 0 1Meg
Rload_amp3 amp3 0 1Meg
Rload_amp4 amp4 0 1Meg
Rload_amp5 amp5 0 1Meg
Rload_amp6 amp6 0 1Meg
Rload_amp7 amp7 0 1Meg
Rload_zc0 zc0 0 1Meg
Rload_zc1 zc1 0 1Meg
Rload_zc2 zc2 0 1Meg
Rload_zc3 zc3 0 1Meg
Rload_zc4 zc4 0 1Meg
Rload_zc5 zc5 0 1Meg
Rload_zc6 zc6 0 1Meg
Rload_zc7 zc7 0 1Meg

.control
set num_threads=1
save v(amp_code) v(zc_code) v(cal_done) v(clk) v(rst_n)
tran 1n 3u
meas tran amp_code find v(amp_code) at=2.95u
meas tran zc_code  find v(zc_code)  at=2.95u
meas tran done_v   find v(cal_done) at=2.95u
meas tran done_at  when v(cal_done)=0.9 rise=1
let cal_done = done_v / 1.8
let cal_time_us = (done_at - 100n) * 1e6
echo "amp_code = $&amp_code"
echo "zc_code = $&zc_code"
echo "cal_done = $&cal_done"
echo "cal_time_us = $&cal_time_us"
.endc
.end
