* ==============================================================================
* rufref_startup.sp : start-up that senses TOP and the bias
* ==============================================================================

.subckt rufref_startup vdd vss top nbias gate ib pd

* ------------------------------------------------------------------------------
* Sense stack
* ------------------------------------------------------------------------------
* NMOS only, so nothing at TOP is a ratioed inverter. kick is pulled low only
* when TOP is up and the bias runs; either one missing leaves kick high. The
* TOP devices are long, so release waits for TOP near 0.9 V even while the
* kicked core pull-up gives about 100 nA. The bias device copies about 1 uA,
* so it never limits the release.
xmst0  kick top   st1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst1  st1  top   sx  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsb   sx   nbias vss vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
* lifts kick instead.
xcup   vdd kick  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Precharge while powered down. With both blocks off at EN rising neither
* pull-up conducts, so kick starts high from here instead.
xmpre  kick pdn  vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Kick buffer
* ------------------------------------------------------------------------------
* Two inverters give the kick devices a full swing and keep their gate
* capacitance off the sense node, so the coupling capacitor sees only the
* inverter's input. The first trips low, near 0.65 V at tt, so a partly lifted
* sense node still kicks. Its input rests at a rail, so neither inverter
* crowbars.
xmb1n  kickb kick vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1p  kickb kick vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2n  drive kickb vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2p  drive kickb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Kick devices
* ------------------------------------------------------------------------------
* One pulls the gate line down, the other pulls the bias PMOS gate down. Both
* are held off while powered down by the shared foot. The bias kick is a
* weak one, about 1 uA: each uA on ib comes back fourfold from the
* amplifier's output source, which the gate-line kick, near 20 uA, must still
* overcome at ff and -40 C. A far harder gate kick overdrives the core, B runs
* far above A, and at release the amplifier slews the core off again. The
* NMOS stop at L = 16 because the kit's ss model of a 0.42/20 nfet gives NaN
* at zero bias, the all-zero start.
xmkg   gate drive foot vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkb0  ib   drive kb1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkb1  kb1  drive kb2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkb2  kb2  drive kb3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkb3  kb3  drive foot vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfoot foot pdn   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Local pd inverter
* ------------------------------------------------------------------------------
xmipn  pdn pd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipp  pdn pd vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rufref_startup
