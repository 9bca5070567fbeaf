# Load supply step at power-up

## Cause

The PMOS pair of the VREF load in benches/load.sp had its own DC supply, at full VDD from t = 0. The step coupled through the gates of the pair and lifted VREF at the start of each power-up.

## Fix

The supply of the load now copies the VDD of the bench through a controlled source, bload, so it ramps with VDD. The current of the load is still not counted in the supply current of the IP.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
