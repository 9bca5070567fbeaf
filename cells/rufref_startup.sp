* ==============================================================================
* rufref_startup.sp : start-up that senses TOP and the bias
* ==============================================================================

.subckt rufref_startup vdd vss top nbias gate ib a pd start_n

* ------------------------------------------------------------------------------
* Sense stack
* ------------------------------------------------------------------------------
* NMOS only, so nothing at TOP is a ratioed inverter. kick is pulled low only
* when TOP is up and the bias runs; either one missing leaves kick high. The
* TOP devices are long, so release waits for TOP near 0.9 V. The bias device
* copies about 120 nA, which beats the pull-ups but discharges kick slowly,
* so the kick holds for several us after TOP first comes up.
xmst0  kick top   st1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst1  st1  top   sx  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsb   sx   nbias vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Current-limited pull-ups
* ------------------------------------------------------------------------------
* One copies the bias and one the core, each a few nA, so one of them holds
* kick high whichever block is dead. Together they are the whole standing
* current of the released start-up. Each is four L = 20 devices in series,
* sized in simulation for a few nA at tt.
xmub0  ub1   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub1  ub2   ib   ub1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub2  ub3   ib   ub2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub3  kick  ib   ub3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuc0  uc1   gate vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuc1  uc2   gate uc1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuc2  uc3   gate uc2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuc3  kick  gate uc3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Coupling to VDD. A supply ramp or dip finds both blocks dead, with their
* PMOS gates carried up with VDD, so neither pull-up conducts; the ramp itself
* lifts kick instead, to about two thirds of VDD against the hold capacitor.
* The hold capacitor is small, so kick lets go about 3 us after TOP passes
* 0.9 V at slow_cold. A longer hold kept A high and the core over its current
* until the release (note 80).
xcup   vdd kick  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xckick kick vss  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Precharge while powered down. With both blocks off at EN rising neither
* pull-up conducts, so kick starts high from here instead.
xmpre  kick pdn  vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Kick buffer
* ------------------------------------------------------------------------------
* The inverter keeps the injection gates off the sense node. It trips low,
* near 0.65 V at tt, so a partly lifted sense node still kicks. Its input
* rests at a rail, so it does not crowbar.
xmb1n  kickb kick vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1p  kickb kick vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Core kick
* ------------------------------------------------------------------------------
* Current into A while kicked and the mirror is cut off. With A above B the
* pair steers its tail into d2 and the loop starts the core from the
* low-current side. The injection stops once the mirror conducts (myb, from
* the gate-line pull-down's sense): held to the release, it ran the core up
* to 20% over its current at slow_cold, and VREF overshot after the release
* and came back over 20 us (note 93). At W = 0.42 the tail coupling held B
* above A for the first 10 us at slow_cold, and d2 rose only with part of the
* tail. Three L = 20 devices in series keep the off-state leakage into A in
* the pA range at 125 C. The first device keeps the injection off while
* powered down, when the precharged sense node holds kickb low.
xmkae  ka0  pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmka0  ka1  myb   ka0  vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka1  ka2  kickb ka1  vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka2  a    kickb ka2  vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bias sense and bias kick
* ------------------------------------------------------------------------------
* The bias kick has its own sense on nbias and stops as soon as the bias
* runs. Held on with the core kick, its current on ib came back sixteenfold from
* the amplifier's output source and held the gate line high. The node is
* lifted by a ramp or a dip through its own coupling capacitor, precharged
* while powered down, and has no standing pull-up.
xmsn   kbias nbias vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcub   vdd kbias  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmpb   kbias pdn  vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmc1n  kbiasb kbias vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1p  kbiasb kbias vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2n  bdrive kbiasb vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2p  bdrive kbiasb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Five L = 16 devices in series, under 1 uA. Every mirror of ib runs several
* times over its current while the kick pulls ib down, the amplifier's tail
* among them, and when the kick ends the tail falls and drags A and B down
* through the pair's gate capacitance. With four devices, a 200 ns EN pulse
* at slow_cold left A and B near 0 V for 5 us and settled in 39.5 us (note
* 93). The NMOS stop at L = 16 because the kit's ss model of a 0.42/20 nfet
* gives NaN at zero bias, the all-zero start. The foot holds them off while
* powered down.
xmkb0  ib   bdrive kb1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkb1  kb1  bdrive kb2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkb2  kb2  bdrive kb3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkb3  kb3  bdrive kb4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkb4  kb4  bdrive foot vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfoot foot pdn   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Local pd inverter
* ------------------------------------------------------------------------------
xmipn  pdn pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipp  pdn pd vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Start flag for the amplifier
* ------------------------------------------------------------------------------
* start_n is low while the start-up kicks and lifts the floor under the
* amplifier's compensation node.
xmkd1n  start kickb vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkd1p  start kickb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkd2n  start_n start vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkd2p  start_n start vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Gate line pull-down while the mirror is cut off
* ------------------------------------------------------------------------------
* At a start the gate line sits at VDD, and the stage alone took about
* 20 us at slow_cold to move it a threshold down through the depletion
* capacitance of five mirror gates. A copy of M1 is set against half a bias
* unit. While the copy carries less, my is high and eight bias units pull the
* gate line down, so the pull is bounded and stops once the mirror runs. The
* reference conducts only while the start-up kicks, so the released start-up
* draws no standing current here. With
* an unbounded switch the gate line reached 0 V on a return from 0.9 V, and
* the brownout transient at tt ended in a false solution far outside the
* rails. my is held low while powered down.
xmsp   mx gate vdd vdd  sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsna  mx nbias mn1 vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsnb  mn1 nbias mn2 vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsnx  mn2 start vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsi0  mi1 pd vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsi1  my mx mi1 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsi2  my mx vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsi3  my pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw   gate my mg vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyn   myb  my vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmyp   myb  my vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsg0  mg nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsg1  mg nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsg2  mg nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsg3  mg nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsg4  mg nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsg5  mg nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsg6  mg nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsg7  mg nbias vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rufref_startup
