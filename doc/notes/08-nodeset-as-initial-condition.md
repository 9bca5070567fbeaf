# Nodesets taken as initial conditions

## Cause

With uic, ngspice starts each node that has a .nodeset at its guess. The transients meant to start from all-zero therefore began with VREF near 1.2 V, and the power-up in the dip bench did not happen at all.

## Fix

benches/nodeset.sp now also gives each nodeset node an .ic of 0 V. An operating point ignores .ic, so the guesses still serve the operating points. benches/loop.sp, which carries its own nodesets, holds the same nodes at 0 V in the same way.

## Seen in

dip.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
