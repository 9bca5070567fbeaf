* ==============================================================================
* probes.sp : gate-only probes on TOP, A and B
* ==============================================================================

* An ac or noise analysis leaves no node voltages of its own operating point,
* but a device keeps its terminal voltages, so each probe's vgs reads one core
* node. A minimum gate adds about 1 fF and no current.
xprobe_top  0 xdut.top 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xprobe_a    0 xdut.a   0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xprobe_b    0 xdut.b   0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
