* Cut-down kit file for the mismatch reader's tests; the values are the
* kit's own names with round numbers.
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.000e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.000e-02 ;  Pmos LowVt VT
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = 5.000e-02 ;  PNP BF
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 2.000e-02 ;  PNP IS
+ sw_mm_sky130_fd_pr__res_xhigh_po = 5.000e-02 ;  2K  Ohm-sq Poly resistor
