# 1 Corner crossings

Besides the four signed-off corners, the benches were run outside CI at two more crossings of the specification's ranges: fast transistors at 125 °C with the low supply of 1.62 V and low passives, and fast transistors at 125 °C and 1.98 V with high passives. A third crossing, slow transistors with low passives at −40 °C and 1.62 V, is a corner of `signoff/rufref.toml`, so CI runs every row there. The runs below are those of `make crossings`, `signoff sim build/crossings.toml BENCH --corner CORNER --samples 0`, with `-j 2` added, from a clone of commit 97adae6 on 2026-12-26 (blocks as schematics with the resistor coefficient, the core extracted with the same coefficient), with the corners of `benches/crossings.toml`. The circuit is the one of this revision. The whole run took 54 minutes on two cores.

## 1.1 Results

The table gives the figure of each bench at each crossing, worst over the bench's own points.

| Figure | Limit | ff, 125 °C, 1.62 V, res and cap low | ff, 125 °C, 1.98 V, res and cap high |
|---|---|---|---|
| VREF at code 16 (V) | 1.14 to 1.26 | 1.2004 | 1.1970 |
| Supply current (µA) | 13 at tt | 8.63 | 6.38 |
| Settling after a 1 µs ramp (µs) | 50 (budget 40) | 24.6 | 36.7 |
| Start-up current after release, 125 °C (nA) | 50 | 29.9 | 25.6 |
| Leakage into A after release (nA) | 2 | 0.013 | 0.013 |
| Net leakage into d2 after release (nA) | 1 | 0.085 | 0.085 |
| Settling after a 1 ms ramp, code 31 (µs) | 50 | 0 | 0 |
| VREF over its settled value on the 1 ms ramp (%) | 5 | 0.90 | 1.39 |
| Start-up firings on the 1 ms ramp | 1 | 1 | 1 |
| Bias current after the 1 ms ramp (µA) | 0.1 | 0.44 | 0.33 |
| Settling after a dip (µs) | 50 (budget 40) | 22.8 | 32.8 |
| Settling after EN rises (µs) | 50 (budget 40) | 25.0 | 36.9 |
| Supply current with EN low (nA) | 100 | 12.8 | 17.0 |
| Largest trim step (mV) | 8 | 5.42 | 5.40 |
| Supply rejection at 100 Hz, 1.62 V (dB) | 40 | 60.0 | 70.5 |
| Phase margin (°) | 55 (budget 60) | 53.2, missed | 66.7 |
| Gain margin (dB) | 10 (budget 12) | 13.8 | 16.9 |
| Input pair VSD (V) | 0.15 | 0.261 | 0.256 |
| Temperature coefficient after trim (ppm/°C) | 60 (30 stretch) | 37.5, stretch missed | 30.3, stretch missed |
| Largest VREF overshoot in a brown-out or EN pulse (%) | 5 | 2.0 | 4.1 |
| Start-up firings in one brown-out or EN event | 1 | 1 | 1 |
| Settling after a brown-out or EN pulse (µs) | 50 (budget 40) | 18.7 | 24.8 |

The phase margin at ff, 125 °C and 1.62 V misses the specification's 55°, at 53.2° (52.9° on 05d9194, before the loads of note 90). This crossing is not a corner of the sign-off, and the row stands in `signoff/pending` with the attempts of note 91. The overshoot at the high-passive crossing is 4.1%, under the 5% row but thinner than at any signed-off corner. Every other figure is met. Against the run on 05d9194, the amplifier's loads at the second stage's density (note 90) moved the pair's VSD from 0.195 and 0.190 V to 0.261 and 0.256 V, the supply rejection at the low-supply crossing from 52.6 to 60.0 dB, and the trimmed temperature coefficient there from 38.8 to 37.5 ppm/°C.

The earlier circuit, with the Miller capacitor, missed the brown-out overshoot at both crossings (11.9 and 37.7%), the slow ramp at 1.98 V (185.7 µs) and the same phase margin (53.5°), with a temperature coefficient of 28.9 ppm/°C at the low-supply crossing.

## 1.2 Earlier runs

An earlier revision missed the supply rejection at slow transistors with low passives (39.2 dB), which made that crossing a corner of every row (`notes/14-tail-headroom-cold.md`).

# 2 High part

`make high-part` runs the tempco bench on a copy of the committed tree patched by `tests/cases/high_part.patch`, whose R1 is 11% shorter, so the core current and TOP are about 12% and 66 mV higher and the trim falls to a lower code. It runs at the two corners with 1.62 V, where M3 has the least headroom, on the schematic core (`--schematic`) with the resistor coefficient.

The run of 2026-12-26 on commit 94814f1, the circuit of this revision, gave the figures below, with the nominal part's from the tempco row of the make test of 97adae6 beside them. Both corners ran into one output folder, so only the last one's TOP is kept.

| Figure | Corner | Nominal part | High part | Limit |
|---|---|---|---|---|
| Temperature coefficient after trim (ppm/°C) | slow_cold | 30.1 | 28.4 | 60 |
| TOP over −40 to 125 °C (V) | slow_cold_passive_low | | 1.299 to 1.374 | |
| Temperature coefficient after trim (ppm/°C) | slow_cold_passive_low | 30.8 | 35.8 | 60 |

The high part meets the limit at both corners. At slow_cold_passive_low its VREF still falls by 5.0 mV from 110 to 125 °C, where M3 nears triode and the loop asks for more current than the d2 clamp lets through (note 70), against 7.7 mV and 46.6 ppm/°C in the run of 2026-12-25 on commit b76ddc4 (26.9 ppm/°C at slow_cold). The Miller circuit gave 27.1 and 27.3 ppm/°C. The high part's supply rejection at 125 °C and 1.62 V is the row psrr_high_part over 40 mismatch samples, which is still open (note 92).
