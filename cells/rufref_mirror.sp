* ==============================================================================
* rufref_mirror.sp : core current mirror with power-down
* ==============================================================================

.subckt rufref_mirror vdd vss gate a b top pd_n

* ------------------------------------------------------------------------------
* Mirror M1, M2, M3
* ------------------------------------------------------------------------------
* 1.5 uA each. M3 has only about 0.3 V of VSD at 1.62 V and 125 C, so W/L
* is 8 for a low saturation voltage. At W/L = 4, mismatch of the three drain
* voltages near the edge of saturation took supply rejection there down to
* 36 dB in 40 samples.
* L = 4 for output resistance.
xm1  da   gate vdd vdd  sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2  db   gate vdd vdd  sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm3  top  gate vdd vdd  sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ------------------------------------------------------------------------------
* Drain levelling
* ------------------------------------------------------------------------------
* 350 kohm drops A and B's mirror drains to about TOP, so all three mirrors
* sit at one VSD and one gds. The loop holds M1 and M2, and M3 then follows
* VDD only through what is left of the gds difference.
xrda  da  a  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=47.5
xrdb  db  b  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=47.5

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xmoff  gate pd_n vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads, estimate
* ------------------------------------------------------------------------------
cwgate  gate  vdd  30f

.ends rufref_mirror
