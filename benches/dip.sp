* dip : settled, VDD to 0 V and back, short and long dips
* ==============================================================================
* dip.sp : VDD dip to 0 V and back, short and long
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* Power-up at 0, dip at 80 us with 1 us edges; hold is 1 us or 50 us.
.param hold = 1u
vsup   vsrc 0  dc {vdd} pwl(0 0 1u {vdd} 80u {vdd} 81u 0 {81u+hold} 0 {82u+hold} {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

.param code = 16
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vdd) v(vref) v(xdut.top)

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
* Short and long dips
* ------------------------------------------------------------------------------
set worst = 0
foreach hold 1u 50u
  alterparam hold = $hold
  reset
  tran 20n 200u uic
  let band = abs(v(vref) - $vref_ref) / $vref_ref
  meas tran t_return when v(vdd)=1.62 rise=2
  meas tran t_band   when band=0.01 cross=last
  let band_end = band[length(band)-1]
  let settle_dip = 1000
  if band_end < 0.01
    let settle_dip = (t_band - t_return)*1e6
    if settle_dip < 0
      let settle_dip = 0
    end
  end
  echo dip hold $hold settles in $&settle_dip us
  if settle_dip > $worst
    set worst = $&settle_dip
  end
end
let settle_us = $worst
print settle_us
.endc
.end
