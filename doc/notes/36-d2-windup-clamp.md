# d2 wind-up in dropout

## Seen in

brownout at tt, the 200 us hold at 1.3 V: d2 sat at 1.09 V against 0.63 V when regulating, and settling after the return took 50.05 us. ramp_slow at tt: d2 climbed to 1.10 V while VDD passed 1.2 to 1.4 V, and TOP then ran up with VDD to 1.42 V before the loop caught it.

## Cause

In dropout the mirror cannot give the current the loop asks for, so the first stage keeps charging d2 and the far plate of the Miller capacitor. The gate line stops at the rail, where the second stage is in triode, but d2 goes on until the pair runs out of tail. When VDD returns, the second stage keeps sinking hard until the first stage has pulled d2 back through the 15 pF, about 20 us at the small error that the capped M1 and M2 currents give it.

## Fix

A pfet_01v8_lvt follower from the gate line onto d2 (W 4, L 1, drain to VSS, n-well on d2). It holds d2 at the gate line plus one VSG, so in dropout the second stage settles where it sinks what its source gives and d2 stays at its own level (0.627 V against 0.632 V at tt, 1.3 V). It stays off at every regulating point, where the gate line sits well above its dropout level. A pfet_01v8 follower was tried first and held d2 only at 1.02 V, because its threshold is too high. With the lvt follower brownout settles in 25.5 us at tt, and the 1 ms ramp no longer overshoots (peak 1.286 V at code 31, against 1.426 V). The loop at tt moved from 77.4 to 77.1 degrees of phase margin.

The follower does not cure the overshoot when the supply returns or the slow-ramp settling. Notes 37 and 38 cover those.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.
