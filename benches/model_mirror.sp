* ==============================================================================
* model_mirror.sp : core mirror currents against the gate line
* ==============================================================================
* Included by model/run_model.py after the corner's header and cells.

* Four copies of the mirror share one swept gate line. The first holds A, B
* and TOP near the running core's levels, the second lifts TOP and the third
* lifts A and B, each by 0.1 V, and the fourth has M3's threshold moved by
* 1 mV. The model interpolates between them.
.param va_guess  = {0.72 - 1.9e-3*(resistor_temp - 27)}
.param top_guess = 1.27

vsup   vdd 0    dc {vdd}
vgate  gate 0   dc {vdd - 1.2}
vpdn   pdn 0    dc {vdd}

xmir0  vdd 0 gate a0 b0 top0 pdn rufref_mirror
va0    a0 0     dc {va_guess}
vb0    b0 0     dc {va_guess}
vt0    top0 0   dc {top_guess}

xmir1  vdd 0 gate a1 b1 top1 pdn rufref_mirror
va1    a1 0     dc {va_guess}
vb1    b1 0     dc {va_guess}
vt1    top1 0   dc {top_guess + 0.1}

xmir2  vdd 0 gate a2 b2 top2 pdn rufref_mirror
va2    a2 0     dc {va_guess + 0.1}
vb2    b2 0     dc {va_guess + 0.1}
vt2    top2 0   dc {top_guess}

xmir3  vdd 0 gate a3 b3 top3 pdn rufref_mirror
va3    a3 0     dc {va_guess}
vb3    b3 0     dc {va_guess}
vt3    top3 0   dc {top_guess}

.include resistor_tc.sp

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  alterparam resistor_temp = $celsius
  reset
  option temp = $celsius
  let shifted = @m.xmir3.xm3.msky130_fd_pr__pfet_01v8[delvto] + 1m
  alter @m.xmir3.xm3.msky130_fd_pr__pfet_01v8[delvto] = $&shifted
  dc vgate 0 1.5 0.005
  let celsius = 0*v(gate) + $celsius
  let vdd_level = 0*v(gate) + v(vdd)
  wrdata mirror.txt celsius vdd_level
+   i(va0) i(vb0) i(vt0) i(va1) i(vb1) i(vt1) i(va2) i(vb2) i(vt2) i(va3) i(vb3) i(vt3)
+   v(a0) v(top0) v(top1) v(a2)
end
.endc
