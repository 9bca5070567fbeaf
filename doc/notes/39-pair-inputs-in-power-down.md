# Pair inputs below ground while disabled

## Seen in

The design review's D8 case: with EN low, A and B fall to about -0.8 V at tt and -0.9 V at slow_cold, and after a 2 us EN pulse at slow_cold the first start-up collapsed twice before it held.

## Cause

When the tail turns off it falls by about 1.2 V, and the pair's gate capacitance carries A and B down with it. Nothing else holds them while disabled, since Q1, the Q2 units and R1 are then off.

## Why no level is added

No junction forward-biases at -0.9 V on these nodes. A and B reach the emitters of the PNPs (reverse-biased against their grounded bases), the drain of the PMOS injection (in an n-well at VDD), the poly drain-levelling resistors and the pair's gates. When EN rises, the tail comes back up and couples A and B up by the same charge. The double collapse was a property of the old start-up, which let go as soon as TOP first came up. The current one holds its kick through the first overshoot and injects into A, so the loop starts from the low-current side. The brownout bench, which ends in a 2 us EN pulse, counted at most one firing per event at tt, slow_cold, fast_hot and slow_cold_passive_low with the first version of the follower of note 36, and enable at tt settled in 45.4 us. Enable was not rerun at the other corners. A pull-down on A and B would only add its off-state leakage to the core at 125 C.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.
