* offset : amplifier input offset, V(B) - V(A) settled
* ==============================================================================
* offset.sp : error amplifier input offset in the closed loop
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp
.include follow_temperature.sp

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
vsup   vsrc 0  dc {vdd} pwl(0 0 1u {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

vcode  code 0  dc 16
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vref) v(xdut.top) v(xdut.a) v(xdut.b) v(temperature)
.save @m.xdut.xmirror.xm1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmirror.xm3.msky130_fd_pr__pfet_01v8[id]

.control
* ------------------------------------------------------------------------------
* Settled loop
* ------------------------------------------------------------------------------
* The loop holds the pair's gates apart by exactly the input-referred offset
* of the amplifier, pair and load together, so V(B) - V(A) is read from a
* power-up from all-zero rather than from an operating point that could be a
* false one. The mismatch rows run at tt, 27 C; the systematic rows run at
* each corner at -40, 27 and 125 C.
tran 100n 150u 0 200n uic
let difference = v(xdut.b) - v(xdut.a)
meas tran offset_avg avg difference from=140u to=150u
meas tran top_low    min v(xdut.top) from=140u to=150u
meas tran a_low      min v(xdut.a)   from=140u to=150u
let regulating = (top_low >= 0.9) & (a_low >= 0.3)
let offset_mv = offset_avg*1000
if regulating = 0
  echo the power-up does not end in a regulating core
  let offset_mv = 1000
end
print offset_mv

* ------------------------------------------------------------------------------
* Core mirror
* ------------------------------------------------------------------------------
* M3 against M1 in the same power-up, read from the transient device
* currents. The loop sets M1's current, so the difference is the mirror's
* own error, which a trim at 27 C leaves in the slope.
meas tran i_m1 avg @m.xdut.xmirror.xm1.msky130_fd_pr__pfet_01v8[id] from=140u to=150u
meas tran i_m3 avg @m.xdut.xmirror.xm3.msky130_fd_pr__pfet_01v8[id] from=140u to=150u
let mirror_pct = (i_m3/i_m1 - 1)*100
if regulating = 0
  let mirror_pct = 1000
end
print mirror_pct
.endc
.end
