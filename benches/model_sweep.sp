* ==============================================================================
* model_sweep.sp : VREF at the mid code from -40 to 125 C
* ==============================================================================
* Included by model/run_model.py after the corner's header and cells.

.include ../cells/rufref.sp
.include load.sp
.include resistor_tc.sp

* ------------------------------------------------------------------------------
* Supply, enable and mid code
* ------------------------------------------------------------------------------
vsup   vsrc 0  dc {vdd} pwl(0 0 1u {vdd})
rsup   vsrc vdd  10
ren    vdd  en   10k

vcode  code 0  dc 16
.include trim_pins.sp

xdut   vdd 0 en trim4 trim3 trim2 trim1 trim0 vref rufref
xload  vref vdd 0 rufref_load

.include nodeset.sp

.save v(vref) v(xdut.top) v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.gate)

.control
* ------------------------------------------------------------------------------
* Temperature points as in tempco.sp
* ------------------------------------------------------------------------------
* Each point is the settled end of a power-up from all-zero, accepted only
* as a regulating core (TOP up, A equal to B within 1 mV).
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  alterparam resistor_temp = $celsius
  reset
  option temp = $celsius
  tran 200n 150u 0 1u uic
  meas tran vsettled avg v(vref)      from=145u to=150u
  meas tran toplow   min v(xdut.top)  from=145u to=150u
  let gap = abs(v(xdut.a) - v(xdut.b))
  meas tran gapmax   max gap          from=145u to=150u
  if (toplow < 0.9) | (gapmax > 1m)
    echo error: no regulating core at $celsius C after a power-up
    quit 1
  end
  meas tran va    avg v(xdut.a)    from=145u to=150u
  meas tran vb    avg v(xdut.b)    from=145u to=150u
  meas tran vc    avg v(xdut.c)    from=145u to=150u
  meas tran vtop  avg v(xdut.top)  from=145u to=150u
  meas tran vgate avg v(xdut.gate) from=145u to=150u
  echo point $celsius
  print vsettled va vb vc vtop vgate
  echo end
end
.endc
