* ==============================================================================
* model_amp.sp : error amplifier offset against its output level
* ==============================================================================
* Included by model/run_model.py after the corner's header and cells.

* The pair in the core, the amplifier and its bias. A is fed near the running
* core's current, PTAT over R1's law, so the pair's common mode follows Q1
* over temperature and corner: at 125 C a fixed guess held A 25 mV low and
* the offset 70 uV high. C and the string are held as in the running core,
* since a floating string lets Newton's method reach the xhigh_po model's
* false solutions. B follows A less a share of the gate line's distance from
* the target, so the amplifier regulates its own output and V(B) - V(A) is
* its input offset at that output level.
.include resistor_tc.sp

* A shunt of 1 Tohm on every node. Without it one point of the shifted-load
* sweep at slow_cold_passive_low and 125 C diverged in a resistor body.
.option rshunt = 1e12

.param va_guess     = {0.72 - 1.9e-3*(resistor_temp - 27)}
.param top_guess    = 1.27
.param core_current = {0.53u*(resistor_temp + 273.15)/300.15*0.997/kres}

vsup   vdd 0    dc {vdd}
vpd    pd 0     dc 0

xcore  0 a b top
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+      c tail d1 d2 rufref_core
xamp   vdd 0 tail d1 d2 gate ib pd vdd rufref_amp
xbias  vdd 0 ib nbias pd rufref_bias

* The stage sinks from the mirror's master diode, which sets the gate line.
* The copy's A, B and TOP are held as in model_mirror.sp. start_n is high, as
* after the start-up's release, so the floor on d2 is off.
xmir   vdd 0 gate ma mb mtop vdd rufref_mirror
vma    ma 0     dc {va_guess}
vmb    mb 0     dc {va_guess}
vmt    mtop 0   dc {top_guess}

ia      0 a       dc {core_current}
vc      c 0       dc {va_guess}
itop    0 top     dc 0.5u
bb      b 0       v = v(a) - 0.003*(v(gate) - v(target))
vtarget target 0  dc 0.6

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  alterparam resistor_temp = $celsius
  reset
  option temp = $celsius
  op
  let target_low = v(vdd) - 1.6
  let target_high = v(vdd) - 0.4
  set target_low = $&target_low
  set target_high = $&target_high

* The d2 clamp's current is written so that the model can leave out the
* points where the clamp holds d2. The master diode's source is written
* because a sweep step can land on a false solution of the xhigh_po source
* resistors (slow_cold, 35 C: source at -26 kV, gate line at 0.5 mV), and the
* model leaves such points out.
* Each sweep runs up and then down. A step can also land on a false solution
* with d2 near -0.9 V behind the zero resistor, which the sweep then follows
* to its end, so the model takes each target from whichever sweep solved it.
  save all @m.xamp.xmaw.msky130_fd_pr__nfet_01v8[id]

* One load device's threshold 0.1 mV up moves the offset by the load's share
* (load_shift); the sweeps are run once as drawn and once with that step.
  let load_delvto = @m.xamp.xmla.msky130_fd_pr__nfet_01v8[delvto]
  set load_delvto = $&load_delvto
  foreach load_step 0 1e-4
    let shifted = $load_delvto + $load_step
    alter @m.xamp.xmla.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
    foreach direction 1 -1
      if $direction > 0
        dc vtarget $target_low $target_high 0.05
      else
        dc vtarget $target_high $target_low -0.05
      end
      let celsius = 0*v(gate) + $celsius
      let offset = v(b) - v(a)
      let bias_drop = v(vdd) - v(ib)
      let load_shift = 0*v(gate) + $load_step
      let clamp_current = @m.xamp.xmaw.msky130_fd_pr__nfet_01v8[id]
      wrdata amp.txt celsius v(target) v(gate) offset load_shift clamp_current bias_drop v(nbias) v(tail) v(d1) v(d2) v(vdd) v(xmir.s0a)
    end
  end
end
.endc
