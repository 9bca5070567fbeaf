* ==============================================================================
* load.sp : VREF load, 2 pF and a PMOS pair's gates
* ==============================================================================

* The pair's supply copies the domain's VDD without loading it, so the IP's
* supply current is measured alone.
.subckt rufref_load vref vdd vss
* Next stage's 2 pF, as kit MIM
xcload  vref vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Input pair of the next stage, both gates on VREF, biased by its own source
bload  lsup vss  v = v(vdd)
iload  lsup ltail  dc 2u
xmla   vss vref ltail lsup  sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlb   vss vref ltail lsup  sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends rufref_load
