* ============================================================================
* follower.spice
* nfet source follower for comparator inputs
* ============================================================================

.subckt follower in out ib vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPREF   ib    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ ib termination, 10 uA, 48 um2 for sink matching
XMPCOPY  nbias ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 1:1 copy, 10 uA
XMNDIODE nbias nbias vss  vss  sky130_fd_pr__nfet_01v8 w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA, 32 um2 for sink matching
XMSINK   out   nbias vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 2x diode, 20 uA

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
XMFOL    vdd   in    out  vss  sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 24 um2 for pair matching, weak inversion keeps Vgs low

.ends follower
