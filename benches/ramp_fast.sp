* ramp_fast : power-up from all-zero, 1 us VDD ramp, mid code
* ==============================================================================
* ramp_fast.sp : power-up from all-zero on a 1 us ramp
* ==============================================================================

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp
.include follow_temperature.sp

.param tramp = 1u

* ------------------------------------------------------------------------------
* Supply, enable and trim
* ------------------------------------------------------------------------------
* The transients run with uic, so every node starts at 0 V.
vsup   vsrc 0  dc {vdd} pwl(0 0 {tramp} {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

.param code = 16
vcode  code 0  dc {code}
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vsrc) v(vdd) v(vref) v(xdut.top) v(xdut.a) v(xdut.b) i(vsup) v(temperature)
.save @m.xdut.xstartup.xmst0.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xstartup.xmka2.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xstartup.xmkb0.msky130_fd_pr__nfet_01v8[id]

.control
* ------------------------------------------------------------------------------
* Reference point
* ------------------------------------------------------------------------------
* The settled end of a separate power-up with a 20 us supply ramp, held to a
* regulating core: TOP up, and A equal to B within 20 mV at a junction voltage.
alterparam tramp = 20u
reset
tran 100n 150u 0 200n uic
meas tran vref_settled avg v(vref) from=140u to=150u
let last = length(time) - 1
set vref_ref = $&vref_settled
if (v(xdut.top)[last] < 0.9) | (v(xdut.a)[last] < 0.3) | (abs(v(xdut.a)[last] - v(xdut.b)[last]) > 20m)
  echo the reference power-up does not end in a regulating core, so settling fails
  set vref_ref = 1000
end
alterparam tramp = 1u
reset

* ------------------------------------------------------------------------------
* Power-up
* ------------------------------------------------------------------------------
* Off devices on A and d2
set a_pfet_drains   = ( xstartup.xmka2 )
set d2_nfet_drains  = ( xamp.xmoffb xamp.xmaw )
set d2_nfet_sources = ( xamp.xmfl )

foreach device $a_pfet_drains
  save @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[id] @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]
  save @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[ibd]
end
foreach device $d2_nfet_drains $d2_nfet_sources
  save @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id] @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]
  save @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[ibs]
end

tran 100n 200u 0 200n uic
meas tran vref_v   avg v(vref)  from=190u to=200u
meas tran idd_avg  avg i(vsup)  from=190u to=200u
let idd_ua = -idd_avg*1e6
print idd_ua

* Settling: last entry into the 1% band about the reference
let band = abs(v(vref) - $vref_ref) / $vref_ref
* At slow_cold 1.62 V is the final supply, so the crossing is taken at
* 0.999 of it there
let supply_end = v(vsrc)[length(time)-1]
let threshold = 1.62
if supply_end < 1.6216
  let threshold = supply_end*0.999
end
meas tran t_supply when v(vsrc)=$&threshold rise=1
meas tran t_band   when band=0.01 cross=last
let band_end = band[length(band)-1]
* Inside the band before VDD reaches 1.62 V counts as no settling time
let settle_us = 1000
if band_end < 0.01
  let settle_us = (t_band - t_supply)*1e6
  if settle_us < 0
    let settle_us = 0
  end
end
print settle_us

* Start-up current after release, read from the transient: the sense stack,
* which carries the whole current of the pull-ups, and the leakage of the kick
* devices into A and the bias. An on-switch in an operating point
* reports a current with no path, so none is read from one.
let istart = abs(@m.xdut.xstartup.xmst0.msky130_fd_pr__nfet_01v8[id])
let istart = istart + abs(@m.xdut.xstartup.xmka2.msky130_fd_pr__pfet_01v8[id])
let istart = istart + abs(@m.xdut.xstartup.xmkb0.msky130_fd_pr__nfet_01v8[id])
let istart = istart + abs(@m.xdut.xstartup.xmsnx.msky130_fd_pr__nfet_01v8[id])
let istart = istart + abs(@m.xdut.xstartup.xmsw.msky130_fd_pr__nfet_01v8[id])
meas tran istart_avg avg istart from=190u to=200u
let istart_na = istart_avg*1e9
print istart_na

* Leakage into A and d2 after release. The kit's [id] is the size of the
* channel current, whichever way it flows, and leaves out the junctions, so
* each term takes its direction from [vds] and adds the junction on the
* node. A PMOS reports [vds] and [ibd] with the signs of an NMOS.
let into_a = 0
foreach device $a_pfet_drains
  let channel = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[id]
  let forward = 2*(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds] ge 0) - 1
  let into_a = into_a + forward*channel - @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[ibd]
end
let into_d2 = 0
foreach device $d2_nfet_drains
  let channel = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
  let forward = 2*(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] ge 0) - 1
  let into_d2 = into_d2 - forward*channel + @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[ibd]
end
foreach device $d2_nfet_sources
  let channel = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
  let forward = 2*(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] ge 0) - 1
  let into_d2 = into_d2 + forward*channel + @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[ibs]
end
meas tran into_a_avg  avg into_a  from=190u to=200u
meas tran into_d2_avg avg into_d2 from=190u to=200u

* Only a regulating core at the end gives a leakage figure
let last = length(time) - 1
let leak_a_na = 1000
let leak_d2_na = 1000
if (v(xdut.top)[last] >= 0.9) & (v(xdut.a)[last] >= 0.3) & (abs(v(xdut.a)[last] - v(xdut.b)[last]) <= 20m)
  let leak_a_na = abs(into_a_avg)*1e9
  let leak_d2_na = abs(into_d2_avg)*1e9
end
print leak_a_na leak_d2_na

* ------------------------------------------------------------------------------
* Curve for the datasheet
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata power_up.txt v(vdd) v(vref)
.endc
.end
