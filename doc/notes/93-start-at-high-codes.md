# Start at high trim codes and on trimmed samples

## Seen in

The start benches ran at code 16 only. With the code as a parameter, the 1 µs ramp from all-zero at slow_cold settled in 53.5 µs at code 31 and 46.5 µs at code 0, and the EN start in 53.4 µs at code 31, against 50 µs. Twenty mismatch samples, each trimmed at 27 °C and then started at slow_cold (bench ramp_trimmed), settled in 42.2 to 56.5 µs, one of them over 50 µs. These are `signoff sim` runs of ramp_fast, enable and ramp_trimmed on the circuit of 92b8228.

## Cause

One transient at slow_cold, code 31, with the inner nodes saved, shows three things.

1. The compensation capacitor (29 pF on node z, behind Rz = 110 kΩ from d2) is empty at every start. The start floor's follower drove d2, so it charged z only through Rz, at about 0.5 µA. z took about 28 µs to reach its regulating level of 0.60 V, and the core's current rose from a third of its value at 12 µs to its value only at about 30 µs.
2. The kick into A stayed on until the start-up let go, at about 38 µs. It ran the core up to 20% over its regulating current. VREF charged at that current, rose 1.06% above its value after the release, and came back only as fast as the loop, whose time constant at slow_cold is near 10 µs. At code 16 the tap's PTAT share is smaller, so the same excess left VREF inside its 1% band.
3. VREF itself charges from M3's 0.33 µA through the string below the tap, Q3 and Rf, about 1.7 MΩ into 3.35 pF (τ ≈ 5.8 µs at code 31), so it needs about 25 µs once the core's current is right.

## Fix

1. The floor's follower drives z directly, so it charges the compensation capacitor within a few µs to the floor's level, and d2 follows through Rz.
2. The kick into A stops as soon as the mirror conducts, taken from the gate-line pull-down's own sense. The kick then never runs the core over its current.
3. The d2 clamp is no longer held off while the start-up kicks. The floor's reference is a mirror of ib, which runs several times over its current while the bias kick pulls ib down, and the follower on z stored that level. After a 50 µs dip to 0 V at slow_cold the stage then ran 1.5 times over its current, and VREF overshot 2.8%. The clamp bounds the stage at 1.05 to 1.13 times its current, and it acts on d2 behind Rz, so it does not short the floor.
4. The bias kick is five L = 16 devices in series instead of four. At the end of the kick the amplifier's tail falls from its overdriven level and drags A and B down through the pair's gate capacitance, and after a 200 ns EN pulse at slow_cold they sat near 0 V for 5 µs.

In `signoff sim` runs of the changed circuit the 1 µs ramp settles in at most 35.5 µs at slow_cold over codes 0, 16 and 31, and the design's 40 µs budget for the fast ramp and the EN start is met. The figures of the sign-off run are in the datasheet, section 7.

## Attempts on the way

Each figure is from ngspice runs of the decks that `signoff sim` writes, with the cells of each attempt put in, on the extracted core, with the resistor coefficient on every res_xhigh_po body. Start is the 1 µs ramp at slow_cold, codes 31 and 0, settled against the end of the same run. Pulse is EN low for 200 ns from a settled part at slow_cold. Dip is 50 µs at 0 V at slow_cold. Events are the brownout bench at the four corners. Samples are the 20 trimmed samples of ramp_trimmed at slow_cold. Each change of the netlist redraws the samples, so sample numbers do not compare between rows.

| Attempt | Start, code 31 / 0 | Other figures | What went wrong |
|---|---|---|---|
| landed circuit | 53.4 / 46.2 µs | pulse 32.0 µs, dip 39.4 µs, events 3.1% | the kick's excess current at code 31 |
| kick stops when the mirror conducts, follower on d2 | 57.6 / 55.0 µs | | no excess current, but z charged through Rz and the current was right only at 36 µs |
| follower on z, kick unchanged | 50.0 / 44.1 µs | 3.5% over its value at code 31 | the kick ran the core over its current against a charged capacitor |
| follower on z, kick stops when the mirror conducts | 34.0 / 31.1 µs | pulse 39.5 µs, dip 40.7 µs, events 3.9% at fast_hot | the overdriven floor reference left z high after short EN pulses and dips |
| same, floor at 2.5 bias units and start_n held until the bias runs | 41.7 / 40.0 µs | pulse 54.3 µs | without the floor during the bias kick, A and B collapsed after the 200 ns pulse |
| follower on z, floor reference off while the bias kick runs (a new amplifier port) | 47.5 / 45.4 µs | pulse 53.3 µs | slower start, and the same collapse |
| two followers, on d2 as before and on z once the bias runs | 43.6 / 42.4 µs | dip 29.0 µs, events 2.9% and 36.5 µs, samples up to 48.6 µs | samples within 3% of the 50 µs row |
| follower on z, kick stops, bias kick of five devices | 36.0 / 33.0 µs | pulse 35.2 µs, dip 42.5 µs | the dip missed its 40 µs budget, met before |
| same with four devices, floor at 1.75 bias units | 37.2 / 34.0 µs | dip 37.0 µs, events settle 40.6 µs | the 200 ns pulse missed the 40 µs budget |
| kick also while the bias kick runs, floor at 1.5 bias units | 39.3 / 35.7 µs | pulse 29.4 µs, dip 28.1 µs | two firings on the 10 µs brown-out to 0.9 V at slow_cold_passive_low |
| filter capacitor at 0.8 pF | about 2 µs faster | 500 ns pulse 3.9 to 4.2% at fast_hot | overshoot and a higher noise estimate, for little time |
| kept: follower on z, kick stops, five-device bias kick, clamp acts while kicking | 36.0 / 33.0 µs | pulse 35.4 µs, dip 38.2 µs, events 3.5% and 38.8 µs, samples up to 45.7 µs | |

A review of the change with only the specification and the plan found the overdriven floor reference (row V1 of Table 6 of `doc/design_review.rst`) and proposed to switch the reference off while the bias kick runs. That is the sixth row above, and the clamp was kept instead.
