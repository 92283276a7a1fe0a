* ============================================================================
* follower.spice
* nfet source follower for comparator inputs
* ============================================================================

.subckt follower in out ib vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The output rests 0.18 to 0.37 V above vss, so the sink is kept wide and
* short. At W/L 4 it sat in triode at ss_hot, where its gate-drain
* capacitance tied the output to the slow nbias node and the follower lag
* grew by 0.3 ns on slow edges.
XMPREF   ib    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ ib termination, 10 uA, 48 um2 for sink matching
XMPCOPY  nbias ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 1:1 copy, 10 uA
XMNDIODE nbias nbias vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA, W/L 16
XMSINK   out   nbias vss  vss  sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 2x diode, 20 uA, Vdsat under 0.1 V

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
XMFOL    vdd   in    out  vss  sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 24 um2 for pair matching, weak inversion keeps Vgs low

.ends follower
