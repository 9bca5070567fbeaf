* psrr : supply rejection at 100 Hz, settled, mid code
* ==============================================================================
* psrr.sp : supply rejection at 100 Hz
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp

vsup   vsrc 0  dc {vdd} ac 1
rsup   vsrc vdd  10
ren    vdd  en   10k

vcode  code 0  dc 16
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Accepted only as a regulating core: TOP up, and A equal to B within 5 mV at
* a junction voltage. A plain one can land in the zero-current state or in a
* false solution of the xhigh_po model with nodes at hundreds of volts; then
* the end of a 200 us power-up from all-zero is taken instead, and the AC
* analysis below linearises about that same point.
op
if (v(xdut.top) < 0.9) | (v(xdut.a) < 0.3) | (abs(v(xdut.a) - v(xdut.b)) > 5m)
  echo plain operating point not regulating, taken from a power-up transient
  optran 0 0 0 100n 200u 0
  op
end
if (v(xdut.top) < 0.9) | (v(xdut.a) < 0.3) | (abs(v(xdut.a) - v(xdut.b)) > 5m)
  echo error: operating point is not a regulating core
  quit 1
end
if abs(v(vref) - 1.2) > 0.2
  echo error: VREF is outside 1.0 to 1.4 V
  quit 1
end
ac lin 1 100 100
let psrr_db = -db(v(vref))
print psrr_db
.endc
.end
