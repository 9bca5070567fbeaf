* ==============================================================================
* rufref_amp.sp : two-stage Miller error amplifier, less its pair
* ==============================================================================

.subckt rufref_amp vdd vss tail d1 d2 gate ib pd

* ------------------------------------------------------------------------------
* Tail, 1 uA
* ------------------------------------------------------------------------------
* Four times the bias PMOS. Its headroom at ss, 1.62 V and -40 C comes from
* the pair's low VSG, set in rufref_core.
xmtail  tail ib vdd vdd  sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* NMOS load
* ------------------------------------------------------------------------------
* Long, so its gm stays small against the pair's and adds little offset or
* noise. Low threshold and W = 2, because at ff and 125 C the pair's tail sits
* only about 0.25 V above a VBE of 0.59 V. A standard load put d1 within
* 0.2 V of the tail; the pair then lost its gain, the offset rose to 0.7 mV,
* and VREF bent up at the hot end.
xmla  d1 d1 vss vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb  d2 d1 vss vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Second stage, 1 uA
* ------------------------------------------------------------------------------
* Twice the load's W at the same L, so the first stage sits balanced with no
* systematic offset.
xmcs    gate d2 vss vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc   gate ib vdd vdd  sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* About 3.5 pF of MIM with a nulling resistor near 1/gm of the second stage.
* The loop gain rises with the mirror's gm; with the wide mirror and 2.6 pF
* the phase margin at ff, 125 C was only 55 degrees.
xcc   gate z  sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xrz   z  d2 vss  sky130_fd_pr__res_xhigh_po w=0.35 l=20

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* d2 is pulled low so the second stage cannot fight the mirror's pull-up. A
* matched twin on d1 loads the two first-stage nodes alike, so the switches'
* leakage at 125 C is mirrored from d1 onto d2 and cancels. Long L keeps both
* leakages small.
xmoffa  d1 pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffb  d2 pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rufref_amp
