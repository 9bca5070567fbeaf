# d2 wind-up in dropout

## Seen in

brownout at tt, the 200 us hold at 1.3 V: d2 sat at 1.09 V against 0.63 V when regulating, and settling after the return took 50.05 us. ramp_slow at tt: d2 climbed to 1.10 V while VDD passed 1.2 to 1.4 V, and TOP then ran up with VDD to 1.42 V before the loop caught it.

## Cause

In dropout the mirror cannot give the current the loop asks for, so the first stage keeps charging d2 and the far plate of the Miller capacitor. The gate line stops at the rail, where the second stage is in triode, but d2 goes on until the pair runs out of tail. When VDD returns, the second stage keeps sinking hard until the first stage has pulled d2 back through the 15 pF, about 20 us at the small error that the capped M1 and M2 currents give it.

## Fix

A pfet_01v8_lvt follower from the gate line onto d2 (W 4, L 1, drain to VSS, n-well on VDD). It holds d2 at the gate line plus one VSG, so in dropout the second stage settles where it sinks what its source gives and d2 stays at its own level (0.665 V against 0.632 V at tt, 1.3 V). With its n-well on d2 it held d2 at 0.627 V, but it then conducted at 1.62 V and tt, where the gate line rests only 0.24 V under d2, and psrr fell to 18.3 dB. With the well on VDD the body effect keeps it off there (psrr 43.1 dB at tt). A pfet_01v8 follower was tried first and held d2 only at 1.02 V, because its threshold is too high. With the well on d2, brownout settled in 25.5 us at tt, 45.2 at slow_cold, 14.6 at fast_hot and 20.2 at slow_cold_passive_low, and the 1 ms ramp at tt no longer overshot (peak 1.286 V at code 31, against 1.426 V). With the well on VDD the brownout bench at tt settles in 30.35 us (50.05 before the follower). The other corners were not rerun.

The follower does not cure the overshoot when the supply returns or the slow-ramp settling. Notes 37 and 38 cover those.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.

The follower was later removed, because it cost 15 dB of supply rejection at fast_hot and 1.62 V, and brownout settling met 50 us at every corner without it once the Miller capacitor was reduced (note 18).
