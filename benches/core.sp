* core : dVBE of the PNP array at bench currents
* ==============================================================================
* core.sp : dVBE of the 1:8 array at bench currents
* ==============================================================================

.include resistor_tc.sp

* ------------------------------------------------------------------------------
* Branch currents
* ------------------------------------------------------------------------------
* 0.5 uA into Q1 and into R1 with the eight Q2 units, as the core runs at
* 27 C. The input pair is held off with its tail, well and drains at ground.
ia     0 a    pwl(0 0 50u 0.5u)
ib     0 b    pwl(0 0 50u 0.5u)
itop   0 top  pwl(0 0 50u 0.5u)

xdut   0 a b top
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+      c 0 0 0 rufref_core

* Thermal voltage at the simulated temperature
bvt    vt 0  v = 8.617333e-5*(temper + 273.15)
rvt    vt 0  1meg

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The currents ramp from zero, because a plain operating point of the xhigh_po
* model can land at tens of volts. The end is accepted only with the array
* forward biased.
.control
tran 1u 200u 0 1u
meas tran va   find v(a)         at=199u
meas tran ve2  find v(xdut.e2)   at=199u
meas tran vb   find v(b)         at=199u
meas tran vtop find v(top)       at=199u
meas tran vc   find v(c)         at=199u
meas tran vth  find v(vt)        at=199u
if (va < 0.3) | (va > 1.1) | (ve2 < 0.2) | (ve2 > va)
  echo error: no forward-biased array, va $&va ve2 $&ve2
  quit 1
end
let dvbe_mv = (va - ve2)*1000
let dvbe_vt = (va - ve2)/vth
let r1_kohm = (vb - ve2)/0.5u/1000
let string_kohm = (vtop - vc)/0.5u/1000
print dvbe_mv dvbe_vt r1_kohm string_kohm
.endc
.end
