* codes : every trim code stepped in one transient, range, step and best code
* ==============================================================================
* codes.sp : VREF at all 32 trim codes in one transient
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* Power-up from all-zero at code 0; from 100 us the code steps up by one
* every 12 us.
vsup   vsrc 0  dc {vdd} pwl(0 0 1u {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

bcode  code 0  v = max(0, min(31, floor((time - 88u)/12u)))
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vref) v(xdut.top) v(xdut.a) v(xdut.b) v(code)

.control
tran 50n 472u 0 100n uic
let gap = abs(v(xdut.a) - v(xdut.b))

* ------------------------------------------------------------------------------
* VREF at the end of each code's dwell
* ------------------------------------------------------------------------------
set worst_step = 0
set best_error = 1000
set best_code = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let window_end = 100u + $code*12u - 0.2u
  let window_start = window_end - 2u
  meas tran vcode avg v(vref) from=$&window_start to=$&window_end
  meas tran topcode min v(xdut.top) from=$&window_start to=$&window_end
  meas tran gapcode max gap from=$&window_start to=$&window_end
  if (topcode < 0.9) | (gapcode > 20m)
    echo error: code $code does not end in a regulating core
    quit 1
  end
  echo code $code vref $&vcode
  set vref_$code = $&vcode
  if $code > 0
    let step = abs(vcode - $previous)*1000
    if step > $worst_step
      set worst_step = $&step
    end
  end
  set previous = $&vcode
  let error = (vcode - 1.2)*1000
  if abs(error) < abs($best_error)
    set best_error = $&error
    set best_code = $code
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let step_mv = $worst_step
let vref_lo_v = $vref_0
let vref_hi_v = $vref_31
let error_mv = $best_error
echo best code $best_code
print step_mv vref_lo_v vref_hi_v error_mv
.endc
.end
