* ============================================================================
* csa.spice
* Folded-cascode charge amplifier with pole-zero network
* ============================================================================

.subckt csa in test_in out fb pz vcm_sh vb_rf ib_csa vdd_csa vdd vss

* ---------------------------------------------------------------- bias
XPref   ib_csa  ib_csa  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=4     l=1             ad=1.16   as=1.16   pd=8.58    ps=8.58    $ 10 uA diode
XPsink  sink_d  ib_csa  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=9.4   l=1             ad=2.73   as=2.73   pd=19.38   ps=19.38   $ 23.5 uA to sink reference
XNsref  sink_d  sink_d  sref_s  vss     sky130_fd_pr__nfet_01v8     w=9     l=1             ad=2.61   as=2.61   pd=18.58   ps=18.58   $ 1/80 of the sink
XRsref  sref_s  vss     vss             sky130_fd_pr__res_high_po   w=1     l=55                                                        $ 18.2 k, 80x the sink resistor
XNlb    load_d  sink_b  lb_s    vss     sky130_fd_pr__nfet_01v8     w=4.09  l=1             ad=1.19   as=1.19   pd=8.76    ps=8.76    $ 10 uA, 1/176 of the sink
XRlb    lb_s    vss     vss             sky130_fd_pr__res_high_po   w=1     l=122.2                                                     $ 40 k, 176x the sink resistor
XPlb    load_d  load_d  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=40    l=4     nf=4    ad=11.6   as=11.6   pd=80.58   ps=80.58   $ 1/6 of the load
XNpb    pc_b    sink_b  pb_s    vss     sky130_fd_pr__nfet_01v8     w=4.09  l=1             ad=1.19   as=1.19   pd=8.76    ps=8.76    $ 10 uA
XRpbs   pb_s    vss     vss             sky130_fd_pr__res_high_po   w=1     l=122.2                                                     $ 40 k
XPpb    pc_b    pc_b    pc_r    vdd     sky130_fd_pr__pfet_01v8_lvt w=20    l=2             ad=5.8    as=5.8    pd=40.58   ps=40.58   $ cascode density at 10 uA
XRpb    vdd     pc_r    vss             sky130_fd_pr__res_high_po   w=1     l=60                                                        $ 20 k, 0.2 V across the load
XCpc    pc_b    vdd                     sky130_fd_pr__cap_mim_m3_1  w=40    l=40                                                        $ 3.2 pF
XNib    ic_d    sink_b  ib_s    vss     sky130_fd_pr__nfet_01v8     w=4.09  l=1             ad=1.19   as=1.19   pd=8.76    ps=8.76    $ 10 uA for the input cascode bias
XRibs   ib_s    vss     vss             sky130_fd_pr__res_high_po   w=1     l=122.2                                                     $ 40 k
XPicd   ic_d    ic_d    ic_s    vdd_csa sky130_fd_pr__pfet_01v8_lvt w=3.5   l=0.35          ad=1.02   as=1.02   pd=7.58    ps=7.58    $ cascode density at 10 uA
XRic    vdd_csa ic_s    vss             sky130_fd_pr__res_high_po   w=1     l=91.4                                                      $ 30 k, input pair Vsd near 0.3 V

* The sink and load gates are filtered, because the reference
* diodes' noise would otherwise reach the input multiplied by the mirror
* ratio. The capacitors also hold the gates against the drain overlap.
XRsf    sink_d  sink_b  vss             sky130_fd_pr__res_high_po   w=0.35  l=1000                                                      $ 0.93 M, corner near 15 kHz with the sink gate
XCsf    sink_b  vss                     sky130_fd_pr__cap_mim_m3_1  w=50    l=50                                                        $ 5 pF
XRlf    load_d  load_b  vss             sky130_fd_pr__res_high_po   w=0.5   l=80                                                        $ 50 k
XClf    load_b  vdd                     sky130_fd_pr__cap_mim_m3_1  w=50    l=50                                                        $ 5 pF
XRbf    ib_csa  ib_f    vss             sky130_fd_pr__res_high_po   w=0.35  l=1000                                                      $ 0.93 M, booster load gate
XCbf    ib_f    vdd                     sky130_fd_pr__cap_mim_m3_1  w=32    l=32                                                        $ 2 pF
XRicf   ic_d    vb_ic   vss             sky130_fd_pr__res_high_po   w=0.35  l=1000                                                      $ 0.93 M, input cascode gate
XCicf   vb_ic   vdd_csa                 sky130_fd_pr__cap_mim_m3_1  w=32    l=32                                                        $ 2 pF

