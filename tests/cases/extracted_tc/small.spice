* two_resistors, extracted by Magic
.subckt two_resistors vss top mid bottom
X0 top mid vss sky130_fd_pr__res_xhigh_po w=1 l=10
X1 mid bottom vss sky130_fd_pr__res_xhigh_po w=1 l=3.6
X2 vss vss bottom sky130_fd_pr__pnp_05v5_W0p68L0p68
X3 vss vss vss sky130_fd_pr__res_xhigh_po w=1 l=10
C0 mid vss 1.25e-15
Cw1 top vss 2.5e-15
.ends two_resistors
