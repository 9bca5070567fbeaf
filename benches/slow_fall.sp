* slow_fall : settled, VDD falls to 0 V over 1 ms and returns over 1 ms
* ==============================================================================
* slow_fall.sp : slow supply fall to 0 V and return, from settled
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* Power-up from all-zero in 1 us, then from 100 us VDD falls to 0 V over
* tfall, stays there for 50 us and returns over 1 ms. tfall = 100u gives the
* fast fall.
.param tfall = 1m
.param hold  = 50u
.param trise = 1m
.csparam tfall = {tfall}
.csparam hold = {hold}
.csparam trise = {trise}
vsup   vsrc 0  dc {vdd} pwl(0 0 1u {vdd} 100u {vdd} {100u+tfall} 0
+                  {100u+tfall+hold} 0 {100u+tfall+hold+trise} {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

vcode  code 0  dc 16
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vsrc) v(vdd) v(vref) v(xdut.top) v(xdut.a) v(xdut.b) v(xdut.gate)
.save v(xdut.ib) v(xdut.nbias) v(xdut.xstartup.kick) v(xdut.xstartup.kickb)

.control
* ------------------------------------------------------------------------------
* Event
* ------------------------------------------------------------------------------
let fall_start = 100u
let fall_end   = fall_start + tfall
let rise_start = fall_end + hold
let rise_end   = rise_start + trise
let run_end    = rise_end + 200u
tran 100n $&run_end uic

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* VREF settled before the fall, held to a regulating core: TOP up, and A
* equal to B within 20 mV at a junction voltage.
meas tran vref_settled avg v(vref)    from=90u to=100u
meas tran top_settled  min v(xdut.top) from=90u to=100u
meas tran a_settled    min v(xdut.a)   from=90u to=100u
let gap = abs(v(xdut.a) - v(xdut.b))
meas tran gap_settled  max gap from=90u to=100u
let reference = vref_settled
if (top_settled < 0.9) | (a_settled < 0.3) | (gap_settled > 20m)
  echo the power-up does not end in a regulating core, so every figure fails
  let reference = 1000
end
let points = length(time)
if time[points-1] < run_end*0.999
  echo the transient stopped early, so every figure fails
  let reference = 1000
end

* ------------------------------------------------------------------------------
* Firings
* ------------------------------------------------------------------------------
* A start-up firing is a falling edge of the kick buffer through half of VDD
* while VDD is above 0.6 V, counted sample by sample as in the brown-out
* bench. A kick still held from the fall counts again on the return when VDD
* passes 0.6 V.
let high = (v(xdut.xstartup.kickb) lt 0.5*v(vdd)) * (v(vdd) gt 0.6)
let rising = high[1,points-1] * (1 - high[0,points-2])
let edge_time = time[1,points-1]
let edge_supply = v(vdd)[1,points-1]
let on_fall = rising * (edge_time ge fall_start) * (edge_time lt fall_end)
let on_rise = rising * (edge_time ge rise_start)
let kicks_falling = mean(on_fall)*(points - 1)
let kicks_rising = mean(on_rise)*(points - 1)

* Supply at the first firing of each ramp, for the log
let first_fall = vecmin(edge_time*on_fall + (1 - on_fall))
if first_fall < 1
  let supply_fall = vecmax(edge_supply*(edge_time eq first_fall))
  echo first firing on the fall at $&first_fall s, VDD $&supply_fall V
end
let first_rise = vecmin(edge_time*on_rise + (1 - on_rise))
if first_rise < 1
  let supply_rise = vecmax(edge_supply*(edge_time eq first_rise))
  echo first firing on the return at $&first_rise s, VDD $&supply_rise V
end

* ------------------------------------------------------------------------------
* Overshoot and settling
* ------------------------------------------------------------------------------
* The overshoot is the highest VREF from the start of the fall to the end,
* above the settled reference. Settling runs from VDD crossing 1.62 V on the
* return (0.999 of the final supply where that is 1.62 V) to the last sample
* outside the 1% band.
let event = time ge fall_start
let peak = vecmax(v(vref)*event)
let overshoot_pct = 100*(peak - reference)/reference
if overshoot_pct < 0
  let overshoot_pct = 0
end

let supply_end = v(vsrc)[points-1]
let threshold = 1.62
if supply_end < 1.6216
  let threshold = supply_end*0.999
end
let after = time gt rise_start
let supply_up = (v(vsrc) ge threshold) * after
let t_return = vecmin(time*supply_up + (1 - supply_up))
let band_out = (abs(v(vref) - reference) gt 0.01*reference) * after
let t_band = vecmax(time*band_out)
let tail_out = vecmax(band_out*(time gt run_end - 2u))
let settle_us = 1000
if tail_out = 0
  let settle_us = (t_band - t_return)*1e6
  if settle_us < 0
    let settle_us = 0
  end
end

if reference > 100
  let kicks_falling = 1000
  let kicks_rising = 1000
  let overshoot_pct = 1000
  let settle_us = 1000
end
print kicks_falling kicks_rising overshoot_pct settle_us
.endc
.end
