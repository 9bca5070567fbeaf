# NaN from the ss model at zero bias

## Cause

The ss model of an nfet_01v8 of exactly W 0.42, L 20 returns NaN at zero bias. All-zero transients start at that bias, so each slow_cold run stopped at its first time point with "timestep too small". The message named a PNP, not the NMOS.

## Fix

The start-up NMOS that had that size now use L = 16. These are the TOP devices of the sense stack and the four bias kick devices. Of the sizes tried, W 0.42, L 20 at zero bias in ss was the only one that failed.

## Seen in

All benches at slow_cold.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
