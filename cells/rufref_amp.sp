* ==============================================================================
* rufref_amp.sp : two-stage error amplifier, less its pair
* ==============================================================================

.subckt rufref_amp vdd vss tail d1 d2 gate ib pd

* ------------------------------------------------------------------------------
* Tail, 2 uA
* ------------------------------------------------------------------------------
* Eight times the bias PMOS
xmtail  tail ib vdd vdd  sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ------------------------------------------------------------------------------
* Degenerated NMOS load
* ------------------------------------------------------------------------------
* Weak inversion keeps VGS low, so the pair keeps its VSD at ff and 125 C.
* About 110 kohm under each source drops about 0.11 V at tt and cuts the
* load's gm to about 0.25 of the pair's, which divides its threshold mismatch
* and noise by four. A deeper drop left the pair 0.14 V of VSD at fast_hot.
* The resistors are wide, since their mismatch is not divided.
xmla   d1 d1 sla vss  sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmlb   d2 d1 slb vss  sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrla   sla vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}
xrlb   slb vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}

* ------------------------------------------------------------------------------
* Second stage, into the mirror's master diode
* ------------------------------------------------------------------------------
* The stage sets a current, not a voltage: the master diode in the mirror
* turns it into the gate line, so the gate line follows VDD and the mirror
* sees no VSG change from the supply. It sinks twice the core current, 1.9 uA
* at fast_hot. Two copies of the load device keep their density at or below
* the load's, so d2 rests at or under d1 and the pair keeps its VSD at
* fast_hot. A single copy put d2 62 mV over d1 there, left the pair 0.13 V,
* and supply rejection fell to 37 dB.
xmcsa   gate d2 scsa vss  sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcsb   gate d2 scsb vss  sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrcsa   scsa vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}
xrcsb   scsb vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}

* ------------------------------------------------------------------------------
* Anti-wind-up on d2
* ------------------------------------------------------------------------------
* In dropout the gate line falls near 0.1 V and the stage goes into triode, so
* the first stage would drive d2 up with its whole tail. This follower holds
* d2 at gate + VSG, and at W 16 that is within about 10 mV of its level at tt,
* so the stage sinks no more than its share when VDD returns. At W 4 it held
* d2 46 mV high and VREF overshot 9% on the return. Its n-well is on VDD, so
* the body effect keeps it off in regulation.
xmaw    vss gate d2 vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* About 39 pF of MIM from d2 to VSS, the dominant pole. It goes to ground and
* not to the gate line, because the gate line moves with VDD. With it as a
* Miller capacitor VREF overshot 22 to 26% on a supply return. A smaller
* capacitor lets d2 run ahead of the core after EN rises, while the core
* charges at low current: 15 pF gave 22% overshoot there and 24 pF 9%.
* The 110 kohm in series pulls d2 back at once when the error reverses. Its
* flat gain above the zero sets the gain margin, 14 dB at fast_hot against
* 11.8 dB with 147 kohm.
xcc   z vss  sky130_fd_pr__cap_mim_m3_1 w=140 l=140
xrz   z  d2 vss  sky130_fd_pr__res_xhigh_po w=0.35 l={(15 - 0.0592)*kres + 0.0592}

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* d2 is pulled low so the second stage cannot fight the mirror's pull-up. A
* matched twin on d1 loads the two first-stage nodes alike.
xmoffa  d1 pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffb  d2 pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rufref_amp
