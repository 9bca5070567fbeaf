* ==============================================================================
* resistor_tc.sp : res_xhigh_po body temperature coefficient
* ==============================================================================

* The combined library runs the res_xhigh_po body as a behavioural resistor,
* so its tc1 and tc2 are never applied and the body is flat in temperature.
* The kit's device card gives tc1 = -1.47e-3 and tc2 = 2.7e-6 about 25 C.
* Every res_xhigh_po instance scales its body length by kres, which keeps the
* kit device, its heads, mismatch and parasitics (the last two follow the
* scaled length by up to 10%). resistor_temp is the corner's temperature; a
* bench that moves the temperature sets it with alterparam and reset.
.param kres = {1 - 1.47e-3*(resistor_temp - 25) + 2.7e-6*(resistor_temp - 25)**2}
