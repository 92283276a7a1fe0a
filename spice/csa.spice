* ============================================================================
* csa.spice
* Folded-cascode charge amplifier with pole-zero network
* ============================================================================

.subckt csa in test_in out fb pz vcm_sh vcm_fb vb_rf ib_csa vdd_csa vdd vss

* ---------------------------------------------------------------- bias
XPref   ib_csa  ib_csa  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=4      l=1             ad=1.16     as=1.16     pd=8.58      ps=8.58      $ 10 uA diode
XPsink  sink_d  ib_csa  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=9.4    l=1             ad=2.726    as=2.726    pd=19.38     ps=19.38     $ 23.5 uA to sink reference
XNsref  sink_d  sink_d  sref_s  vss     sky130_fd_pr__nfet_01v8      w=4.5    l=0.5           ad=1.305    as=1.305    pd=9.58      ps=9.58      $ 1/80 of the sink
XRsref  sref_s  vss     vss             sky130_fd_pr__res_high_po    w=1      l=55                                                    $ 18.2 k, 80x the sink resistor
XNlb    load_d  sink_b  lb_s    vss     sky130_fd_pr__nfet_01v8      w=4.09   l=1             ad=1.186    as=1.186    pd=8.76      ps=8.76      $ 10 uA, 1/176 of the sink
XRlb    lb_s    vss     vss             sky130_fd_pr__res_high_po    w=1      l=122.2                                                 $ 40 k, 176x the sink resistor
XPlb    load_d  load_d  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=160    l=8     nf=4    ad=46.4     as=46.4     pd=320.58    ps=320.58    $ 1/3 of the load
XNib    ic_d    sink_b  ib_s    vss     sky130_fd_pr__nfet_01v8      w=4.09   l=1             ad=1.186    as=1.186    pd=8.76      ps=8.76      $ 10 uA for the input cascode bias
XRibs   ib_s    vss     vss             sky130_fd_pr__res_high_po    w=1      l=122.2                                                 $ 40 k
XPicd   ic_d    ic_d    ic_s    vdd_csa sky130_fd_pr__pfet_01v8_lvt  w=3.5    l=0.35          ad=1.015    as=1.015    pd=7.58      ps=7.58      $ cascode density at 10 uA
XRic    vdd_csa ic_s    vss             sky130_fd_pr__res_high_po    w=1      l=152                                                   $ 50 k, input pair Vsd near 0.5 V, where its gds is low

* Fold cascode gate. A diode copy of the cascode sits on a resistor, so the
* fold node follows the sink's own poly drop across the corners.
XPcb    cb_d    ib_csa  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=4      l=1             ad=1.16     as=1.16     pd=8.58      ps=8.58      $ 10 uA
XNcd    cb_d    cb_d    cb_s    vss     sky130_fd_pr__nfet_01v8      w=8      l=0.5           ad=2.32     as=2.32     pd=16.58     ps=16.58     $ cascode density at 10 uA
XRcb    cb_s    vss     vss             sky130_fd_pr__res_high_po    w=1      l=250                                                   $ fold about 0.3 V above the sink source
XRcbf   cb_d    cas_b   vss             sky130_fd_pr__res_high_po    w=0.35   l=1000                                                  $ 0.93 M, filters the diode and resistor noise
XCcb    cas_b   vss                     sky130_fd_pr__cap_mim_m3_1   w=32     l=32                                                    $ 2 pF

* The sink and load gates are filtered, because the reference
* diodes' noise would otherwise reach the input multiplied by the mirror
* ratio. The capacitors also hold the gates against the drain overlap.
XRsf    sink_d  sink_b  vss             sky130_fd_pr__res_high_po    w=0.35   l=1000                                                  $ 0.93 M, corner near 15 kHz with the sink gate
XCsf    sink_b  vss                     sky130_fd_pr__cap_mim_m3_1   w=50     l=50                                                    $ 5 pF
XRlf    load_d  load_b  vss             sky130_fd_pr__res_high_po    w=0.5    l=80                                                    $ 50 k
XClf    load_b  vdd                     sky130_fd_pr__cap_mim_m3_1   w=50     l=50                                                    $ 5 pF
XRicf   ic_d    vb_ic   vss             sky130_fd_pr__res_high_po    w=0.35   l=1000                                                  $ 0.93 M, input cascode gate
XCicf   vb_ic   vdd_csa                 sky130_fd_pr__cap_mim_m3_1   w=32     l=32                                                    $ 2 pF

