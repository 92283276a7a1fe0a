* ============================================================================
* differentiator.spice
* Inverting CR differentiator with gain of five
* ============================================================================

.subckt differentiator in out fb vref_zc ib_diff vdd vss

* ----------------------------------------------------------------------------
* CR network
* ----------------------------------------------------------------------------
* The MIM model scales only its mismatch with mult, so the units are repeated.
* The 340 fF input loads the shaper. With 640 fF the shaper peak ran 2 %
* above its line from 14 fC up.
* The gain of five is a compromise at 1.62 V, where vref_zc leaves 0.9 V
* below the baseline. The 4 MIP first lobe then stays inside that swing with
* the loop closed, and the channel's 0.5 MIP slope at ss_hot stays above
* 5 mV/ns.
* The feedback network returns through fb, which the channel ties to out, so
* the stability bench can open the loop there.
XCIN1    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                 $ ten units against two, gain of five
XCIN2    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCIN3    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCIN4    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCIN5    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCIN6    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCIN7    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCIN8    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCIN9    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCIN10   in     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCF1     fb     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                 $ two units, 69 fF
XCF2     fb     sum    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Rf is drawn as six folded segments. Each extra pair of heads adds about
* 0.7 kohm in simulation, so the schematic lists the segments as drawn.
XRF1     fb     xrf1   vss    sky130_fd_pr__res_high_po w=0.5 l=25        $ 6 x 25 um, 104 kohm at tt, Rf Cf near 7 ns
XRF2     xrf1   xrf2   vss    sky130_fd_pr__res_high_po w=0.5 l=25
XRF3     xrf2   xrf3   vss    sky130_fd_pr__res_high_po w=0.5 l=25
XRF4     xrf3   xrf4   vss    sky130_fd_pr__res_high_po w=0.5 l=25
XRF5     xrf4   xrf5   vss    sky130_fd_pr__res_high_po w=0.5 l=25
XRF6     xrf5   sum    vss    sky130_fd_pr__res_high_po w=0.5 l=25

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Every MOSFET is listed finger by finger as drawn. The models bin on the
* width of each instance, so one wide device misstates the ratios against
* the 2 um reference (the tail ran above 40 uA).
XMPREF     ib_diff ib_diff  vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ ib termination, 10 uA
XMPNB      nbias   ib_diff  vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA into nfet diode
XMNB       nbias   nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ nfet reference, 10 uA
XMNT_1     tail    nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ four reference fingers, 40 uA tail
XMNT_2     tail    nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNT_3     tail    nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNT_4     tail    nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XM1_1      d1      sum      tail    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 20 uA each, small gate keeps the noise gain near ten
XM1_2      d1      sum      tail    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XM1_3      d1      sum      tail    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XM1_4      d1      sum      tail    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2_1      y       vref_zc  tail    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matched to XM1
XM2_2      y       vref_zc  tail    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2_3      y       vref_zc  tail    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2_4      y       vref_zc  tail    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
* The end dummies of the pair share its tail diffusion, so LVS keeps them.
* The other drawn dummies (two pfets on vdd, two resistor segments and the
* MIM ring on vss) have every terminal on one net and are left out here.
XMD1       tail    tail     tail    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ off, gate tied to the tail
XMD2       tail    tail     tail    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XM3_1      d1      d1       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror diode, short L for headroom
XM3_2      d1      d1       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM3_3      d1      d1       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM3_4      d1      d1       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM4_1      y       d1       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror output
XM4_2      y       d1       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM4_3      y       d1       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM4_4      y       d1       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------
XM5_1      out     y        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ carries the 130 uA sink, short L for the second pole
XM5_2      out     y        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM5_3      out     y        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM5_4      out     y        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM5_5      out     y        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM5_6      out     y        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM5_7      out     y        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM5_8      out     y        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM5_9      out     y        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_1   out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 13x, 130 uA slews the 4 MIP first lobe
XMSINK_2   out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_3   out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_4   out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_5   out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_6   out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_7   out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_8   out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_9   out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_10  out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_11  out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_12  out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSINK_13  out     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XCC      out    y      sky130_fd_pr__cap_mim_m3_1 w=6 l=6                 $ 75 fF Miller, loop crossing near 70 MHz

* The stage has no output clamp. A clamp that conducts near the sink's Vdsat
* takes charge past Cf, and moved the 4 MIP crossing 0.15 ns earlier at ss_hot.

.ends differentiator
