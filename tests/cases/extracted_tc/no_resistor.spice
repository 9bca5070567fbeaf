* one_pnp, extracted by Magic
.subckt one_pnp vss e
X0 vss vss e sky130_fd_pr__pnp_05v5_W0p68L0p68
C0 e vss 1.0e-15
.ends one_pnp
