* loop : Middlebrook double injection in the gate line, with the VREF load
* ==============================================================================
* loop.sp : loop gain by voltage and current injection at the gate line
* ==============================================================================

.include load.sp
.include resistor_tc.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
vsup   vsrc 0  dc {vdd}
rsup   vsrc vdd  10
ren    vdd  en   10k

vcode  code 0  dc 16
.include trim_pins.sp

* ------------------------------------------------------------------------------
* Rufref, opened at the gate line
* ------------------------------------------------------------------------------
* The blocks are placed as in rufref.sp, except that the amplifier drives
* gate_amp and the mirror and start-up see gate; the probe joins the two.
xlogic    vdd 0 en trim4 trim3 trim2 trim1 trim0
+         sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31
+         pd pd_n rufref_logic
xcore     0 a b top
+         t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+         c tail d1 d2 rufref_core
xmirror   vdd 0 gate a b top pd_n rufref_mirror
xamp      vdd 0 tail d1 d2 gate_amp ib pd start_n rufref_amp
xbias     vdd 0 ib nbias pd rufref_bias
xstartup  vdd 0 top nbias gate ib a pd start_n rufref_startup
xmux      vdd
+         t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 top
+         sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31
+         out rufref_mux
xfilter   out vref 0 rufref_filter
xload     vref vdd 0 rufref_load

* Probe: a 0 V source with the voltage injection, and a current injection
* into the amplifier's side. Each analysis turns one of them on.
vprobe  gate gate_amp  dc 0 ac 0
iprobe  0 gate_amp     dc 0 ac 0

* Gate-only probes on TOP, A and B, as in probes.sp
xprobe_top  0 top 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xprobe_a    0 a   0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xprobe_b    0 b   0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.nodeset v(gate)={vdd-1.2} v(gate_amp)={vdd-1.2} v(ib)={vdd-1.1} v(nbias)=0.5
.nodeset v(a)=0.72 v(b)=0.72 v(top)=1.27 v(c)=0.71 v(xmirror.da)=1.3 v(xmirror.db)=1.3
.nodeset v(tail)=1.16 v(d1)=0.63 v(d2)=0.63 v(xstartup.kick)=0 v(xstartup.kickb)={vdd}
.nodeset v(out)=1.2 v(vref)=1.2

* A power-up transient for the operating point starts from these, so they
* are held to 0 V there, as in nodeset.sp.
.ic v(gate)=0 v(gate_amp)=0 v(ib)=0 v(nbias)=0 v(a)=0 v(b)=0 v(top)=0 v(c)=0
.ic v(xmirror.da)=0 v(xmirror.db)=0 v(tail)=0 v(d1)=0 v(d2)=0 v(xstartup.kick)=0
.ic v(xstartup.kickb)=0 v(out)=0 v(vref)=0

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The end of a 200 us power-up from all-zero, which the AC analysis below
* also linearises about. A plain operating point can land in the zero-current
* state, or in a false solution of the xhigh_po model with nodes at tens of
* volts; it is tried only when the power-up does not end regulating. Either
* is accepted only as a regulating core: TOP up, and A equal to B within 20 mV
* at a junction voltage.
optran 0 0 0 100n 200u 0
op
if (v(top) < 0.9) | (v(a) < 0.3) | (abs(v(a) - v(b)) > 20m)
  echo power-up operating point not regulating, a plain one is tried
  optran 1 1 1 100n 10u 0
  op
end
if (v(top) < 0.9) | (v(a) < 0.3) | (abs(v(a) - v(b)) > 20m)
  echo error: operating point is not a regulating core
  quit 1
end
if abs(v(vref) - 1.2) > 0.2
  echo error: VREF is outside 1.0 to 1.4 V
  quit 1
end

* Input pair headroom, a node voltage of the regulating point
let pair_vsd = v(tail) - (v(d1) + v(d2) + abs(v(d1) - v(d2)))/2
print pair_vsd

* ------------------------------------------------------------------------------
* Voltage injection, then current injection
* ------------------------------------------------------------------------------
* Each ac or noise analysis solves its own operating point, so the core is
* checked again from the probes' gate voltages there. No current is read
* from these states.
alter vprobe ac = 1
ac dec 40 10 100meg
let tv = -v(gate_amp)/v(gate)
let vtop = @m.xprobe_top.msky130_fd_pr__nfet_01v8[vgs]
let va = @m.xprobe_a.msky130_fd_pr__nfet_01v8[vgs]
let vb = @m.xprobe_b.msky130_fd_pr__nfet_01v8[vgs]

alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg
let forward = -i(vprobe)
let ti = 1/forward - 1

* Core nodes of both operating points, voltage injection first
let vtop = vector(2)
let va = vector(2)
let vb = vector(2)
let vtop[0] = ac1.vtop
let va[0] = ac1.va
let vb[0] = ac1.vb
let vtop[1] = @m.xprobe_top.msky130_fd_pr__nfet_01v8[vgs]
let va[1] = @m.xprobe_a.msky130_fd_pr__nfet_01v8[vgs]
let vb[1] = @m.xprobe_b.msky130_fd_pr__nfet_01v8[vgs]
echo after voltage and current injection: TOP $&vtop V, A $&va V, B $&vb V
if (vecmin(vtop) < 0.9) | (vecmin(va) < 0.3) | (vecmax(abs(va - vb)) > 20m)
  echo error: an injection operating point is not a regulating core
  quit 1
end

* ------------------------------------------------------------------------------
* Tian's combination and margins
* ------------------------------------------------------------------------------
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg when gain_db=0 fall=1
let pm_deg = 180 + phase_unity
meas ac f_180 when phase_deg=-180 fall=1
meas ac gain_180 find gain_db when phase_deg=-180 fall=1
let gm_db = -gain_180
print pm_deg gm_db

* Curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg
.endc
.end
