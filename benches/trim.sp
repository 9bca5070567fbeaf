* trim : codes 0 and 31, then the best code, one mismatch sample
* ==============================================================================
* trim.sp : trim range and trimmed error of one sample
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp

vsup   vsrc 0  dc {vdd}
rsup   vsrc vdd  10
ren    vdd  en   10k

.param code = 0
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.control
* ------------------------------------------------------------------------------
* Range
* ------------------------------------------------------------------------------
foreach code 0 31
  alterparam code = $code
  reset
  op
  if v(xdut.top) < 0.9
    echo error: code $code has no core current
    quit 1
  end
  let vcode = v(vref)
  set vref_$code = $&vcode
end
let vref_lo_v = $vref_0
let vref_hi_v = $vref_31
print vref_lo_v vref_hi_v

* ------------------------------------------------------------------------------
* Best code
* ------------------------------------------------------------------------------
* The step is nearly uniform, so the code nearest 1.200 V lies within one of
* the straight-line guess; the guess and both neighbours are simulated.
let guess = floor((1.2 - vref_lo_v)/(vref_hi_v - vref_lo_v)*31 + 0.5)
if guess < 1
  let guess = 1
end
if guess > 30
  let guess = 30
end
let first = guess - 1
let last = guess + 1
set best_error = 1000
foreach code $&first $&guess $&last
  alterparam code = $code
  reset
  op
  if v(xdut.top) < 0.9
    echo error: code $code has no core current
    quit 1
  end
  let error = (v(vref) - 1.2)*1000
  echo code $code error $&error mV
  if abs(error) < abs($best_error)
    set best_error = $&error
    set best_code = $code
  end
end
let error_mv = $best_error
echo best code $best_code
print error_mv
.endc
.end
