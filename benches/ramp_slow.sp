* ramp_slow : power-up from all-zero, 1 ms VDD ramp, code 31
* ==============================================================================
* ramp_slow.sp : power-up from all-zero on a 1 ms ramp
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* Code 31 puts the whole string behind the filter, its slowest setting.
vsup   vsrc 0  dc {vdd} pwl(0 0 1m {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

.param code = 31
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vdd) v(vref) v(xdut.top) @r.xdut.xbias.xrb.rend1[i]

.control
* ------------------------------------------------------------------------------
* Reference point
* ------------------------------------------------------------------------------
op
let vref_op = v(vref)
set vref_ref = $&vref_op
if v(xdut.top) < 0.9
  echo error: reference operating point has no core current
  quit 1
end

* ------------------------------------------------------------------------------
* Power-up
* ------------------------------------------------------------------------------
tran 100n 1.1m uic

* Settling: last entry into the 1% band about the reference
let band = abs(v(vref) - $vref_ref) / $vref_ref
meas tran t_supply when v(vdd)=1.62 rise=1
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
.endc
.end
