# Slow restart after a 1 us dip to 0 V

## Seen in

dip at tt and slow_cold: after the 1 us dip VREF settles 70.5 and 58.9 us after VDD returns, against the specification's 50 us. The 50 us dip settles in 29.0 us at tt.

## Cause

A 1 us dip leaves the core half charged. When VDD returns, A and B sit near 0.13 to 0.2 V with B about 60 mV above A, and the kick node is only partly lifted. The amplifier reads B above A and drives the gate line up, so the mirror turns off and TOP falls to 0.04 V by 120 us. The kick then fires again and the core comes up about 140 us, some 55 us after the return.

## Attempts

A stronger injection into A (W = 1 instead of 0.42 in the three kick PMOS), run outside CI in a copy, left dip at tt at 77.0 us and enable at slow_cold at 67.9 us, so it was not kept. The dip now restarts through the floor on d2 and the gate-line pull-down of note 80, which also carries the stronger injection.

Every figure in this note comes from `signoff sim` runs of the dip and enable benches on the extracted core, not from the model.
