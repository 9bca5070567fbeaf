* noise : output noise 10 Hz to 100 kHz, settled, mid code
* ==============================================================================
* noise.sp : integrated VREF noise from .noise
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
noise v(vref) vsup dec 20 10 100k
print all > noise_terms.txt
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
