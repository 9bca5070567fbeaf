* ==============================================================================
* model_pnp.sp : one PNP unit, collector and base currents against VEB
* ==============================================================================
* Included by model/run_model.py after the corner's header and cells.

* The core's unit, with its base and collector returned through their own
* sources so that both currents are read. The emitter sweep reaches below
* 1 nA and above 100 uA at every temperature; the fit takes 1 nA to 100 uA.
xq     coll base emit  sky130_fd_pr__pnp_05v5_W0p68L0p68
vemit  emit 0  dc 0.6
vbase  base 0  dc 0
vcoll  coll 0  dc 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  reset
  option temp = $celsius
  dc vemit 0.25 1.05 0.005
  let celsius = 0*v(emit) + $celsius
  let ie = -i(vemit)
  let ib = i(vbase)
  let ic = i(vcoll)
  wrdata pnp.txt celsius v(emit) ie ic ib
end
.endc
