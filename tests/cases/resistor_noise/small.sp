* ==============================================================================
* small.sp : two-cell netlist for the resistor noise writer
* ==============================================================================

.subckt leaf p q vss
xra p mid vss sky130_fd_pr__res_xhigh_po w=2.85 l=26
xrb mid q vss sky130_fd_pr__res_xhigh_po w=0.35 l=65
.ends leaf

.subckt rufref vdd vss en vref
xone vdd inner vss leaf
xtwo inner vref vss leaf
.ends rufref
