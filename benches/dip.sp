* dip : settled, VDD to 0 V and back, short and long dips
* ==============================================================================
* dip.sp : VDD dip to 0 V and back, short and long
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* Power-up at 0, dip at 80 us with 1 us edges; hold is 1 us or 50 us.
.param hold = 1u
.param tdip = 80u
vsup   vsrc 0  dc {vdd} pwl(0 0 1u {vdd} {tdip} {vdd} {tdip+1u} 0 {tdip+1u+hold} 0 {tdip+2u+hold} {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

vcode  code 0  dc 16
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vsrc) v(vdd) v(vref) v(xdut.top) v(xdut.a) v(xdut.b)

.control
* ------------------------------------------------------------------------------
* Reference point
* ------------------------------------------------------------------------------
* The settled end of a separate power-up with no dip, held to a regulating
* core: TOP up, and A equal to B within 20 mV at a junction voltage.
alterparam tdip = 1
reset
tran 100n 150u 0 200n uic
meas tran vref_settled avg v(vref) from=140u to=150u
let last = length(time) - 1
set vref_ref = $&vref_settled
if (v(xdut.top)[last] < 0.9) | (v(xdut.a)[last] < 0.3) | (abs(v(xdut.a)[last] - v(xdut.b)[last]) > 20m)
  echo the reference power-up does not end in a regulating core, so settling fails
  set vref_ref = 1000
end
alterparam tdip = 80u
reset

* ------------------------------------------------------------------------------
* Short and long dips
* ------------------------------------------------------------------------------
set worst = 0
foreach hold 1u 50u
  alterparam hold = $hold
  reset
  tran 20n 200u uic
  let band = abs(v(vref) - $vref_ref) / $vref_ref
  let supply_end = v(vsrc)[length(time)-1]
  let threshold = 1.62
  if supply_end < 1.6216
    let threshold = supply_end*0.999
  end
  meas tran t_return when v(vsrc)=$&threshold rise=2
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

  * VDD and VREF of each dip
  set name = dip_{$hold}.txt
  set wr_singlescale
  set wr_vecnames
  wrdata $name v(vdd) v(vref)
end
let settle_us = $worst
print settle_us
.endc
.end
