* ==============================================================================
* rufref_amp.sp : two-stage Miller error amplifier, less its pair
* ==============================================================================

.subckt rufref_amp vdd vss tail d1 d2 gate ib pd

* ------------------------------------------------------------------------------
* Tail, 1 uA
* ------------------------------------------------------------------------------
* Four times the bias PMOS; wide for a low VSD,sat because the tail node sits
* near 1.45 V at ss, 1.62 V, -40 C.
xmtail  tail ib vdd vdd  sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* NMOS load
* ------------------------------------------------------------------------------
* Long and narrow, so its gm is small against the pair's and adds little
* offset or noise.
xmla  d1 d1 vss vss  sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb  d2 d1 vss vss  sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Second stage, 1 uA
* ------------------------------------------------------------------------------
* Twice the load's W at the same L, so the first stage sits balanced with no
* systematic offset.
xmcs    gate d2 vss vss  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc   gate ib vdd vdd  sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* About 2 pF of MIM with a nulling resistor near 1/gm of the second stage.
xcc   gate z  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz   z  d2 vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* d2 is pulled low so the second stage cannot fight the mirror's pull-up.
xmoff  d2 pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rufref_amp