* ---------------------------------------------------------------- input branch on vdd_csa
* LVT input devices keep the output DC near 1 V at ss_cold, which the
* Rf gate replica needs for headroom.
XPin1   drn     in      vdd_csa vdd_csa sky130_fd_pr__pfet_01v8_lvt  w=1000   l=0.5   nf=100  ad=290      as=290      pd=2000.58   ps=2000.58   $ 0.46 mA, moderate inversion for gm/Id
XPin2   drn     in      vdd_csa vdd_csa sky130_fd_pr__pfet_01v8_lvt  w=1000   l=0.5   nf=100  ad=290      as=290      pd=2000.58   ps=2000.58   $ 0.46 mA
XPin3   drn     in      vdd_csa vdd_csa sky130_fd_pr__pfet_01v8_lvt  w=1000   l=0.5   nf=100  ad=290      as=290      pd=2000.58   ps=2000.58   $ 0.46 mA
XPin4   drn     in      vdd_csa vdd_csa sky130_fd_pr__pfet_01v8_lvt  w=1000   l=0.5   nf=100  ad=290      as=290      pd=2000.58   ps=2000.58   $ 0.46 mA

* The input cascode takes the pair's output conductance and drain
* capacitance off the fold node.
XPic1   fold    vb_ic   drn     vdd_csa sky130_fd_pr__pfet_01v8_lvt  w=250    l=0.35  nf=25   ad=72.5     as=72.5     pd=500.58    ps=500.58    $ 0.86 mA, narrow for a small fold node
XPic2   fold    vb_ic   drn     vdd_csa sky130_fd_pr__pfet_01v8_lvt  w=250    l=0.35  nf=25   ad=72.5     as=72.5     pd=500.58    ps=500.58    $ 0.86 mA, narrow for a small fold node

* ---------------------------------------------------------------- folded branch
* No booster on the fold node. Its loop rang near 125 MHz, and with the
* strip open the main loop then crossed above the fold pole. A short sink
* and a weak-inversion cascode keep the fold pole above the no-detector
* crossing instead.
* At ff_hot (1.62 V) only 0.28 V remain above the output DC, so the load is
* one long pfet at 30 uA. A cascoded load went into triode there and its
* channel capacitance landed on the output.
* The sink gate follows the input through XCsg above about 17 kHz, so the
* sink's current adds to the input transconductance, and its noise is
* divided by the sum. Its DC still comes from the mirror, through XRsg.
XNsink  fold    sink_g  sink_s  vss     sky130_fd_pr__nfet_01v8      w=360    l=0.5   nf=45   ad=104.4    as=104.4    pd=720.58    ps=720.58    $ 1.73 mA, short for a small fold node
XRsink  sink_s  vss     vss             sky130_fd_pr__res_high_po    w=20     l=12.9                                                  $ 227 ohm, sets the sink noise
XCsg    in      sink_g                  sky130_fd_pr__cap_mim_m3_1   w=50     l=50                                                    $ 5 pF
XRsg    sink_b  sink_g  vss             sky130_fd_pr__res_high_po    w=0.35   l=2000                                                  $ 1.86 M, corner near 17 kHz
XNcas   out     cas_b   fold    vss     sky130_fd_pr__nfet_01v8      w=40     l=0.5   nf=4    ad=11.6     as=11.6     pd=80.58     ps=80.58     $ 30 uA, weak inversion, small source area
XPload  out     load_b  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=480    l=8     nf=24   ad=139.2    as=139.2    pd=960.58    ps=960.58    $ 30 uA, long for ro in 0.28 V
Cw_fold fold    vss     5f    $ estimated wire load
Cw_drn  drn     vss     5f    $ estimated wire load
Cw_cas  cas_b   vss     3f    $ estimated wire load
Cw_out  out     vss     5f    $ estimated wire load
Cw_in   in      vss     5f    $ estimated wire load
Cw_fb   fb      vss     3f    $ estimated wire load
Cw_pz   pz      vss     3f    $ estimated wire load

