* tempco : trim at 27 C, then VREF from -40 to 125 C, box method
* ==============================================================================
* tempco.sp : box temperature coefficient after trim at 27 C
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp

vsup   vsrc 0  dc {vdd}
rsup   vsrc vdd  10
ren    vdd  en   10k

.param code = 16
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.control
* ------------------------------------------------------------------------------
* Trim at 27 C
* ------------------------------------------------------------------------------
option temp=27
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
let vref_lo = $vref_0
let vref_hi = $vref_31
let guess = floor((1.2 - vref_lo)/(vref_hi - vref_lo)*31 + 0.5)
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
  let error = (v(vref) - 1.2)*1000
  if abs(error) < abs($best_error)
    set best_error = $&error
    set best_code = $code
  end
end
echo trimmed to code $best_code, error $best_error mV

* ------------------------------------------------------------------------------
* Temperature sweep on the trimmed code
* ------------------------------------------------------------------------------
* Each point is its own operating point, checked for core current
alterparam code = $best_code
reset
set vmax = 0
set vmin = 10
set vsum = 0
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$celsius
  op
  if v(xdut.top) < 0.9
    echo error: no core current at $celsius C
    quit 1
  end
  let vpoint = v(vref)
  echo temp $celsius vref $&vpoint
  if vpoint > $vmax
    set vmax = $&vpoint
  end
  if vpoint < $vmin
    set vmin = $&vpoint
  end
  let sum = $vsum + vpoint
  set vsum = $&sum
end
let vmean = $vsum/34
let tc_ppm = ($vmax - $vmin)/(vmean*165)*1e6
print tc_ppm
.endc
.end
