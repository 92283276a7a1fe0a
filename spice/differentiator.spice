* ============================================================================
* differentiator.spice
* Inverting CR differentiator with gain of eight
* ============================================================================

.subckt differentiator in out fb vref_zc ib_diff vdd vss

* ----------------------------------------------------------------------------
* CR network
* ----------------------------------------------------------------------------
* The MIM model scales only its mismatch with mult, so the units are repeated.
* The 320 fF input loads the shaper. With 640 fF the shaper peak ran 2 %
* above its line from 14 fC up, where this stage's first lobe clamps.
* The feedback network returns through fb, which the channel ties to out, so
* the stability bench can open the loop there.
XCIN1    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45                                  $ eight units, gain set by the unit ratio
XCIN2    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XCIN3    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XCIN4    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XCIN5    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XCIN6    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XCIN7    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XCIN8    in     sum    sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XCF      fb     sum    sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45                               $ one unit, 40 fF
XRF      fb     sum    vss    sky130_fd_pr__res_high_po w=0.5 l=240                          $ 158 kohm, Rf*Cf = 6.3 ns
Cw_sum   sum    vss    4f                                                                    $ estimated wire load
Cw_out   out    vss    5f                                                                    $ estimated wire load
Cw_fb    fb     vss    2f                                                                    $ estimated wire load

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPREF   ib_diff ib_diff vdd  vdd    sky130_fd_pr__pfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ ib termination, 10 uA
XMPNB    nbias  ib_diff vdd   vdd    sky130_fd_pr__pfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA into nfet diode
XMNB     nbias  nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ nfet reference, 10 uA
XMNT     tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=8  l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 4x, 40 uA tail

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XM1      d1     sum    tail   vss    sky130_fd_pr__nfet_01v8 w=8  l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 20 uA each, small gate keeps the noise gain near ten
XM2      y      vref_zc tail  vss    sky130_fd_pr__nfet_01v8 w=8  l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matched to XM1
XM3      d1     d1     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4  l=0.25 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ mirror diode, short L for headroom
XM4      y      d1     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4  l=0.25 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ mirror output

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------
XM5      out    y      vdd    vdd    sky130_fd_pr__pfet_01v8 w=26 l=0.25 ad=7.54  as=7.54  pd=52.58 ps=52.58  $ 6.5x XM4, 130 uA
XMSINK   out    nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=26 l=0.5  ad=7.54  as=7.54  pd=52.58 ps=52.58  $ 13x, 130 uA slews the 4 MIP first lobe
XCC      out    y      sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                    $ 35 fF Miller, loop crossing near 200 MHz

* Clamp the first lobe through the feedback path so the loop stays closed
* when the sink reaches its Vdsat.
XMCLAMP  sum    nbias  fb     vss    sky130_fd_pr__nfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gate at the sink bias, turns on near the sink Vdsat

.ends differentiator
