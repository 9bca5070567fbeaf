* codes : VREF at every trim code, largest adjacent step
* ==============================================================================
* codes.sp : VREF at all 32 trim codes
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
* Each code from a fresh operating point, held to a running core
* ------------------------------------------------------------------------------
set worst = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  if v(xdut.top) < 0.9
    echo error: code $code has no core current
    quit 1
  end
  let vcode = v(vref)
  echo code $code vref $&vcode
  if $code > 0
    let step = abs(vcode - $previous)*1000
    if step > $worst
      set worst = $&step
    end
  end
  set previous = $&vcode
end
let step_mv = $worst
print step_mv
.endc
.end
