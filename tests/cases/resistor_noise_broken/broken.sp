* ==============================================================================
* broken.sp : a subcircuit with no .ends
* ==============================================================================

.subckt rufref vdd vss en vref
xra vdd vref vss sky130_fd_pr__res_xhigh_po w=2.85 l=26
