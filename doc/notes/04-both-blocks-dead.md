# Both blocks dead after a fast ramp

## Cause

On a 1 us supply ramp the PMOS gates of the mirror and of the bias are carried up with VDD by their gate capacitance. Neither pull-up of the sense node conducts, since both copy those gates, and the sense node has no current to rise. The circuit started only from leakage, after about 90 us. EN rising leads to the same state, because power-down leaves both gates at VDD.

## Fix

A 50 fF MIM capacitor, xcup, from VDD to the sense node lifts it on each ramp and dip. A precharge PMOS, xmpre, holds the node high during power-down, which covers EN rising. Two inverters buffer the node. The coupling capacitor then sees only one small gate, and the kick devices get a full swing.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