* ---------------------------------------------------------------- input branch on vdd_csa
* LVT input devices keep the output DC near 1 V at ss_cold, which the
* Rf gate replica needs for headroom.
XPin1   drn     in      vdd_csa vdd_csa sky130_fd_pr__pfet_01v8_lvt w=1000  l=0.5   nf=100  ad=290    as=290    pd=2000.58 ps=2000.58 $ 0.46 mA, moderate inversion for gm/Id
XPin2   drn     in      vdd_csa vdd_csa sky130_fd_pr__pfet_01v8_lvt w=1000  l=0.5   nf=100  ad=290    as=290    pd=2000.58 ps=2000.58 $ 0.46 mA
XPin3   drn     in      vdd_csa vdd_csa sky130_fd_pr__pfet_01v8_lvt w=1000  l=0.5   nf=100  ad=290    as=290    pd=2000.58 ps=2000.58 $ 0.46 mA
XPin4   drn     in      vdd_csa vdd_csa sky130_fd_pr__pfet_01v8_lvt w=1000  l=0.5   nf=100  ad=290    as=290    pd=2000.58 ps=2000.58 $ 0.46 mA

* The input cascode takes the pair's output conductance and drain
* capacitance off the fold node, where the booster's noise voltage would
* turn them into an input current.
XPic1   fold    vb_ic   drn     vdd_csa sky130_fd_pr__pfet_01v8_lvt w=250   l=0.35  nf=25   ad=72.5   as=72.5   pd=500.58  ps=500.58  $ 0.92 mA, pole near 0.6 GHz
XPic2   fold    vb_ic   drn     vdd_csa sky130_fd_pr__pfet_01v8_lvt w=250   l=0.35  nf=25   ad=72.5   as=72.5   pd=500.58  ps=500.58  $ 0.92 mA

* ---------------------------------------------------------------- folded branch
* The branch runs at only 50 uA, so the load pair fits in the 0.42 V
* between vdd and the output DC. The regulated nfet cascode keeps the fold
* pole high at that current and lifts the nfet side above 5 MOhm.
* The sink drops 0.4 V on poly under its source. A bare nfet in this
* headroom makes about as much noise as the input pair.
XNsink  fold    sink_b  sink_s  vss     sky130_fd_pr__nfet_01v8     w=720   l=1     nf=90   ad=208.8  as=208.8  pd=1440.58 ps=1440.58 $ 1.88 mA, wide for Vds above Vdsat at ss_hot
XRsink  sink_s  vss     vss             sky130_fd_pr__res_high_po   w=20    l=12.9                                                      $ 227 ohm, sets the sink noise
XNcas   out     cas_b   fold    vss     sky130_fd_pr__nfet_01v8     w=40    l=2     nf=4    ad=11.6   as=11.6   pd=80.58   ps=80.58   $ 50 uA cascode, long for gm*ro
XNbst   cas_b   fold    vss     vss     sky130_fd_pr__nfet_01v8     w=48    l=1     nf=4    ad=13.92  as=13.92  pd=96.58   ps=96.58   $ booster, its Vgs puts the fold node near 0.65 V
XPbl    cas_b   ib_f    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=48    l=2     nf=4    ad=13.92  as=13.92  pd=96.58   ps=96.58   $ 60 uA booster load, sets the fold pole and booster noise
XPpc    out     pc_b    load_c  vdd     sky130_fd_pr__pfet_01v8_lvt w=120   l=2     nf=12   ad=34.8   as=34.8   pd=240.58  ps=240.58  $ 50 uA load cascode, weak inversion
XPload  load_c  load_b  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=240   l=4     nf=24   ad=69.6   as=69.6   pd=480.58  ps=480.58  $ 50 uA, long for ro at a 0.18 V drop
Cw_fold fold    vss     5f   $ estimated wire load
Cw_drn  drn     vss     5f   $ estimated wire load
Cw_cas  cas_b   vss     3f   $ estimated wire load
Cw_out  out     vss     5f   $ estimated wire load
Cw_in   in      vss     5f   $ estimated wire load
Cw_fb   fb      vss     3f   $ estimated wire load
Cw_pz   pz      vss     3f   $ estimated wire load

