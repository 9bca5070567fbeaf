* psrr : supply rejection at 100 Hz, settled, mid code
* ==============================================================================
* psrr.sp : supply rejection at 100 Hz
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp

vsup   vsrc 0  dc {vdd} ac 1
rsup   vsrc vdd  10
ren    vdd  en   10k

.param code = 16
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.control
op
if v(xdut.top) < 0.9
  echo error: operating point has no core current
  quit 1
end
ac lin 1 100 100
let psrr_db = -db(v(vref))
print psrr_db
.endc
.end
