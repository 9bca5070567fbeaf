* ==============================================================================
* model_resistors.sp : core resistors and PNP array at fixed currents
* ==============================================================================
* Included by model/run_model.py after the corner's header and cells.

* 0.5 uA into A, into B through R1 and the Q2 units, and into TOP through the
* string, with C held near a junction voltage so that every tap reads the
* string alone. The pair is held off with its tail and drains at ground.
.param vc_guess = {0.72 - 1.9e-3*(resistor_temp - 27)}

xcore  0 a b top
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+      c 0 0 0 rufref_core
ia     0 a    dc 0.5u
ib     0 b    dc 0.5u
itop   0 top  dc 0.5u
vc     c 0    dc {vc_guess}

.include resistor_tc.sp

.control
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  alterparam resistor_temp = $celsius
  reset
  option temp = $celsius

* ------------------------------------------------------------------------------
* String, R1 and the array
* ------------------------------------------------------------------------------
  op
  echo point $celsius
  let forced_current = 0.5u
  print forced_current v(a) v(b) v(xcore.e2) v(c) v(top)
  print v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10)
  print v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20)
  print v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)
  echo end

* ------------------------------------------------------------------------------
* R3
* ------------------------------------------------------------------------------
* With no string current and C at 0.1 V, Q3 passes about 1e-4 of R3's
* current at 125 C and far less below, so the source reads R3 to 0.01%.
  alter itop dc = 0
  alter vc dc = 0.1
  op
  let r3_volts = v(c)
  let r3_current = -i(vc)
  echo point $celsius
  print r3_volts r3_current
  echo end
end
.endc
