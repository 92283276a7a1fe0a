*==============================================================================
* channel.spice
* Zero-cross strip readout channel, top level
*==============================================================================

*------------------------------------------------------------------------------
* readout, every analog block with codes and cal_done as pins
*------------------------------------------------------------------------------
* Benches that set the codes themselves take this level. The channel below
* adds the calibration sequencer.

.subckt readout in test_in ibias amp7 amp6 amp5 amp4 amp3 amp2 amp1 amp0
+               zc7 zc6 zc5 zc4 zc3 zc2 zc1 zc0 cal_done amp zc hit_n
+               vdd vdd_csa vss dvdd dvss

*------------------------------------------------------------------------------
* bias
*------------------------------------------------------------------------------
xbias ibias ib_csa vb_rf ib_sh ib_diff ib_cmp_amp ib_cmp_zc
+     ib_fol1 ib_fol2 ib_fol3 ib_fol4 vb_rf vcm_sh vref_sh vref_zc
+     amp_top amp_bot zc_top zc_bot vdd vss bias

*------------------------------------------------------------------------------
* signal path
*------------------------------------------------------------------------------
* Every feedback loop closes here (fb, vcm_fb, servo_fb and vb_rf_fb pins),
* so the stability bench can open each with its probe.
xcsa    in test_in csa_out csa_out pz vcm_sh vcm_sh vb_rf ib_csa vdd_csa vdd vss csa
xshaper pz shaper shaper vcm_sh vref_sh ib_sh servo servo vdd vss shaper
xdiff   shaper diff diff vref_zc ib_diff vdd vss differentiator

*------------------------------------------------------------------------------
* discriminators
*------------------------------------------------------------------------------
xfol_amp_sig shaper  amp_sig ib_fol1 vdd vss follower
xfol_amp_thr amp_dac amp_thr ib_fol2 vdd vss follower
xfol_zc_sig  diff    zc_sig  ib_fol3 vdd vss follower
xfol_zc_thr  zc_dac  zc_thr  ib_fol4 vdd vss follower
* The amplitude comparator is always armed. The zero-cross comparator's
* switching stage runs only while the hit gate's arm output is high.
xcmp_amp     amp_sig amp_thr amp dvdd ib_cmp_amp vdd vss dvdd dvss comparator
xcmp_zc      zc_sig  zc_thr  zc  arm  ib_cmp_zc  vdd vss dvdd dvss comparator

xdac_amp amp7 amp6 amp5 amp4 amp3 amp2 amp1 amp0 amp_dac amp_top amp_bot vdd vss dvdd dvss dac
xdac_zc  zc7 zc6 zc5 zc4 zc3 zc2 zc1 zc0 zc_dac zc_top zc_bot vdd vss dvdd dvss dac

xhit amp zc cal_done hit_n arm vss dvdd dvss hitgate

*------------------------------------------------------------------------------
* estimated wire loads
*------------------------------------------------------------------------------
* Routes between blocks, about 0.1 fF/um of metal 2 to 4 over substrate.
Cw_csa_out  csa_out  vss  10f
Cw_pz       pz       vss  5f
Cw_shaper   shaper   vss  15f
Cw_diff     diff     vss  10f
Cw_amp_dac  amp_dac  vss  10f
Cw_zc_dac   zc_dac   vss  10f
Cw_amp_sig  amp_sig  vss  5f
Cw_amp_thr  amp_thr  vss  5f
Cw_zc_sig   zc_sig   vss  5f
Cw_zc_thr   zc_thr   vss  5f
Cw_amp      amp      vss  10f
Cw_zc       zc       vss  10f
Cw_arm      arm      vss  10f
Cw_vcm_sh   vcm_sh   vss  10f
Cw_vb_rf    vb_rf    vss  10f

.ends readout

*------------------------------------------------------------------------------
* channel, the readout with its calibration sequencer
*------------------------------------------------------------------------------

.subckt channel in test_in ibias clk rst_n thr5 thr4 thr3 thr2 thr1 thr0
+               hit_n cal_done vdd vdd_csa vss dvdd dvss

xreadout in test_in ibias amp7 amp6 amp5 amp4 amp3 amp2 amp1 amp0
+        zc7 zc6 zc5 zc4 zc3 zc2 zc1 zc0 cal_done amp zc hit_n
+        vdd vdd_csa vss dvdd dvss readout

*------------------------------------------------------------------------------
* calibration sequencer
*------------------------------------------------------------------------------
* The sequencer runs in Verilator through d_cosim. Each vector lists its
* nets most significant bit first:
*   din  = {clk, rst_n, amp, zc, thr_offset[5:0]}
*   dout = {cal_done, amp_code[7:0], zc_code[7:0]}
* The output bridges swing from 0 to the corner's supply, the levels of
* dvss and dvdd, which power the sequencer on silicon.
.model logic_in  adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+                rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="$ROOT/build/cosim/calibration_cosim.so" delay=100p

abridge_in  [clk rst_n amp zc thr5 thr4 thr3 thr2 thr1 thr0]
+           [clk_d rst_n_d amp_d zc_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d] logic_in
acal        [clk_d rst_n_d amp_d zc_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d]
+           [cal_done_d amp7_d amp6_d amp5_d amp4_d amp3_d amp2_d amp1_d amp0_d
+            zc7_d zc6_d zc5_d zc4_d zc3_d zc2_d zc1_d zc0_d] sequencer
abridge_out [cal_done_d amp7_d amp6_d amp5_d amp4_d amp3_d amp2_d amp1_d amp0_d
+            zc7_d zc6_d zc5_d zc4_d zc3_d zc2_d zc1_d zc0_d]
+           [cal_done amp7 amp6 amp5 amp4 amp3 amp2 amp1 amp0
+            zc7 zc6 zc5 zc4 zc3 zc2 zc1 zc0] logic_out

.ends channel
