* ==============================================================================
* rufref.sp : Rufref top level, instances only
* ==============================================================================

.subckt rufref vdd vss en trim4 trim3 trim2 trim1 trim0 vref

xlogic    vdd vss en trim4 trim3 trim2 trim1 trim0
+         sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31
+         pd pd_n rufref_logic

xcore     vss a b top
+         t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+         c tail d1 d2 rufref_core

xmirror   vdd vss gate a b top pd_n rufref_mirror
xamp      vdd vss tail d1 d2 gate ib pd start_n rufref_amp
xbias     vdd vss ib nbias pd rufref_bias
xstartup  vdd vss top nbias gate ib a pd start_n rufref_startup

xmux      vdd
+         t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 top
+         sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31
+         out rufref_mux

xfilter   out vref vss rufref_filter

.ends rufref