* ---------------------------------------------------------------- feedback
XCf     in      fb                      sky130_fd_pr__cap_mim_m3_1   w=9.85   l=9.85                                                  $ 200 fF
XCtest  test_in in                      sky130_fd_pr__cap_mim_m3_1   w=6.97   l=6.97                                                  $ 100 fF
* Rf is a stack of two small PMOS units in their own n-well, tied to in.
* Small units keep the gate load on fb near 25 fF.
XRf1    rf_m    vb_rf   in      in      sky130_fd_pr__pfet_01v8_lvt  w=0.42   l=8.4           ad=0.122    as=0.122    pd=1.42      ps=1.42      $ W/L of the bias replica
XRf2    fb      vb_rf   rf_m    in      sky130_fd_pr__pfet_01v8_lvt  w=0.42   l=8.4           ad=0.122    as=0.122    pd=1.42      ps=1.42      $ unit

* ---------------------------------------------------------------- pole-zero network
* Cpz and Rpz are exact copies of Cf and the Rf stack, n-well on pz.
XCpz    out     pz                      sky130_fd_pr__cap_mim_m3_1   w=9.85   l=9.85                                                  $ 200 fF
XRp1    pz_m    vb_rf   pz      pz      sky130_fd_pr__pfet_01v8_lvt  w=0.42   l=8.4           ad=0.122    as=0.122    pd=1.42      ps=1.42      $ copy of the Rf unit
XRp2    out     vb_rf   pz_m    pz      sky130_fd_pr__pfet_01v8_lvt  w=0.42   l=8.4           ad=0.122    as=0.122    pd=1.42      ps=1.42      $ copy of the Rf unit

* ---------------------------------------------------------------- replica for vcm_sh
* A 1/40 copy of the amplifier with its output on its own input gives the
* output DC at the same current densities. The loop closes at the top level
* (vcm_fb to vcm_sh), so the stability bench can open it there.
XPrep   drn_r   vcm_fb  vdd_csa vdd_csa sky130_fd_pr__pfet_01v8_lvt  w=100    l=0.5   nf=10   ad=29       as=29       pd=200.58    ps=200.58    $ 46 uA, 1/40 of input
XPicr   fold_r  vb_ic   drn_r   vdd_csa sky130_fd_pr__pfet_01v8_lvt  w=12.5   l=0.35  nf=2    ad=3.625    as=3.625    pd=25.58     ps=25.58     $ 1/40 of input cascode
* vcm_sh sources about 1 uA into the shaper's baseline copy, more than a
* 1/40 load carries, so the load and the sink both carry 3 uA more than
* their share. The input still runs at 1/40 and sets the same Vsg.
XNsrep  fold_r  sink_b  srep_s  vss     sky130_fd_pr__nfet_01v8      w=9.58   l=0.5           ad=2.778    as=2.778    pd=19.74     ps=19.74     $ 1/40 of sink plus 3 uA
XRsrep  srep_s  vss     vss             sky130_fd_pr__res_high_po    w=1      l=26.1                                                  $ 8.76 k, scaled with the sink width
XNcrep  vcm_sh  cas_b   fold_r  vss     sky130_fd_pr__nfet_01v8      w=1      l=0.5           ad=0.29     as=0.29     pd=2.58      ps=2.58      $ 1/40 of cascode, weak inversion
XPlrep  vcm_sh  load_b  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=60     l=8     nf=5    ad=17.4     as=17.4     pd=120.58    ps=120.58    $ 5/40 of load, 3.75 uA
XCvcm   vcm_sh  vss                     sky130_fd_pr__cap_mim_m3_1   w=44     l=44                                                    $ 4 pF, dominant pole of the replica loop

.ends csa
