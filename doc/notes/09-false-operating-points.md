# False operating points

## Cause

Plain operating points at slow_cold and fast_hot, and at some trim codes, landed in the zero-current state or in false solutions of the res_xhigh_po model. Those solutions put nodes at tens to thousands of volts, for example B at 46 V.

## Fix

The settling references of the start benches now come from a separate power-up transient. It is accepted only when the core regulates, with TOP above 0.9 V and A equal to B within 20 mV (first 5 mV, widened because mismatch samples reach about 4 mV of amplifier offset). The codes, trim and tempco benches take all their figures from transients. The AC benches (psrr, noise and loop) take their operating point from the transient operating point of ngspice, a 200 µs power-up from all-zero, and fall back to a plain one only when that does not end regulating. A plain one at fast_hot once passed the check yet gave a loop gain with no unity crossing.

## Seen in

Operating points at slow_cold and fast_hot, and at some trim codes.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
