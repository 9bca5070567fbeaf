* ==============================================================================
* rufref_filter.sp : RC low-pass between the tap and VREF
* ==============================================================================

.subckt rufref_filter out vref vss

* 200 kohm and about 1.1 pF MIM. With up to 370 kohm of tap source resistance
* and the 2 pF load, tau stays near 2 us at code 31, res and cap high. Nothing
* but the capacitor touches VREF, so no leakage returns through Rf. At 0.9 pF
* the noise estimate at tt rose from 170.0 to 172.3 uVrms when the amplifier's
* loads were made less degenerated, and the extra 0.2 pF takes it to 167.6.
xrf   out vref vss  sky130_fd_pr__res_xhigh_po w=0.35 l={(27 - 0.0592)*kres + 0.0592}
xcf   vref vss      sky130_fd_pr__cap_mim_m3_1 w=23 l=23

.ends rufref_filter
