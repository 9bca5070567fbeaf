* ==============================================================================
* rufref_core.sp : PNP array, resistor network and input pair
* ==============================================================================

.subckt rufref_core vss a b top t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13
+ t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c tail d1 d2

* ------------------------------------------------------------------------------
* PNP array, 3 x 3 common centroid
* ------------------------------------------------------------------------------
* Q1 is the centre unit, the eight Q2 units surround it. Each unit is its own
* instance so that every one draws its own mismatch.
xq1   vss vss a   sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2a  vss vss e2  sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2b  vss vss e2  sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2c  vss vss e2  sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2d  vss vss e2  sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2e  vss vss e2  sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2f  vss vss e2  sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2g  vss vss e2  sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2h  vss vss e2  sky130_fd_pr__pnp_05v5_W0p68L0p68

* Output PNP, outside the array
xq3   vss vss c   sky130_fd_pr__pnp_05v5_W0p68L0p68

* ------------------------------------------------------------------------------
* PTAT resistor R1
* ------------------------------------------------------------------------------
* Unit resistor everywhere in the ratio: res_xhigh_po w=2.85 l=26, 18.66 kohm.
* Two units give 37.3 kohm, 1.48 uA from 55 mV of dVBE at 27 C.
xr1a  b   r1m  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xr1b  r1m e2   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26

* ------------------------------------------------------------------------------
* R2 string, top tap first
* ------------------------------------------------------------------------------
* Step segments of 3.34 kohm give 5.0 mV a code at 27 C. Code 31 takes TOP.
xs30  top t30  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs29  t30 t29  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs28  t29 t28  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs27  t28 t27  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs26  t27 t26  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs25  t26 t25  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs24  t25 t24  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs23  t24 t23  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs22  t23 t22  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs21  t22 t21  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs20  t21 t20  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs19  t20 t19  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs18  t19 t18  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs17  t18 t17  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs16  t17 t16  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs15  t16 t15  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs14  t15 t14  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs13  t14 t13  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs12  t13 t12  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs11  t12 t11  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs10  t11 t10  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs9   t10 t9   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs8   t9  t8   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs7   t8  t7   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs6   t7  t6   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs5   t6  t5   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs4   t5  t4   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs3   t4  t3   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs2   t3  t2   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs1   t2  t1   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xs0   t1  t0   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6

* Base of the string: 13 units and one step piece, 246 kohm. It puts code 16
* near 1.200 V with the temperature curve peaking near 45 C at tt.
xbase0   t0  n1   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=4.6
xbase1   n1  n2   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase2   n2  n3   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase3   n3  n4   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase4   n4  n5   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase5   n5  n6   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase6   n6  n7   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase7   n7  n8   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase8   n8  n9   vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase9   n9  n10  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase10  n10 n11  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase11  n11 n12  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase12  n12 n13  vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26
xbase13  n13 c    vss  sky130_fd_pr__res_xhigh_po w=2.85 l=26

* ------------------------------------------------------------------------------
* R3 across Q3
* ------------------------------------------------------------------------------
* About 1.9 Mohm. It takes VBE3/R3 from Q3, so Q3's current rises faster than
* PTAT; the value was set by a temperature sweep for a 1.200 V zero-slope point.
* Its mismatch hardly matters, so it is narrow.
xr3a  c    r3m1 vss  sky130_fd_pr__res_xhigh_po w=0.35 l=65
xr3b  r3m1 r3m2 vss  sky130_fd_pr__res_xhigh_po w=0.35 l=65
xr3c  r3m2 r3m3 vss  sky130_fd_pr__res_xhigh_po w=0.35 l=65
xr3d  r3m3 vss  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=65

* ------------------------------------------------------------------------------
* Error amplifier input pair
* ------------------------------------------------------------------------------
* 400 um2 a device holds the pair's offset sigma near 1 mV. W/L = 16 keeps it
* in weak inversion for a low VSG: at ss, -40 C, 1.62 V with res low, VBE is
* 0.86 V, and at W/L = 4 the tail rose to within 80 mV of VDD, so the tail
* source left saturation and supply rejection fell to 39 dB. The n-well sits
* on the common source to remove body effect.
xmpa  d1 a tail tail  sky130_fd_pr__pfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpb  d2 b tail tail  sky130_fd_pr__pfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ------------------------------------------------------------------------------
* Wire loads, estimate
* ------------------------------------------------------------------------------
cwa     a     vss  10f
cwb     b     vss  10f
cwe2    e2    vss  10f
cwtop   top   vss  20f
cwc     c     vss  10f
cwtail  tail  vss  10f
cwd1    d1    vss  5f
cwd2    d2    vss  5f

.ends rufref_core
