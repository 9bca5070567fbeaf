* ==============================================================================
* model_noise_parts.sp : mirror, PNP and filter noise
* ==============================================================================
* Included by model/run_model.py after the corner's header and cells.

* Noise of one mirror output near 0.5 uA, read as a voltage through a
* noiseless current-controlled source, of a PNP unit at Q1's, a Q2 unit's
* and Q3's current, and the filter's pole with the VREF load. M3's
* degeneration resistor gets its thermal noise as in model_noise_amp.sp.
.param va_guess   = {0.72 - 1.9e-3*(resistor_temp - 27)}
.param gate_level = {vdd - 1.2}
.param source_ohms = 200k

* ------------------------------------------------------------------------------
* Mirror
* ------------------------------------------------------------------------------
vsup   vdd 0    dc {vdd}
vgate  gate 0   dc {gate_level} ac 1
vpdn   pdn 0    dc {vdd}
xmir   vdd 0 gate a b top pdn rufref_mirror
va     a 0      dc {va_guess}
vb     b 0      dc {va_guess}
vt     top 0    dc 1.27
hsense sense 0  vt 1meg
rnoise_s3  vdd xmir.s3  {source_ohms}
gnoise_s3  vdd xmir.s3  vdd xmir.s3  {-1/source_ohms}

* ------------------------------------------------------------------------------
* PNP units
* ------------------------------------------------------------------------------
xq1    0 0 e1  sky130_fd_pr__pnp_05v5_W0p68L0p68
iq1    0 e1    dc 0.5u ac 1
xq2    0 0 e2  sky130_fd_pr__pnp_05v5_W0p68L0p68
iq2    0 e2    dc 62.5n ac 1
xq3    0 0 e3  sky130_fd_pr__pnp_05v5_W0p68L0p68
iq3    0 e3    dc 0.35u ac 1

* ------------------------------------------------------------------------------
* Filter and VREF load
* ------------------------------------------------------------------------------
xfilter  out vref 0  rufref_filter
xload    vref vdd 0  rufref_load
vout     out 0       dc 1.2 ac 1
iprobe   0 vref      dc 10n

.include load.sp
.include resistor_tc.sp
.include follow_temperature.sp

.control
set celsius = $&celsius

* ------------------------------------------------------------------------------
* Mirror gate for 0.5 uA, and M3's degeneration resistor
* ------------------------------------------------------------------------------
dc vgate 0 1.8 0.002
meas dc gate_at find v(gate) when i(vt)=0.5u
alterparam gate_level = $&gate_at
reset
op
let source_value = (v(vdd) - v(xmir.s3))/i(vt)
alterparam source_ohms = $&source_value
reset

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
op
let mirror_current = i(vt)
let q1_current = @iq1[dc]
let q2_current = @iq2[dc]
let q3_current = @iq3[dc]
let filter_ohms = (v(vref) - v(out))/10n
echo point $celsius
print mirror_current q1_current q2_current q3_current filter_ohms
echo end
noise v(sense) vgate dec 20 10 100k
setplot previous
wrdata noise_mirror.txt onoise_spectrum
noise v(e1) iq1 dec 20 10 100k
setplot previous
wrdata noise_q1.txt onoise_spectrum
noise v(e2) iq2 dec 20 10 100k
setplot previous
wrdata noise_q2.txt onoise_spectrum
noise v(e3) iq3 dec 20 10 100k
setplot previous
wrdata noise_q3.txt onoise_spectrum
ac dec 20 10 100meg
let gain = abs(v(vref))
meas ac corner_hz when gain=0.70710678 fall=1
echo point $celsius
print corner_hz
echo end
.endc
