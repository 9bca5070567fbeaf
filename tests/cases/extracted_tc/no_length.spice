* two_resistors, extracted by Magic, with a resistor that lost its length
.subckt two_resistors vss top mid bottom
X0 top mid vss sky130_fd_pr__res_xhigh_po w=1 l=10
X1 mid bottom vss sky130_fd_pr__res_xhigh_po w=1
C0 mid vss 1.25e-15
.ends two_resistors
