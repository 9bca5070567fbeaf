* ==============================================================================
* rufref_amp.sp : two-stage error amplifier, less its pair
* ==============================================================================

.subckt rufref_amp vdd vss tail d1 d2 gate ib pd start_n

* ------------------------------------------------------------------------------
* Tail, 2 uA
* ------------------------------------------------------------------------------
* Eight times the bias PMOS
xmtail  tail ib vdd vdd  sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ------------------------------------------------------------------------------
* Degenerated NMOS load
* ------------------------------------------------------------------------------
* Weak inversion keeps VGS low, so the pair keeps its VSD at ff and 125 C.
* About 76 kohm under each source (38 squares at 2 kohm) drops about 0.08 V
* at the load's 1 uA at tt and cuts the load's gm to about 0.3 of the pair's,
* which divides its threshold mismatch and noise by about three. A deeper
* drop left the pair 0.14 V of VSD at fast_hot.
* The resistors are wide, since their mismatch is not divided.
* Each load carries half the tail, from the bias, and a stage device below
* carries the core current, which is a load's current divided by 1.3 at
* -40 C and by 1.5 at 125 C. The load is 1.45 times a stage device in W/L at
* the same source drop, so both run near one density and d2 stays within
* about 15 mV of d1. The ratio balances the residual offset, -0.08 mV at
* -40 C against +0.07 mV at fast_hot and 125 C, where the pair's VSD is least
* and an offset costs most. At 1.5 it was -0.098 mV at slow_cold, -40 C. At
* the stage's own size, d2 sat 25 to 75 mV under d1 and the offset reached
* 0.79 mV at fast_hot, 125 C, a curl of VREF above 110 C.
xmla   d1 d1 sla vss  sky130_fd_pr__nfet_01v8 w=58 l=4 ad=16.82 as=16.82 pd=116.58 ps=116.58
xmlb   d2 d1 slb vss  sky130_fd_pr__nfet_01v8 w=58 l=4 ad=16.82 as=16.82 pd=116.58 ps=116.58
xrla   sla vss vss  sky130_fd_pr__res_xhigh_po w=4.5 l={(170.7 - 0.0592)*kres + 0.0592}
xrlb   slb vss vss  sky130_fd_pr__res_xhigh_po w=4.5 l={(170.7 - 0.0592)*kres + 0.0592}

* ------------------------------------------------------------------------------
* Second stage, into the mirror's master diode
* ------------------------------------------------------------------------------
* The stage sets a current, not a voltage: the master diode in the mirror
* turns it into the gate line, so the gate line follows VDD and the mirror
* sees no VSG change from the supply. It sinks twice the core current, 1.7 uA
* at fast_hot. Scaling the stage down to the load's density instead of the
* load up cut its gm, and the short EN pulses at fast_hot then overshot by up
* to 7.7%.
xmcsa   gate d2 scsa vss  sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcsb   gate d2 scsb vss  sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrcsa   scsa vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}
xrcsb   scsb vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}

* ------------------------------------------------------------------------------
* Anti-wind-up on d2
* ------------------------------------------------------------------------------
* In dropout the gate line sits near VSS and the stage is in triode, so the
* first stage would drive d2 far above its level, and the stage would pull
* the gate line down hard when VDD returns. The clamp holds d2 near the level
* at which the stage sinks its regulating current, referred to the bias.

* Replica and reference
* An eighth-size copy of a stage device on d2 against a copy of the bias
* current. At L = 12.5 the reference held the stage within 5% (fast_hot) to
* 13% (tt) of its regulating current, and the high part of make high-part was
* clamped at 125 C and 1.62 V, where M3 nears triode and the loop asks for
* more, so its VREF fell 14 mV. At L = 11.5 the return from 1.3 V at fast_hot
* overshot 5.4%. In regulation clamp_n rests near VDD, and the clamp is off.
xmwr    clamp_n d2 swr vss  sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrwr    swr vss vss  sky130_fd_pr__res_xhigh_po w=0.5 l={(220 - 0.0592)*kres + 0.0592}
xmwp    clamp_n ib vdd vdd  sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Inverter into the clamp mirror, off in power-down. The clamp also acts
* while the start-up kicks: the start floor then drives the compensation node
* behind Rz, so the clamp bounds the stage's current during a start without
* shorting the floor. While it was held off, the floor's reference, which
* runs high while the bias kick pulls ib down, left the stage up to 1.5 times
* over its current after a 50 us dip to 0 V at slow_cold (note 93).
xmwi    clamp_h clamp_n sw2 vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwe    sw2 pd vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwd    clamp_h clamp_h vss vss  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmaw    d2 clamp_h vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The bleed empties clamp_h while clamp_n is high. Without it clamp_h stayed
* near 0.4 V for 100 us after a start, and VREF sat 2 mV low meanwhile. With
* its gate on d1 instead, the transient at slow_cold stopped at its first
* point (timestep too small in a core PNP).
xmwb    clamp_h clamp_n vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* About 1 pF keeps the clamp on through the return edge, while the tail's
* surge pushes d2 up. Without it the return at fast_hot overshot 4.8%.
xcwh    clamp_h vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* About 29 pF of MIM from d2 to VSS is the dominant pole. It goes to ground,
* not to the gate line, because the gate line moves with VDD. 32 pF raised
* the phase margin at fast_hot from 58 to 61 deg, but the return from a
* 200 us brown-out to 1.3 V then overshot 5.4% there, and a larger Rz for
* the same margin slowed the start at slow_cold by 10 us. The 110 kohm in
* series sets the zero near the crossover.
xcc   z vss  sky130_fd_pr__cap_mim_m3_1 w=120 l=120
xrz   z  d2 vss  sky130_fd_pr__res_xhigh_po w=0.35 l={(15 - 0.0592)*kres + 0.0592}

* ------------------------------------------------------------------------------
* Floor on the compensation node while the start-up kicks
* ------------------------------------------------------------------------------
* Every start finds the compensation capacitor empty. While start_n is low a
* follower charges it within a few us to the level at which one copy of a
* stage device carries two bias units, 0.70 to 0.83 of its regulating
* current at the four corners, so the core is near its point when the kick
* lets go. The follower drives z, not d2: through Rz it charged the
* capacitor at about 0.5 uA, d2 crawled for 25 us at slow_cold, and the start
* took 53 us at code 31 there (note 93). At 0.8 to 0.95 of the regulating
* current the core ran over its current after the short EN pulses at
* fast_hot, and VREF overshot by 5.4%. The reference diode is four copies of
* the follower, so the follower leaks a quarter as much once the loop has
* taken z above the floor.
xmsf0   sf0 ib vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsf1   fr2 start_n sf0 vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfr1a  fr2 fr2 fr1 vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfr1b  fr2 fr2 fr1 vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfr1c  fr2 fr2 fr1 vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfr1d  fr2 fr2 fr1 vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfr2a  fr1 fr1 sfra vss  sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrfra   sfra vss vss  sky130_fd_pr__res_xhigh_po w=3 l={(165 - 0.0592)*kres + 0.0592}
xmfs    fd start_n vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfl    fd fr2 z vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* d2 is pulled low so the second stage cannot fight the mirror's pull-up. A
* matched twin on d1 loads the two first-stage nodes alike.
xmoffa  d1 pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffb  d2 pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rufref_amp
