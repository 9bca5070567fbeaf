* ramp_slow : power-up from all-zero, 1 ms VDD ramp, code 31
* ==============================================================================
* ramp_slow.sp : power-up from all-zero on a 1 ms ramp
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* Code 31 puts the whole string behind the filter, its slowest setting.
.param tramp = 1m
vsup   vsrc 0  dc {vdd} pwl(0 0 {tramp} {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

vcode  code 0  dc 31
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vsrc) v(vdd) v(vref) v(xdut.top) v(xdut.a) v(xdut.b) @r.xdut.xbias.xrb.rend1[i]
.save v(xdut.xstartup.kickb)

.control
* ------------------------------------------------------------------------------
* Reference point
* ------------------------------------------------------------------------------
* The settled end of a separate power-up with a 20 us supply ramp, held to a
* regulating core: TOP up, and A equal to B within 20 mV at a junction voltage.
alterparam tramp = 20u
reset
tran 100n 150u 0 200n uic
meas tran vref_settled avg v(vref) from=140u to=150u
let last = length(time) - 1
set vref_ref = $&vref_settled
if (v(xdut.top)[last] < 0.9) | (v(xdut.a)[last] < 0.3) | (abs(v(xdut.a)[last] - v(xdut.b)[last]) > 20m)
  echo the reference power-up does not end in a regulating core, so settling fails
  set vref_ref = 1000
end
alterparam tramp = 1m
reset

* ------------------------------------------------------------------------------
* Power-up
* ------------------------------------------------------------------------------
tran 100n 1.1m uic

* Settling: last entry into the 1% band about the reference
let band = abs(v(vref) - $vref_ref) / $vref_ref
* At slow_cold 1.62 V is the final supply, so the crossing is taken at
* 0.999 of it there
let supply_end = v(vsrc)[length(time)-1]
let threshold = 1.62
if supply_end < 1.6216
  let threshold = supply_end*0.999
end
meas tran t_supply when v(vsrc)=$&threshold rise=1
meas tran t_band   when band=0.01 cross=last
let band_end = band[length(band)-1]
* Inside the band before VDD reaches 1.62 V counts as no settling time
let settle_us = 1000
if band_end < 0.01
  let settle_us = (t_band - t_supply)*1e6
  if settle_us < 0
    let settle_us = 0
  end
end
print settle_us

* Bias reference current, through the beta multiplier's resistor
meas tran ibias_avg avg @r.xdut.xbias.xrb.rend1[i] from=1.09m to=1.1m
let ibias_ua = abs(ibias_avg)*1e6
print ibias_ua

* Start-up firings: falling edges of the kick buffer through half of VDD while
* VDD is above 0.6 V, counted sample by sample over the whole ramp
let points = length(time)
let kicks = 1000
if time[points-1] > 1.099m
  let high = (v(xdut.xstartup.kickb) lt 0.5*v(vdd)) * (v(vdd) gt 0.6)
  let rising = high[1,points-1] * (1 - high[0,points-2])
  let kicks = mean(rising)*(points - 1)
end
print kicks

* Largest excursion above the reference over the whole ramp and after, the
* part below 1.62 V included. Only a run that ends in a regulating core gives
* a figure.
let last = points - 1
let overshoot_pct = 1000
if (time[last] > 1.099m) & ($vref_ref < 100) & (v(xdut.top)[last] >= 0.9) & (v(xdut.a)[last] >= 0.3) & (abs(v(xdut.a)[last] - v(xdut.b)[last]) <= 20m)
  let overshoot_pct = 100*(vecmax(v(vref)) - $vref_ref)/$vref_ref
  if overshoot_pct < 0
    let overshoot_pct = 0
  end
end
print overshoot_pct

* ------------------------------------------------------------------------------
* Curve for the datasheet
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata power_up.txt v(vdd) v(vref)
.endc
.end
