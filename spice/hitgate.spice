* ============================================================================
* hitgate.spice
* Held zero-cross state, arming and hit output
* ============================================================================

.subckt hitgate amp zc cal_done hit_n arm vss dvdd dvss

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
XMPAMPB  ampb    amp      dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ unit inverter
XMNAMPB  ampb    amp      dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPCALB  calb    cal_done dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNCALB  calb    cal_done dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPZCB   zcb     zc       dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNZCB   zcb     zc       dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Arming
* ----------------------------------------------------------------------------
* arm = amps or not cal_done. It enables the zero-cross comparator's
* switching stage, so nothing on the zero-cross path moves at rest after
* calibration.
XMPARM1  arm     ampsb    dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-input NAND
XMPARM2  arm     cal_done dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNARM1  arm     ampsb    armx   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked nfets doubled
XMNARM2  armx    cal_done dvss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Amplitude window
* ----------------------------------------------------------------------------
* rca1 is amp delayed on both edges by the RC, 4.4 to 5.9 ns at tt and
* 2.6 ns on the falling edge at ff_cold. It is the flip-flop's data, so a
* zero-cross edge sets the hit only once the first lobe has held zc low, and
* still sets it when a 0.5 MIP pulse under a 0.4 MIP threshold ends just
* before the crossing. amps (amp or rca1) extends the hit, the clear and the
* arming over the same window.
XRAD     ampb    rca      vss          sky130_fd_pr__res_high_po  w=0.35 l=107              $ 100 kohm
XCAD     rca     dvss                  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5               $ 60 fF, tau 6 ns
XMPRCA1  rca1    rca      dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ squares the slow RC edge
XMNRCA1  rca1    rca      dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPRCA2  rca2    rca1     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNRCA2  rca2    rca1     dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPAMPS1 amps    ampb     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two-input NAND
XMPAMPS2 amps    rca2     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNAMPS1 amps    ampb     ampsx  vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked nfets doubled
XMNAMPS2 ampsx   rca2     dvss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPAMPSB ampsb   amps     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ unit inverter
XMNAMPSB ampsb   amps     dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Calibration hold-off
* ----------------------------------------------------------------------------
* The clear is released about 25 ns after cal_done rises. The search leaves
* both comparators near their trip points, and the apply step takes a few ns
* to pull amp low, so a zero-cross edge in that time must not set the hit.
XRCD     calb    rcd      vss          sky130_fd_pr__res_high_po  w=0.35 l=321              $ 300 kohm
XCCD     rcd     dvss                  sky130_fd_pr__cap_mim_m3_1 w=8 l=8                   $ 130 fF, tau 38 ns
XMPCD1   cald    rcd      dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ squares the slow RC edge
XMNCD1   cald    rcd      dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPCD2   caldb   cald     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNCD2   caldb   cald     dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Long zero-cross low
* ----------------------------------------------------------------------------
* zclong rises when zc has been low for about 11 ns and falls with zc. It
* clears the held state for a charge that piles up while amp is still high,
* whose first lobe holds zc low for 20 ns or more. Noise at the end of a
* 0.5 MIP pulse held zc low for 8.2 ns at ss_hot, and a 3 ns filter let
* that clear the hit and set it again. XMNRZ empties the RC as soon as zc
* rises, so the filter always times one low stretch of zc from its start.
XRZL     zcb     rcz      vss          sky130_fd_pr__res_high_po  w=0.35 l=257              $ 240 kohm
XCZL     rcz     dvss                  sky130_fd_pr__cap_mim_m3_1 w=5 l=5                   $ 50 fF, tau 12 ns
XMNRZ    rcz     zc       dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ fast reset of the RC
XMPRCZ1  rcz1    rcz      dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ squares the slow RC edge
XMNRCZ1  rcz1    rcz      dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPZCLA  zclx    zc       dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMPZCLB  zclong  rcz1     zclx   dvdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNZCLA  zclong  zc       dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMNZCLB  zclong  rcz1     dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Clear
* ----------------------------------------------------------------------------
* rstb = amps and cald and not zclong
XMPRS1   rsx1    ampsb    dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  $ three stacked pfets tripled
XMPRS2   rsx2    caldb    rsx1   dvdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XMPRS3   rstb    zclong   rsx2   dvdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XMNRS1   rstb    ampsb    dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMNRS2   rstb    caldb    dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMNRS3   rstb    zclong   dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPRST   rst     rstb     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNRST   rst     rstb     dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* The clock edge must trail the clear release, so a zc edge that ends
* zclong still clocks a cleared flip-flop. The MIM load on ck2 adds about
* 0.3 ns because the three-pfet stack in the clear NOR rises slowly.
XMPCK1   ck1     zc       dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ unit inverter chain
XMNCK1   ck1     zc       dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPCK2   ck2     ck1      dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNCK2   ck2     ck1      dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XCCK     ck2     dvss                  sky130_fd_pr__cap_mim_m3_1 w=3 l=3                   $ 18 fF clock skew load
XMPCK3   ck3     ck2      dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNCK3   ck3     ck2      dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPCK4   ck4     ck3      dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNCK4   ck4     ck3      dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPCK5   clkb    ck4      dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNCK5   clkb    ck4      dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPCK6   clk     clkb     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNCK6   clk     clkb     dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Flip-flop
* ----------------------------------------------------------------------------
XMNTG1   rca1    clkb     m      vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum transmission gate
XMPTG1   rca1    clk      m      dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPMBA   mb      m        dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ master with clear
XMPMBB   mb      rstb     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNMBA   mb      m        mbx    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNMBB   mbx     rstb     dvss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPMF    mf      mb       dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNMF    mf      mb       dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMNTG2   mf      clk      m      vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPTG2   mf      clkb     m      dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNTG3   mb      clk      s      vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPTG3   mb      clkb     s      dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPHLDA  hldx    s        dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ slave with clear
XMPHLDB  held    rst      hldx   dvdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNHLDA  held    s        dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMNHLDB  held    rst      dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPSF    sf      held     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNSF    sf      held     dvss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMNTG4   sf      clkb     s      vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMPTG4   sf      clk      s      dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Cw_clk   clk     vss      3f                                                                   $ estimated wire load
Cw_clkb  clkb    vss      3f                                                                   $ estimated wire load

* ----------------------------------------------------------------------------
* Hit output
* ----------------------------------------------------------------------------
XMPH1    hn3     amps     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ three-input NAND, nfets tripled
XMPH2    hn3     held     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPH3    hn3     cal_done dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNH1    hn3     amps     hx1    vss   sky130_fd_pr__nfet_01v8 w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMNH2    hx1     held     hx2    vss   sky130_fd_pr__nfet_01v8 w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMNH3    hx2     cal_done dvss   vss   sky130_fd_pr__nfet_01v8 w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMPHA    hitp    hn3      dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ fanout of four into the driver
XMNHA    hitp    hn3      dvss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPHD    hit_n   hitp     dvdd   dvdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15  ad=1.74   as=1.74   pd=12.58 ps=12.58 $ driver for 20 fF
XMNHD    hit_n   hitp     dvss   vss   sky130_fd_pr__nfet_01v8 w=3    l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58

.ends hitgate
