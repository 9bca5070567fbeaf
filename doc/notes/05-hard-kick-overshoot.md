# Overshoot from a hard kick

## Cause

With wide kick devices the gate line was pulled to near 0 V and the core ran far above its current. B rose 0.8 V above A. At release the amplifier slewed the core off, and B then held its charge on the 400 um2 gate of the input pair. The loop stayed off until the next kick, so the circuit cycled and enable settled only after 42 us.

## Fix

The kick devices are now long and only nudge the block they act on. Their sizes as built are given in 06-bias-kick-overdrive.md.

## Seen in

enable.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
