* tempco : trim at 27 C, then VREF from -40 to 125 C, box method
* ==============================================================================
* tempco.sp : box temperature coefficient after trim at 27 C
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* With scan = 1 the code steps from 0 to 31 as in codes.sp; with scan = 0 it
* holds the trimmed code.
.param scan = 1
.param trimmed = 16
vsup   vsrc 0  dc {vdd} pwl(0 0 1u {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

bcode  code 0  v = scan*max(0, min(31, floor((time - 88u)/12u))) + (1 - scan)*trimmed
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vref) v(xdut.top) v(xdut.a) v(xdut.b)

.control
* ------------------------------------------------------------------------------
* Trim at 27 C
* ------------------------------------------------------------------------------
* resistor_temp follows every temperature of the bench, so each res_xhigh_po
* body carries the kit's coefficient at that point.
alterparam resistor_temp = 27
reset
option temp = 27
tran 50n 472u 0 100n uic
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

* ------------------------------------------------------------------------------
* Trimmed code across temperature
* ------------------------------------------------------------------------------
* Each point is the settled end of a power-up from all-zero, accepted only as
* a regulating core, as in the other benches: TOP at least 0.9 V, A at least
* 0.3 V and A within 20 mV of B. A part's amplifier offset and mismatch can
* hold A over 1 mV from B. A plain operating point is faster but at some
* temperatures lands in a false state or stops on an overflow inside the
* res_xhigh_po model. At 100 us VREF is within 10 uV of its value at 150 us
* at slow_cold and fast_hot. The largest step is 0.25 us: with 1 us, a step
* during the gate line's pull-down landed on a false solution of the
* res_xhigh_po voltage coefficient, with string segments at hundreds of kV,
* at 80 C at fast_hot and at 95 C on mismatch seed 100, and with 0.5 us at
* 80 C on mismatch sample 32 once the start of note 93 had changed the
* pull-down's timing (note 72).
alterparam scan = 0
alterparam trimmed = $best_code
set vmax = 0
set vmin = 10
set vsum = 0
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  alterparam resistor_temp = $celsius
  reset
  option temp = $celsius
  tran 200n 100u 0 0.25u uic
  meas tran vsettled avg v(vref) from=95u to=100u
  meas tran toplow   min v(xdut.top) from=95u to=100u
  meas tran alow     min v(xdut.a)   from=95u to=100u
  let gap = abs(v(xdut.a) - v(xdut.b))
  meas tran gapmax   max gap from=95u to=100u
  if (toplow < 0.9) | (alow < 0.3) | (gapmax > 20m)
    echo error: no regulating core at $celsius C after a power-up
    quit 1
  end
  set vpoint = $&vsettled
  echo temp $celsius vref $vpoint
  if $vpoint > $vmax
    set vmax = $vpoint
  end
  if $vpoint < $vmin
    set vmin = $vpoint
  end
  let sum = $vsum + $vpoint
  set vsum = $&sum
end
let vmean = $vsum/13
let tc_ppm = ($vmax - $vmin)/(vmean*165)*1e6
print tc_ppm
.endc
.end
