* ============================================================================
* comparator.spice
* Continuous-time comparator with armed switching stage
* ============================================================================

.subckt comparator inp inn out en ib vdd vss dvdd dvss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The nfet reference sits on dvss, so its 10 uA runs from vdd to dvss in
* both output states.
XMPREF   ib     ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8   l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58        $ ib termination, 10 uA, wide for tail headroom at 1.62 V
XMPT1    tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=48  l=0.5  ad=13.92 as=13.92 pd=96.58  ps=96.58        $ 6x, 60 uA first tail
XMPT2    tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=48  l=0.5  ad=13.92 as=13.92 pd=96.58  ps=96.58        $ 6x, 60 uA second tail
XMPNB    nbias  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8   l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58        $ 10 uA into nfet diode
XMNB     nbias  nbias  dvss   vss    sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58         $ nfet reference on the stage 3 ground
XMNT3    tail3s nbias  dvss   vss    sky130_fd_pr__nfet_01v8 w=12  l=1    ad=3.48  as=3.48  pd=24.58  ps=24.58        $ 6x, 60 uA third tail

* ----------------------------------------------------------------------------
* Stage 1, pfet pair into resistors
* ----------------------------------------------------------------------------
XM1      a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=48  l=0.5  nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 24 um2 sets the offset, L=0.5 keeps Vsg within 1.62 V
XM2      b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=48  l=0.5  nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ matched to XM1
XR1A     a1     vss    vss    sky130_fd_pr__res_high_po w=1 l=36                                                  $ 12 kohm, 0.32 V common mode, stage gain near 5
XR1B     b1     vss    vss    sky130_fd_pr__res_high_po w=1 l=36                                                  $ matched to XR1A
Cw_a1    a1     vss    3f                                                                                         $ estimated wire load
Cw_b1    b1     vss    3f                                                                                         $ estimated wire load

* ----------------------------------------------------------------------------
* Stage 2, pfet pair into diode plus resistor
* ----------------------------------------------------------------------------
XM3      a2     a1     tail2  tail2  sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=4 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 2.4 um2 for offset, minimum L for speed and Vsg
XM4      b2     b1     tail2  tail2  sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=4 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ matched to XM3
XR2A     a2     ka2    vss    sky130_fd_pr__res_high_po w=1 l=8.3                                                 $ 3 kohm lifts common mode 0.1 V for stage 3
XR2B     b2     kb2    vss    sky130_fd_pr__res_high_po w=1 l=8.3                                                 $ matched to XR2A
XMD2A    ka2    ka2    vss    vss    sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58         $ diode load tracks stage 3 Vgs
XMD2B    kb2    kb2    vss    vss    sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58         $ matched to XMD2A

* ----------------------------------------------------------------------------
* Stage 3, nfet pair with mirror load, on the switching supply
* ----------------------------------------------------------------------------
* Stages 1 and 2 only steer a fixed tail current, so the vdd current does
* not follow the output. With en low the tail is cut and y3 is held at
* dvdd, so out rests low and nothing in the stage moves with the input.
XMEN     tail3  en     tail3s vss    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58         $ tail switch, 8 mV at 60 uA
XM5      y3     a2     tail3  vss    sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=2 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ minimum L for speed, Vgs below the diode load
XM6      k3     b2     tail3  vss    sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=2 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matched to XM5
XMP7     k3     k3     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58         $ mirror diode, 30 uA
XMP8     y3     k3     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58         $ mirror output
XMPHOLD  y3     en     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58         $ holds y3 high while disarmed

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
XMPO     out    y3     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58         $ strong pfet puts the trip near the mirror level
XMNO     out    y3     dvss   vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58         $ weak nfet, trip near 0.95 V so stage 3 swings little

.ends comparator
