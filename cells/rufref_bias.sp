* ==============================================================================
* rufref_bias.sp : beta-multiplier bias for the error amplifier
* ==============================================================================

.subckt rufref_bias vdd vss ib nbias pd

* ------------------------------------------------------------------------------
* PMOS mirror, 0.25 uA a branch
* ------------------------------------------------------------------------------
xmpa  ib    ib vdd vdd  sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb  nbias ib vdd vdd  sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* NMOS pair, K = 8
* ------------------------------------------------------------------------------
* Wide enough for weak inversion at 0.25 uA, so I = n*VT*ln(8)/Rb.
xmna  nbias nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb  ib    nbias rs  vss  sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrb   rs    vss   vss      sky130_fd_pr__res_xhigh_po w=0.35 l={(40 - 0.0592)*kres + 0.0592}

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* nbias low and ib high stop both branches.
xmoff  nbias pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffp ib    pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipn  pdn   pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipp  pdn   pd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rufref_bias
