* ramp_trimmed : trim at 27 C, then power-up from all-zero at the corner
* ==============================================================================
* ramp_trimmed.sp : power-up on a 1 us ramp at the part's own trimmed code
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp

btemperature  temperature 0  v = temper

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* With scan = 1 the code steps from 0 to 31 as in codes.sp; with scan = 0 it
* holds the trimmed code.
.param scan = 1
.param trimmed = 16
.param tramp = 1u
vsup   vsrc 0  dc {vdd} pwl(0 0 {tramp} {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

bcode  code 0  v = scan*max(0, min(31, floor((time - 88u)/12u))) + (1 - scan)*trimmed
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vsrc) v(vref) v(xdut.top) v(xdut.a) v(xdut.b) v(temperature)

.control
* ------------------------------------------------------------------------------
* Trim at 27 C
* ------------------------------------------------------------------------------
* The corner's own temperature is read before the trim moves it.
tran 1n 1n uic
let corner_celsius = v(temperature)[0]
set corner_celsius = $&corner_celsius

alterparam resistor_temp = 27
reset
option temp = 27
tran 100n 472u 0 200n uic
set best_error = 1000
set best_code = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let window_end = 100u + $code*12u - 0.2u
  let window_start = window_end - 2u
  meas tran vcode avg v(vref) from=$&window_start to=$&window_end
  let error = (vcode - 1.2)*1000
  if abs(error) < abs($best_error)
    set best_error = $&error
    set best_code = $code
  end
end
echo trimmed to code $best_code, error $best_error mV
let trim_code = $best_code
print trim_code

* ------------------------------------------------------------------------------
* Reference point at the corner
* ------------------------------------------------------------------------------
* The settled end of a power-up with a 20 us supply ramp at the trimmed code,
* held to a regulating core, as in ramp_fast.sp.
alterparam scan = 0
alterparam trimmed = $best_code
alterparam resistor_temp = $corner_celsius
alterparam tramp = 20u
reset
option temp = $corner_celsius
tran 100n 150u 0 200n uic
meas tran vref_settled avg v(vref) from=140u to=150u
let last = length(time) - 1
set vref_ref = $&vref_settled
if (v(xdut.top)[last] < 0.9) | (v(xdut.a)[last] < 0.3) | (abs(v(xdut.a)[last] - v(xdut.b)[last]) > 20m)
  echo the reference power-up does not end in a regulating core, so settling fails
  set vref_ref = 1000
end

* ------------------------------------------------------------------------------
* Power-up on a 1 us ramp
* ------------------------------------------------------------------------------
alterparam tramp = 1u
reset
option temp = $corner_celsius
tran 100n 200u 0 200n uic
let band = abs(v(vref) - $vref_ref) / $vref_ref
let supply_end = v(vsrc)[length(time)-1]
let threshold = 1.62
if supply_end < 1.6216
  let threshold = supply_end*0.999
end
meas tran t_supply when v(vsrc)=$&threshold rise=1
meas tran t_band   when band=0.01 cross=last
let band_end = band[length(band)-1]
let settle_us = 1000
if band_end < 0.01
  let settle_us = (t_band - t_supply)*1e6
  if settle_us < 0
    let settle_us = 0
  end
end
meas tran vref_peak max v(vref)
let overshoot_pct = (vref_peak/$vref_ref - 1)*100
print settle_us overshoot_pct
.endc
.end
