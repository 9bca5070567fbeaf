* ==============================================================================
* rufref_filter.sp : RC low-pass between the tap and VREF
* ==============================================================================

.subckt rufref_filter out vref vss

* 200 kohm and 1 pF MIM. With up to 370 kohm of tap source resistance and the
* 2 pF load, tau stays near 2 us at code 31, res and cap high. Nothing but the
* capacitor touches VREF, so no leakage returns through Rf.
xrf   out vref vss  sky130_fd_pr__res_xhigh_po w=0.35 l={(27 - 0.0592)*kres + 0.0592}
xcf   vref vss      sky130_fd_pr__cap_mim_m3_1 w=21 l=21

.ends rufref_filter
