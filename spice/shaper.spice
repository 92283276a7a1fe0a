* ============================================================================
* shaper.spice
* CR-RC shaping amplifier with tracked baseline current
* ============================================================================

.subckt shaper in out fb vcm_sh vref_sh ib_sh servo servo_fb vdd vss

* ---------------------------------------------------------------- bias
XPref   ib_sh   ib_sh   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=4.2   l=1     ad=1.22  as=1.22  pd=8.98   ps=8.98    $ 10 uA diode
XPnb    nb      ib_sh   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=4.2   l=1     ad=1.22  as=1.22  pd=8.98   ps=8.98    $ 10 uA to nfet reference
XNnb    nb      nb      vss     vss     sky130_fd_pr__nfet_01v8     w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 10 uA diode

* ---------------------------------------------------------------- input network
XRd     in      sum     vss             sky130_fd_pr__res_high_po   w=1     l=211.2                                                   $ 69 k, Rd*Cpz sets the CR time constant
Cw_sum  sum     vss     3f   $ estimated wire load

* ---------------------------------------------------------------- amplifier, first stage
XM1     d1      sum     tail    vss     sky130_fd_pr__nfet_01v8_lvt w=10    l=0.5   nf=2    ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 20 uA, small gate for a low noise gain
XM2     out1    vcm_sh  tail    vss     sky130_fd_pr__nfet_01v8_lvt w=10    l=0.5   nf=2    ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 20 uA
XM3     d1      d1      vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5           ad=1.16  as=1.16  pd=8.58   ps=8.58    $ mirror diode
XM4     out1    d1      vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5           ad=1.16  as=1.16  pd=8.58   ps=8.58    $ mirror output
XM5     tail    nb      vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=0.5           ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 40 uA, 4x reference

* ---------------------------------------------------------------- amplifier, second stage
XM6     out     out1    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=30    l=0.5   nf=3    ad=8.7   as=8.7   pd=60.58  ps=60.58   $ 150 uA, 7.5x M4 for zero systematic offset
XM7     out     nb      vss     vss     sky130_fd_pr__nfet_01v8     w=30    l=0.5   nf=3    ad=8.7   as=8.7   pd=60.58  ps=60.58   $ 150 uA, 15x reference
XCc     cc      out1                    sky130_fd_pr__cap_mim_m3_1  w=7     l=7                                                       $ Miller capacitor
XRz     out     cc      vss             sky130_fd_pr__res_high_po   w=1     l=4                                                       $ nulling resistor
Cw_out  out     vss     5f   $ estimated wire load

* ---------------------------------------------------------------- feedback
XCsh    sum     fb                      sky130_fd_pr__cap_mim_m3_1  w=2.83  l=2.83                                                    $ 16 fF, Rsh*Csh with the poly spread gives the RC time
XRsh1   sum     rs1     vss             sky130_fd_pr__res_high_po   w=0.5   l=294.4                                                   $ 193 k units, gain Rsh/Rd near 11
XRsh2   rs1     rs2     vss             sky130_fd_pr__res_high_po   w=0.5   l=294.4
XRsh3   rs2     rs3     vss             sky130_fd_pr__res_high_po   w=0.5   l=294.4
XRsh4   rs3     fb      vss             sky130_fd_pr__res_high_po   w=0.5   l=294.4

* ---------------------------------------------------------------- baseline current
* Rcopy, a copy of Rsh, runs from vcm_sh to zb, which a servo holds at
* vref_sh. Its current is mirrored into sum, so the baseline sits at
* vcm_sh - I*Rsh = vref_sh.
XRc1    vcm_sh  rc1     vss             sky130_fd_pr__res_high_po   w=0.5   l=294.4
XRc2    rc1     rc2     vss             sky130_fd_pr__res_high_po   w=0.5   l=294.4
XRc3    rc2     rc3     vss             sky130_fd_pr__res_high_po   w=0.5   l=294.4
XRc4    rc3     zb      vss             sky130_fd_pr__res_high_po   w=0.5   l=294.4
* The nfet mirror drops about 0.2 V on poly under its source, because the
* mirrored current lands on the virtual ground, where its noise is added to
* the signal unfiltered. The pfet copy drops only 70 mV, since sum sits at
* vcm_sh and at ff_hot that leaves 0.28 V below vdd. With 0.2 V there it
* went into triode and the baseline rose 93 mV.
XNb     zb      servo_fb nb_s   vss     sky130_fd_pr__nfet_01v8     w=0.42  l=8             ad=0.12  as=0.12  pd=1.42   ps=1.42    $ sinks the Rcopy current
XRnb    nb_s    vss     vss             sky130_fd_pr__res_high_po   w=0.35  l=351                                                     $ 327 k, puts the servo output near its diode
XNbc    zd      servo   nbc_s   vss     sky130_fd_pr__nfet_01v8     w=0.42  l=8             ad=0.12  as=0.12  pd=1.42   ps=1.42    $ copy of Nb, long against Vds mismatch
XRnbc   nbc_s   vss     vss             sky130_fd_pr__res_high_po   w=0.35  l=351                                                     $ 327 k
XPzd    zdd     zd      pzd_s   vdd     sky130_fd_pr__pfet_01v8_lvt w=8     l=4             ad=2.32  as=2.32  pd=16.58  ps=16.58   $ diode through Rx
XRpzd   vdd     pzd_s   vss             sky130_fd_pr__res_high_po   w=0.35  l=128                                                     $ 120 k, 70 mV at 0.55 uA
XPac    sum     zd      pac_s   vdd     sky130_fd_pr__pfet_01v8_lvt w=8     l=4             ad=2.32  as=2.32  pd=16.58  ps=16.58   $ copy into sum, saturated at ff_hot
XRpac   vdd     pac_s   vss             sky130_fd_pr__res_high_po   w=0.35  l=127                                                     $ 119 k, trimmed for the copy

* Rx lowers the diode's drain toward the sum node's, so the pair sees
* similar Vsd. The copy error would otherwise shift the baseline by mV.
* Near 310 k the copy reaches its triode edge at ff_hot.
XRx     zdd     zd      vss             sky130_fd_pr__res_high_po   w=0.35  l=360                                                     $ 336 k
XCbg    servo   vss                     sky130_fd_pr__cap_mim_m3_1  w=27    l=27                                                      $ 1.5 pF, dominant pole
Cw_zb   zb      vss     3f   $ estimated wire load

* zb servo, holds zb at vref_sh. Its output servo reaches XNb through
* servo_fb, which the top level ties to it, so the stability bench can open
* the loop there.
XNsb1   sb1     zb      sbt     vss     sky130_fd_pr__nfet_01v8_lvt w=2     l=1             ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 1 uA
XNsb2   servo   vref_sh sbt     vss     sky130_fd_pr__nfet_01v8_lvt w=2     l=1             ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 1 uA
XPsb1   sb1     sb1     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=1     l=2             ad=0.29  as=0.29  pd=2.58   ps=2.58
XPsb2   servo   sb1     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=1     l=2             ad=0.29  as=0.29  pd=2.58   ps=2.58
XNsbt   sbt     nb      vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=2.5           ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 2 uA tail

.ends shaper
