* enable : EN rising with VDD up, and current while disabled
* ==============================================================================
* enable.sp : EN low then high with VDD settled
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* VDD ramps in 1 us from all-zero with EN low; EN rises at 100 us in 100 ns.
vsup     vsrc 0  dc {vdd} pwl(0 0 1u {vdd})
rsup     vsrc vdd  10
.param ten = 100u
venable  enable_control 0  dc 1 pwl(0 0 {ten} 0 {ten+0.1u} 1)
ben      en_drive 0  v = v(enable_control) * v(vdd)
ren      en_drive en  10k

.param code = 16
vcode  code 0  dc {code}
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

* Gear integration. The trapezoidal rule rang sample to sample on the 10 ohm
* supply resistor against the VDD node's capacitance, and it read the 3 ns
* spike of supply current at EN's threshold as 32 uA instead of 51 uA at tt.
.option method=gear

.save v(vdd) v(vref) v(en) v(xdut.top) v(xdut.a) v(xdut.b) i(vsup)

.control
* ------------------------------------------------------------------------------
* Reference point
* ------------------------------------------------------------------------------
* The settled end of a separate power-up with EN high from the start, held to
* a regulating core: TOP up, and A equal to B within 20 mV at a junction
* voltage.
alterparam ten = 1u
reset
tran 100n 150u 0 200n uic
meas tran vref_settled avg v(vref) from=140u to=150u
let last = length(time) - 1
set vref_ref = $&vref_settled
if (v(xdut.top)[last] < 0.9) | (v(xdut.a)[last] < 0.3) | (abs(v(xdut.a)[last] - v(xdut.b)[last]) > 20m)
  echo the reference power-up does not end in a regulating core, so settling fails
  set vref_ref = 1000
end
alterparam ten = 100u
reset

* ------------------------------------------------------------------------------
* Disabled, then enabled
* ------------------------------------------------------------------------------
tran 20n 200u uic
meas tran idd_off avg i(vsup) from=90u to=100u
let idd_off_na = -idd_off*1e9
print idd_off_na

let band = abs(v(vref) - $vref_ref) / $vref_ref
meas tran t_enable when v(en)=0.9 rise=1
meas tran t_band   when band=0.01 cross=last
let band_end = band[length(band)-1]
let settle_us = 1000
if band_end < 0.01
  let settle_us = (t_band - t_enable)*1e6
end
print settle_us

* In-rush: peak supply current from the start of EN's 100 ns edge, 0.1 us
* before the crossing, to 5 us after it. Only a run that ends in a regulating
* core gives a figure.
let supply_current = -i(vsup)
let inrush_start = t_enable - 0.1u
let inrush_end = t_enable + 5u
meas tran idd_peak max supply_current from=$&inrush_start to=$&inrush_end
let last = length(time) - 1
let idd_peak_ua = 1000
if ($vref_ref < 100) & (v(xdut.top)[last] >= 0.9) & (v(xdut.a)[last] >= 0.3) & (abs(v(xdut.a)[last] - v(xdut.b)[last]) <= 20m)
  let idd_peak_ua = idd_peak*1e6
end
print idd_peak_ua
.endc
.end
