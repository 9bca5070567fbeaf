* noise : output noise 10 Hz to 100 kHz, settled, mid code
* ==============================================================================
* noise.sp : integrated VREF noise from .noise
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp

vsup   vsrc 0  dc {vdd} ac 1
rsup   vsrc vdd  10
ren    vdd  en   10k

vcode  code 0  dc 16
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp
.include probes.sp

* The kit's res_xhigh_po body is silent in .noise, so each body's thermal
* noise is added beside it by a noisy resistor and a noiseless conductance of
* the opposite sign.
.include resistor_noise.sp

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The end of a 200 us power-up from all-zero, which the AC analysis below
* also linearises about. A plain operating point can land in the zero-current
* state, or in a false solution of the xhigh_po model with nodes at tens of
* volts; it is tried only when the power-up does not end regulating. Either
* is accepted only as a regulating core: TOP up, and A equal to B within 20 mV
* at a junction voltage.
optran 0 0 0 100n 200u 0
op
if (v(xdut.top) < 0.9) | (v(xdut.a) < 0.3) | (abs(v(xdut.a) - v(xdut.b)) > 20m)
  echo power-up operating point not regulating, a plain one is tried
  optran 1 1 1 100n 10u 0
  op
end
if (v(xdut.top) < 0.9) | (v(xdut.a) < 0.3) | (abs(v(xdut.a) - v(xdut.b)) > 20m)
  echo error: operating point is not a regulating core
  quit 1
end
if abs(v(vref) - 1.2) > 0.2
  echo error: VREF is outside 1.0 to 1.4 V
  quit 1
end
noise v(vref) vsup dec 20 10 100k
* Each ac or noise analysis solves its own operating point, so the core is
* checked again from the probes' gate voltages there. No current is read
* from these states.
let vtop = @m.xprobe_top.msky130_fd_pr__nfet_01v8[vgs]
let va = @m.xprobe_a.msky130_fd_pr__nfet_01v8[vgs]
let vb = @m.xprobe_b.msky130_fd_pr__nfet_01v8[vgs]
echo after noise: TOP $&vtop V, A $&va V, B $&vb V
if (vtop < 0.9) | (va < 0.3) | (abs(va - vb) > 20m)
  echo error: the noise operating point is not a regulating core
  quit 1
end
print all > noise_terms.txt
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms

* Curve for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
.endc
.end
