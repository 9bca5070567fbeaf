# Start time, phase margin and event overshoot

## Seen in

The design review of revision 3 asked for every start within 40 us and a phase margin of at least 60 deg at every corner and crossing, on a circuit that settled the 1 us ramp and the EN start in 49.4 us at slow_cold and had 58.2 deg at fast_hot and 52.9 deg at ff, 125 C, 1.62 V with res and cap low. The supply and EN events (rows brownout_overshoot and brownout_kicks) must keep their 5% and one firing, now with EN pulses of 200 ns and 500 ns as well.

## Cause

The three figures pull against each other through the same few devices.

1. After the gate line is pulled down (about 10 us at slow_cold), d2 climbs from the start floor to its regulating level through the compensation capacitor, and the loop then settles with a crossover near 17 kHz at slow_cold. A higher floor or a smaller capacitor shortens both, and each costs something else.
2. Once the core runs, M3's 0.33 uA at slow_cold must charge VREF's 3.35 pF and TOP's own capacitance through the tap. The tap's PMOS mux switch, with its n-well at VDD, conducts only once the tap is above about 0.75 V at ss and -40 C, so VREF starts to move about 10 us after TOP does.
3. A floor above about 0.8 of the stage's regulating current makes the core run over its current when the start-up fires on a part that is still charged, as after a 200 ns EN pulse, and VREF overshoots.
4. The start-up's copy of M1 (xmsp) puts 5.2 pF on the gate line, 18% of its capacitance. Its gate capacitance goes to VDD, so it also carries the gate line with a supply edge, as the 6 pF feed-forward capacitor does. Removing it raises the gate-line pole, and the supply returns then overshoot.

## Fix

The floor now holds one stage device at two bias units, 0.6 to 0.75 of its regulating current over corner and temperature (a quarter before), and the compensation stays at 29 pF. The start at slow_cold came down from 49.4 to 43.6 us, and to 45.4 us once the filter capacitor grew by 0.2 pF to hold the noise estimate (note 90), and the supply and EN events keep their overshoot under 3.5% at fast_hot. The phase margin stays near 58 deg at fast_hot, over the specification's 55 but under the 60 budget. The phase-margin budget of 60 deg at every corner is not met and stands in `signoff/pending`. The start budget of 40 us was met later by charging the compensation capacitor directly and stopping the kick into A once the mirror conducts (note 93).

## Attempts on the way

Each figure is from ngspice runs of the decks that `signoff sim` writes, with the cells of each attempt put in, on the extracted core, with the resistor coefficient on every res_xhigh_po body. Start is settle_us of ramp_fast at slow_cold, PM the loop bench at fast_hot (at the crossing where marked), and overshoot the brownout bench at fast_hot with the three EN pulses.

| Attempt | Start | PM | Overshoot | What went wrong |
|---|---|---|---|---|
| landed circuit | 49.4 us | 58.2 deg, 53.1 at the crossing | 3.6% | margins thin |
| stage at the load's density (note 90) and xmsp at 1/16 of M1's area | 53.8 us | 62.9 deg at the crossing | 7.7% with the floor below | the stage's gm and the gate line's coupling to VDD both fell |
| same, floor at two bias units on one copy | 46.9 us | | | |
| same, 22 pF | 39.8 us | 58.1 deg at the crossing | | margin gone |
| same, floor at 2.5 bias units, 26 pF | 40.9 us | | | |
| same, floor at 3 bias units, 26 pF | 38.0 us | | 7.7% | the floor ran the core over its current at fast_hot after a short EN pulse, and a dip at slow_cold overshot 1.1% and settled in 44.6 us |
| gate-line pull-down held until M1's copy carries two bias units | 56.4 us | | | after the kick let go, the core fell back and recovered over 30 us |
| loads at 1.5 times (note 90), Rz at 20 or 22 instead of 15 um | 55.6, 58.5 us | 61.6, 62.8 deg | 4.0%, 2.6% | the larger zero resistor slowed the start by 6 to 9 us, and gain margin fell to 12.3 dB at the crossing (10.9 dB at 28 um) |
| loads at 1.5 times, mirror at W80 L10 | 51.9 us | 59.3 deg at the crossing | 7.5% | the gate line's coupling to VDD changed, and the 1.3 V brown-out overshot |
| loads at 1.5 times, floor at 2.5 bias units, 32 pF | 43.9 us | 61.5 deg | 5.4% | the EN pulses overshot |
| loads at 1.5 times, floor at two bias units, 32 pF | 46.5 us | 61.3 deg | 5.35% | the return from 200 us at 1.3 V overshot at fast_hot, and 4.3% at tt |
| loads at 1.45 times, floor at two bias units, 29 pF | 43.6 us | 57.3 deg | 3.4% | phase margin under 60, start over 40 us |
| kept: the same with Cf at 1.1 pF instead of 0.9 pF | 45.4 us | 57.3 deg | 3.1% | phase margin under 60, start over 40 us |

The slow part of the start turned out to be the compensation capacitor, charged through the zero resistor, and the kick's excess current after the release (note 93), not the mux switch.
