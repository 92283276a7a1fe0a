* ============================================================================
* bias.spice
* Front-end currents, Rf gate, references and DAC string ends
* ============================================================================

.subckt bias ibias ib_csa vb_rf ib_sh ib_diff ib_cmp_amp ib_cmp_zc ib_fol1 ib_fol2 ib_fol3 ib_fol4 vb_rf_fb vcm_sh vref_sh vref_zc amp_top amp_bot zc_top zc_bot vdd vss

* ---------------------------------------------------------------- reference
XNref   ibias   ibias   vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA diode, long for matching
XCref   ibias   vss                  sky130_fd_pr__cap_mim_m3_1  w=10    l=10

* ---------------------------------------------------------------- 10 uA sinks
XNcsa   ib_csa     ibias vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsh    ib_sh      ibias vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNdiff  ib_diff    ibias vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmpa  ib_cmp_amp ibias vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmpz  ib_cmp_zc  ibias vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfol1  ib_fol1    ibias vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfol2  ib_fol2    ibias vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfol3  ib_fol3    ibias vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfol4  ib_fol4    ibias vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- Rf gate
* A diode-connected copy of the Rf stack, with its source and n-well on
* vcm_sh, carries a fixed 40 nA. Rf then saturates only above 40 nA and
* its resistance tracks 1/sqrt(2*I*beta) over the corners. The copy's gate
* (vb_rf_fb) is tied to vb_rf at the top level, so the stability bench can
* open the loop there.
XNrfa   rf_p    ibias   vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=5     ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 1 uA, 1/10 of the reference
XPrfd   rf_p    rf_p    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 1 uA diode
XPrfo   rf_n    rf_p    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=4     ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 1 uA copy
XNrfd   rf_n    rf_n    vss     vss     sky130_fd_pr__nfet_01v8     w=20    l=4     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ wide diode, weak inversion
XNrfs   vb_rf   rf_n    vss     vss     sky130_fd_pr__nfet_01v8     w=1.33  l=4     ad=0.39  as=0.39  pd=3.24   ps=3.24    $ 40 nA, low Vdsat for ss_cold headroom
XPm1    rf_r    vb_rf_fb vcm_sh vcm_sh  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4   ad=0.12  as=0.12  pd=1.42   ps=1.42    $ copy of the Rf unit
XPm2    vb_rf   vb_rf_fb rf_r   vcm_sh  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4   ad=0.12  as=0.12  pd=1.42   ps=1.42    $ copy of the Rf unit
XCrf    vb_rf   vss                     sky130_fd_pr__cap_mim_m3_1  w=22    l=22

* ---------------------------------------------------------------- references at 5/9 vdd
XRsh1   vdd     sh1     vss          sky130_fd_pr__res_high_po   w=1     l=152.7                                     $ 50 k units, 4 uA
XRsh2   sh1     sh2     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRsh3   sh2     sh3     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRsh4   sh3     vref_sh vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRsh5   vref_sh sh5     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRsh6   sh5     sh6     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRsh7   sh6     sh7     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRsh8   sh7     sh8     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRsh9   sh8     vss     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XCsh    vref_sh vss                  sky130_fd_pr__cap_mim_m3_1  w=31    l=31

XRzc1   vdd     zc1     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRzc2   zc1     zc2     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRzc3   zc2     zc3     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRzc4   zc3     vref_zc vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRzc5   vref_zc zc5     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRzc6   zc5     zc6     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRzc7   zc6     zc7     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRzc8   zc7     zc8     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XRzc9   zc8     vss     vss          sky130_fd_pr__res_high_po   w=1     l=152.7
XCzc    vref_zc vss                  sky130_fd_pr__cap_mim_m3_1  w=31    l=31

* ---------------------------------------------------------------- DAC string ends
* Sized against 256 DAC units of 214 ohm (w=5.73 l=2.5 at tt).
XRat    vdd     amp_top vss          sky130_fd_pr__res_high_po   w=1     l=397.3                                     $ 129.5 k, 4.67 uA, 1 mV LSB
XRab    amp_bot vss     vss          sky130_fd_pr__res_high_po   w=1     l=618.9                                     $ 201.5 k, bot at vref_sh - 60 mV
XRzt    vdd     zc_top  vss          sky130_fd_pr__res_high_po   w=1     l=969.9                                     $ 315.6 k, 2.33 uA, 0.5 mV LSB
XRzb    zc_bot  vss     vss          sky130_fd_pr__res_high_po   w=1     l=1233.8                                    $ 401.4 k, bot at vref_zc - 64 mV

* The switch trees dump node charge into the strings on every code change.
* These capacitors hold the string ends while it drains, because the end
* resistors alone recover with about 100 ns.
XCat    amp_top vss                  sky130_fd_pr__cap_mim_m3_1  w=31    l=31                                        $ 1.9 pF
XCab    amp_bot vss                  sky130_fd_pr__cap_mim_m3_1  w=31    l=31                                        $ 1.9 pF
XCzt    zc_top  vss                  sky130_fd_pr__cap_mim_m3_1  w=31    l=31                                        $ 1.9 pF
XCzb    zc_bot  vss                  sky130_fd_pr__cap_mim_m3_1  w=31    l=31                                        $ 1.9 pF

.ends bias
