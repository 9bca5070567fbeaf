* ==============================================================================
* model_noise_amp.sp : error amplifier noise referred to its input
* ==============================================================================
* Included by model/run_model.py after the corner's header and cells, with
* a_level and gate_level, the levels of A and of the gate line that the model
* solves for at this temperature.

* As model_amp.sp, with the AC input on A only: B follows a noiseless copy of
* A's level. The gate line is the master diode's, so its devices' noise is
* part of the amplifier's input noise. The kit's xhigh_po bodies are silent
* in .noise, so each resistor under the load, the second stage and the master
* diode gets its thermal noise from a plain resistor beside it, cancelled at
* DC and AC by a noiseless negative conductance. Their values are read from
* the operating point. The clamp and the floor on d2 are off and left silent.
.param va_guess     = {0.72 - 1.9e-3*(resistor_temp - 27)}
.param top_guess    = 1.27
.param load_ohms    = 100k
.param stage_ohms   = 100k
.param master_ohms  = 200k

vsup   vdd 0    dc {vdd}
vpd    pd 0     dc 0

xcore  0 a b top
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+      c tail d1 d2 rufref_core
xamp   vdd 0 tail d1 d2 gate ib pd vdd rufref_amp
xbias  vdd 0 ib nbias pd rufref_bias

xmir   vdd 0 gate ma mb mtop vdd rufref_mirror
vma    ma 0     dc {va_guess}
vmb    mb 0     dc {va_guess}
vmt    mtop 0   dc {top_guess}

* A share of 1 holds the gate line within a mV or so of the target at an
* amplifier gain near 300. At 0.1 it missed by 7.6 mV at fast_hot.
va      a 0       dc {a_level} ac 1
vlevel  level 0   dc {a_level}
bb      b 0       v = v(level) - (v(gate) - v(target))
vtarget target 0  dc {gate_level}

rnoise_la  xamp.sla 0  {load_ohms}
gnoise_la  xamp.sla 0  xamp.sla 0  {-1/load_ohms}
rnoise_lb  xamp.slb 0  {load_ohms}
gnoise_lb  xamp.slb 0  xamp.slb 0  {-1/load_ohms}
rnoise_sa  xamp.scsa 0  {stage_ohms}
gnoise_sa  xamp.scsa 0  xamp.scsa 0  {-1/stage_ohms}
rnoise_sb  xamp.scsb 0  {stage_ohms}
gnoise_sb  xamp.scsb 0  xamp.scsb 0  {-1/stage_ohms}
rnoise_ma  vdd xmir.s0a  {master_ohms}
gnoise_ma  vdd xmir.s0a  vdd xmir.s0a  {-1/master_ohms}
rnoise_mb  vdd xmir.s0b  {master_ohms}
gnoise_mb  vdd xmir.s0b  vdd xmir.s0b  {-1/master_ohms}

.include resistor_tc.sp
.include follow_temperature.sp

.control
* ------------------------------------------------------------------------------
* Resistor values at the operating point
* ------------------------------------------------------------------------------
* The two stage copies and the two master copies are alike, so one of each
* gives the value for both.
set celsius = $&celsius
op
let load_value   = v(xamp.sla)/@m.xamp.xmla.msky130_fd_pr__nfet_01v8[id]
let stage_value  = v(xamp.scsa)/@m.xamp.xmcsa.msky130_fd_pr__nfet_01v8[id]
let master_value = (v(vdd) - v(xmir.s0a))/abs(@m.xmir.xm0a.msky130_fd_pr__pfet_01v8[id])
echo point $celsius
print load_value stage_value master_value
echo end
alterparam load_ohms   = $&load_value
alterparam stage_ohms  = $&stage_value
alterparam master_ohms = $&master_value
reset

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------
op
let gate_miss = v(gate) - v(target)
echo point $celsius
print gate_miss
echo end
noise v(gate) va dec 20 10 100k
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_amp.txt inoise_spectrum onoise_spectrum
.endc