* ---------------------------------------------------------------- feedback
XCf     in      fb                      sky130_fd_pr__cap_mim_m3_1  w=9.85  l=9.85                                                      $ 200 fF
XCtest  test_in in                      sky130_fd_pr__cap_mim_m3_1  w=6.97  l=6.97                                                      $ 100 fF
* Rf is a stack of two small PMOS units in their own n-well, tied to in.
* Small units keep the gate load on fb near 25 fF.
XRf1    rf_m    vb_rf   in      in      sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4           ad=0.12   as=0.12   pd=1.42    ps=1.42    $ W/L of the bias replica
XRf2    fb      vb_rf   rf_m    in      sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4           ad=0.12   as=0.12   pd=1.42    ps=1.42    $ unit

* ---------------------------------------------------------------- pole-zero network
* Cpz and Rpz are exact copies of Cf and the Rf stack, n-well on pz.
XCpz    out     pz                      sky130_fd_pr__cap_mim_m3_1  w=9.85  l=9.85                                                      $ 200 fF
XRp1    pz_m    vb_rf   pz      pz      sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4           ad=0.12   as=0.12   pd=1.42    ps=1.42    $ copy of the Rf unit
XRp2    out     vb_rf   pz_m    pz      sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4           ad=0.12   as=0.12   pd=1.42    ps=1.42    $ copy of the Rf unit

* ---------------------------------------------------------------- replica for vcm_sh
* A 1/40 copy of the amplifier with its output on its own input gives the
* output DC at the same current densities.
XPrep   drn_r   vcm_sh  vdd_csa vdd_csa sky130_fd_pr__pfet_01v8_lvt w=100   l=0.5   nf=10   ad=29     as=29     pd=200.58  ps=200.58  $ 46 uA, 1/40 of input
XPicr   fold_r  vb_ic   drn_r   vdd_csa sky130_fd_pr__pfet_01v8_lvt w=12.5  l=0.35  nf=2    ad=3.63   as=3.63   pd=25.58   ps=25.58   $ 1/40 of input cascode
XNsrep  fold_r  sink_b  srep_s  vss     sky130_fd_pr__nfet_01v8     w=18    l=1             ad=5.22   as=5.22   pd=36.58   ps=36.58   $ 1/40 of sink
XRsrep  srep_s  vss     vss             sky130_fd_pr__res_high_po   w=1     l=27.8                                                      $ 9.33 k, 40x the sink resistor plus the replica trim
XNcrep  vcm_sh  cas_b   fold_r  vss     sky130_fd_pr__nfet_01v8     w=1     l=2             ad=0.29   as=0.29   pd=2.58    ps=2.58    $ 1/40 of cascode
XPcrep  vcm_sh  pc_b    lrep    vdd     sky130_fd_pr__pfet_01v8_lvt w=3     l=2             ad=0.87   as=0.87   pd=6.58    ps=6.58    $ 1/40 of load cascode
XPlrep  lrep    load_b  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=6     l=4             ad=1.74   as=1.74   pd=12.58   ps=12.58   $ 1/40 of load
XCvcm   vcm_sh  vss                     sky130_fd_pr__cap_mim_m3_1  w=44    l=44                                                        $ 4 pF, dominant pole of the replica loop

.ends csa
