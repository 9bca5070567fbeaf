# M3's headroom and the high part, revision 3

## Seen in

The row psrr_high_part, 40 mismatch samples at tt, 125 C and 1.62 V, on the supply-referred gate line: 28.3 dB at worst and 14 samples under 40 dB. The nominal part reads 70 dB there once the amplifier's systematic offset is gone (note 90), so the row is set by the spread of the samples, not by the nominal part.

## Cause

At 1.62 V and 125 C the nominal part has TOP at 1.279 V, and M3 has 0.206 V of VSD against a VDSAT of 0.122 V, 84 mV over the edge of saturation. A sample's threshold mismatch moves each mirror device's VDSAT by a few mV, and so close to the edge each device's output conductance changes steeply with it. The rejection rests on M3's output conductance cancelling those of M1 and M2, which hold the core, and the mismatch breaks the cancellation. TOP alone explains only part of it: sample 33 gives 31 dB at a TOP of 1.276 V, under the nominal part's.

The budget of the review needs VSD >= VDSAT + 0.1 V with TOP at its highest. The highest sample's TOP is 1.307 V, which leaves M3 0.178 V below the 1.62 V supply less its 0.135 V source drop, about 45 mV short of 0.222 V.

## Attempts

Each figure is from `signoff sim` runs of the psrr and offset benches, 40 samples at tt, in clones with the cells of each attempt, on the extracted core with the resistor coefficient. All ran with the second stage scaled to the load's density (note 90, first form).

| Attempt | Worst sample | Under 40 dB | Mirror sigma | What went wrong |
|---|---|---|---|---|
| source resistors as built, 375 um | 24.8 dB | 9 | 0.20% | M3 too near the edge |
| source resistors 250 um, 45 mV more VSD | 35.8 dB | 1 | 0.247% | the mirror's sigma reached its 0.25% row |
| source resistors 190 um | 40.6 dB | 0, but 2 samples gave no operating point | 0.276% | mirror sigma over its row |
| M0 to M3 at W80 L10, same area, deeper in weak inversion | 37.1 dB | 1 | 0.213% | the gate line's coupling to VDD changed and a 1.3 V brown-out overshot 7.5% |
| same with 320 um source resistors | one sample at -0.05 dB, a false operating point | 1 | 0.231% | |

The row stays open in `signoff/pending` with the figure of the circuit as built. The levers left are a smaller trim step (TOP sits 15 steps over VREF at the mid code, so 3 mV steps instead of 4 mV give about 20 mV at 125 C), which redraws the core, and a mirror whose area grows with the lower degeneration, which adds gate capacitance to the gate line and costs phase margin (note 91).
