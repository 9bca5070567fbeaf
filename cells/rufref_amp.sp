* ==============================================================================
* rufref_amp.sp : two-stage Miller error amplifier, less its pair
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
* Second stage, 4 uA
* ------------------------------------------------------------------------------
* Four copies of the load device and its resistor at four times the current,
* so d2 rests at d1 over process and temperature and the first stage's finite
* gain adds no systematic offset. The current sets the second pole against
* the mirror's gate capacitance on the gate line.
xmcs    gate d2 scs vss  sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
xrcsa   scs vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}
xrcsb   scs vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}
xrcsc   scs vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}
xrcsd   scs vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}
xmsrc   gate ib vdd vdd  sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* ------------------------------------------------------------------------------
* Anti-wind-up on d2
* ------------------------------------------------------------------------------
* In dropout the loop asks for more current than the mirror can give, and d2
* would climb about 0.47 V above its level with the far plate of Cc. This
* follower from the gate line holds d2 at gate + VSG instead, so in dropout
* the second stage settles where it sinks what its source gives and d2 stays
* at its own level. Its n-well is on VDD, not on d2: with the well on d2 the
* body-free threshold let it conduct at 1.62 V and tt, where the gate line sits
* 0.24 V under d2, and supply rejection fell to 18 dB.
xmaw    vss gate d2 vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* 15 pF of MIM. The pair's gate capacitance puts poles on A and B near 100 kHz,
* so the crossover is held near 25 to 55 kHz.
xcc   gate z  sky130_fd_pr__cap_mim_m3_1 w=87 l=87
xrz   z  d2 vss  sky130_fd_pr__res_xhigh_po w=0.35 l={(20 - 0.0592)*kres + 0.0592}

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* d2 is pulled low so the second stage cannot fight the mirror's pull-up. A
* matched twin on d1 loads the two first-stage nodes alike.
xmoffa  d1 pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffb  d2 pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rufref_amp
