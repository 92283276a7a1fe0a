* ============================================================================
* comparator.spice
* Continuous-time comparator with armed switching stage
* ============================================================================

.subckt comparator inp inn out en ib vdd vss dvdd dvss

* Every MOSFET is listed finger by finger as drawn, because the models bin on
* the width of each instance. Dummies that share a device's diffusion are kept
* by LVS and are listed. Those with every terminal on vdd or vss (the bias
* row's ends and the resistor array's spare rows) are left out.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The nfet reference sits on dvss, so its 10 uA runs from vdd to dvss in
* both output states.
XMPREF_1   ib     ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ ib termination, 10 uA, wide for tail headroom at 1.62 V
XMPREF_2   ib     ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_1    tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 6x, 60 uA first tail
XMPT1_2    tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_3    tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_4    tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_5    tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_6    tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_7    tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_8    tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_9    tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_10   tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_11   tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT1_12   tail1  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_1    tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 6x, 60 uA second tail
XMPT2_2    tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_3    tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_4    tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_5    tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_6    tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_7    tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_8    tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_9    tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_10   tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_11   tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPT2_12   tail2  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPNB_1    nbias  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 10 uA into nfet diode
XMPNB_2    nbias  ib     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNB       nbias  nbias  dvss   vss    sky130_fd_pr__nfet_01v8 w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ nfet reference on the stage 3 ground
XMNT3_1    tail3s nbias  dvss   vss    sky130_fd_pr__nfet_01v8 w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 6x, 60 uA third tail
XMNT3_2    tail3s nbias  dvss   vss    sky130_fd_pr__nfet_01v8 w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNT3_3    tail3s nbias  dvss   vss    sky130_fd_pr__nfet_01v8 w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNT3_4    tail3s nbias  dvss   vss    sky130_fd_pr__nfet_01v8 w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNT3_5    tail3s nbias  dvss   vss    sky130_fd_pr__nfet_01v8 w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNT3_6    tail3s nbias  dvss   vss    sky130_fd_pr__nfet_01v8 w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Stage 1, pfet pair into resistors
* ----------------------------------------------------------------------------
XM1_1      a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 24 um2 sets the offset, L=0.5 keeps Vsg within 1.62 V
XM1_2      a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1_3      a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1_4      a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1_5      a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1_6      a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1_7      a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1_8      a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1_9      a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1_10     a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1_11     a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1_12     a1     inp    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_1      b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to XM1
XM2_2      b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_3      b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_4      b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_5      b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_6      b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_7      b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_8      b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_9      b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_10     b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_11     b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_12     b1     inn    tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMDUM1A    tail1  tail1  tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ end dummies of the pair, off
XMDUM1B    tail1  tail1  tail1  tail1  sky130_fd_pr__pfet_01v8 w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XR1A       a1     vss    vss    sky130_fd_pr__res_high_po w=1    l=36                                                 $ 12 kohm, 0.32 V common mode, stage gain near 5
XR1B       b1     vss    vss    sky130_fd_pr__res_high_po w=1    l=36                                                 $ matched to XR1A

* ----------------------------------------------------------------------------
* Stage 2, pfet pair into diode plus resistor
* ----------------------------------------------------------------------------
XM3_1      a2     a1     tail2  tail2  sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2.4 um2 for offset, minimum L for speed and Vsg
XM3_2      a2     a1     tail2  tail2  sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XM3_3      a2     a1     tail2  tail2  sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XM3_4      a2     a1     tail2  tail2  sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XM4_1      b2     b1     tail2  tail2  sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to XM3
XM4_2      b2     b1     tail2  tail2  sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XM4_3      b2     b1     tail2  tail2  sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XM4_4      b2     b1     tail2  tail2  sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMDUM3A    tail2  tail2  tail2  tail2  sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ end dummies of the pair, off
XMDUM3B    tail2  tail2  tail2  tail2  sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XR2A       a2     ka2    vss    sky130_fd_pr__res_high_po w=1    l=8.3                                                $ 3 kohm lifts common mode 0.1 V for stage 3
XR2B       b2     kb2    vss    sky130_fd_pr__res_high_po w=1    l=8.3                                                $ matched to XR2A
XMD2A_1    ka2    ka2    vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ diode load tracks stage 3 Vgs
XMD2A_2    ka2    ka2    vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2B_1    kb2    kb2    vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XMD2A
XMD2B_2    kb2    kb2    vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Stage 3, nfet pair with mirror load, on the switching supply
* ----------------------------------------------------------------------------
* Stages 1 and 2 only steer a fixed tail current, so the vdd current does
* not follow the output. With en low the tail is cut and y3 is held at
* dvdd, so out rests low and nothing in the stage moves with the input.
XMEN       tail3  en     tail3s vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail switch, 8 mV at 60 uA
XM5_1      y3     a2     tail3  vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ minimum L for speed, Vgs below the diode load
XM5_2      y3     a2     tail3  vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM5_3      y3     a2     tail3  vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM5_4      y3     a2     tail3  vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM6_1      k3     b2     tail3  vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XM5
XM6_2      k3     b2     tail3  vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM6_3      k3     b2     tail3  vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM6_4      k3     b2     tail3  vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDUM5A    tail3  tail3  tail3  vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ end dummies of the pair, off
XMDUM5B    tail3  tail3  tail3  vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP7_1     k3     k3     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ mirror diode, 30 uA
XMP7_2     k3     k3     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP8_1     y3     k3     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ mirror output
XMP8_2     y3     k3     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPHOLD    y3     en     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ holds y3 high while disarmed

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
XMPO_1     out    y3     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ strong pfet puts the trip near the mirror level
XMPO_2     out    y3     dvdd   dvdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNO       out    y3     dvss   vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ weak nfet, trip near 0.95 V so stage 3 swings little

.ends comparator
