* brownout : supply sags to 1.3 V and 0.9 V and three EN pulses, from settled
* ==============================================================================
* brownout.sp : supply brown-outs and EN pulses with VDD settled
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* Power-up from all-zero, then one event every window, 1 us supply edges:
*   100 us  VDD to 1.3 V for 10 us
*   200 us  VDD to 1.3 V for 200 us
*   500 us  VDD to 0.9 V for 10 us
*   600 us  VDD to 0.9 V for 200 us
*   900 us  EN low for 2 us, 100 ns edges
*  1000 us  EN low for 500 ns, 100 ns edges
*  1101 us  EN low for 200 ns, 20 ns edges
* A pulse's width is its time below half of VDD. The 200 ns pulse has 20 ns
* edges, since with 100 ns edges it would be fully low for only 100 ns.
.param vlow1 = 1.3
.param vlow2 = 0.9
vsup     vsrc 0  dc {vdd} pwl(0 0 1u {vdd}
+                    100u {vdd} 101u {vlow1} 111u {vlow1} 112u {vdd}
+                    200u {vdd} 201u {vlow1} 401u {vlow1} 402u {vdd}
+                    500u {vdd} 501u {vlow2} 511u {vlow2} 512u {vdd}
+                    600u {vdd} 601u {vlow2} 801u {vlow2} 802u {vdd})
rsup     vsrc vdd  10
venable  enable_control 0  dc 1 pwl(0 1
+                    900u 1 900.1u 0 902u 0 902.1u 1
+                    1000u 1 1000.1u 0 1000.5u 0 1000.6u 1
+                    1101u 1 1101.02u 0 1101.2u 0 1101.22u 1)
ben      en_drive 0  v = v(enable_control) * v(vdd)
ren      en_drive en  10k

vcode  code 0  dc 16
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vsrc) v(vdd) v(vref) v(en) v(xdut.top) v(xdut.a) v(xdut.b) v(xdut.gate)
.save v(xdut.xstartup.kickb)

.control
tran 50n 1202u uic

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* VREF settled before the first event, held to a regulating core: TOP up, and
* A equal to B within 20 mV at a junction voltage.
meas tran vref_settled avg v(vref)    from=90u to=100u
meas tran top_settled  min v(xdut.top) from=90u to=100u
meas tran a_settled    min v(xdut.a)   from=90u to=100u
let gap = abs(v(xdut.a) - v(xdut.b))
meas tran gap_settled  max gap from=90u to=100u
let reference = vref_settled
if (top_settled < 0.9) | (a_settled < 0.3) | (gap_settled > 20m)
  echo the power-up does not end in a regulating core, so every event fails
  let reference = 1000
end

* ------------------------------------------------------------------------------
* Events
* ------------------------------------------------------------------------------
* Each event owns the window from its start to the next one. A start-up
* firing is a falling edge of the kick buffer through half of VDD while VDD is
* above 0.6 V, counted sample by sample. Settling runs from the return, VDD
* crossing 1.62 V upward (0.999 of the final supply where that is 1.62 V) or
* EN crossing half of VDD upward, to the last sample outside the 1% band.
let points = length(time)
if time[points-1] < 1201u
  echo the transient stopped early, so every event fails
  let reference = 1000
end
let high = (v(xdut.xstartup.kickb) lt 0.5*v(vdd)) * (v(vdd) gt 0.6)
let rising = high[1,points-1] * (1 - high[0,points-2])
let edge_time = time[1,points-1]
let band_out = abs(v(vref) - reference) gt 0.01*reference
let supply_end = v(vsrc)[points-1]
let threshold = 1.62
if supply_end < 1.6216
  let threshold = supply_end*0.999
end
let supply_up = v(vsrc) ge threshold
let enable_up = v(en) ge 0.5*v(vdd)

let overshoot_pct = 0
let kicks = 0
let settle_us = 0
let starts = vector(8)
let starts[0] = 100u
let starts[1] = 200u
let starts[2] = 500u
let starts[3] = 600u
let starts[4] = 900u
let starts[5] = 1000u
let starts[6] = 1101u
let starts[7] = 1202u
let index = 0
while index < 7
  let window_start = starts[index]
  let window_end = starts[index+1]
  let inside = (time ge window_start) * (time lt window_end)

  let peak = vecmax(v(vref)*inside)
  let excursion = 100*(peak - reference)/reference
  if excursion > overshoot_pct
    let overshoot_pct = excursion
  end

  let inside_edges = (edge_time ge window_start) * (edge_time lt window_end)
  let firings = mean(rising*inside_edges)*(points - 1)
  if firings > kicks
    let kicks = firings
  end

  * The return comes after the supply has fallen or EN has gone low, and a
  * window that ends outside the band never settled
  if index < 4
    let after = inside*(time gt window_start + 2u)
    let back = after*supply_up
  else
    let low = inside*(1 - enable_up)
    let t_low = vecmin(time*low + (1 - low))
    let after = inside*(time gt t_low)
    let back = after*enable_up
  end
  let t_return = vecmin(time*back + (1 - back))
  let t_band = vecmax(time*after*band_out)
  let tail_out = vecmax(band_out*inside*(time gt window_end - 2u))
  let settle = 1000
  if (tail_out = 0) & (t_return < window_end)
    let settle = (t_band - t_return)*1e6
    if settle < 0
      let settle = 0
    end
  end
  if settle > settle_us
    let settle_us = settle
  end
  echo event $&index peak $&peak V excursion $&excursion % firings $&firings settle $&settle us
  let index = index + 1
end

if reference > 100
  let overshoot_pct = 1000
  let kicks = 1000
  let settle_us = 1000
end
print overshoot_pct kicks settle_us
.endc
.end
