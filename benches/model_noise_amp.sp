* ==============================================================================
* model_noise_amp.sp : error amplifier noise referred to its input
* ==============================================================================
* Included by model/run_model.py after the corner's header and cells.

* As model_amp.sp, with the AC input on A only: B follows a noiseless copy of
* A's level. The kit's xhigh_po bodies are silent in .noise, so each
* resistor under the load and the second stage gets its thermal noise from a
* plain resistor beside it, cancelled at DC and AC by a noiseless negative
* conductance. Their values are read from the operating point.
.param va_guess    = {0.72 - 1.9e-3*(resistor_temp - 27)}
.param load_ohms   = 100k
.param stage_ohms  = 25k

vsup   vdd 0    dc {vdd}
vpd    pd 0     dc 0

xcore  0 a b top
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+      c tail d1 d2 rufref_core
xamp   vdd 0 tail d1 d2 gate ib pd rufref_amp
xbias  vdd 0 ib nbias pd rufref_bias

va      a 0       dc {va_guess} ac 1
vlevel  level 0   dc {va_guess}
bb      b 0       v = v(level) - 0.01*(v(gate) - v(target))
vtarget target 0  dc {vdd - 1.2}

rnoise_la  xamp.sla 0  {load_ohms}
gnoise_la  xamp.sla 0  xamp.sla 0  {-1/load_ohms}
rnoise_lb  xamp.slb 0  {load_ohms}
gnoise_lb  xamp.slb 0  xamp.slb 0  {-1/load_ohms}
rnoise_cs  xamp.scs 0  {stage_ohms}
gnoise_cs  xamp.scs 0  xamp.scs 0  {-1/stage_ohms}

.include resistor_tc.sp
.include follow_temperature.sp

.control
* ------------------------------------------------------------------------------
* Resistor values at the operating point
* ------------------------------------------------------------------------------
set celsius = $&celsius
op
let load_value  = v(xamp.sla)/@m.xamp.xmla.msky130_fd_pr__nfet_01v8[id]
let stage_value = v(xamp.scs)/@m.xamp.xmcs.msky130_fd_pr__nfet_01v8[id]
echo point $celsius
print load_value stage_value
echo end
alterparam load_ohms  = $&load_value
alterparam stage_ohms = $&stage_value
reset

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------
noise v(gate) va dec 20 10 100k
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_amp.txt inoise_spectrum onoise_spectrum
.endc
