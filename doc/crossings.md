# 1 Corner crossings

Besides the four signed-off corners, the benches were run outside CI at two more crossings of the specification's ranges: fast transistors at 125 °C with the low supply of 1.62 V and low passives, and fast transistors at 125 °C and 1.98 V with high passives. A third crossing, slow transistors with low passives at −40 °C and 1.62 V, is a corner of `signoff/rufref.toml`, so CI runs every row there. The runs below used `signoff sim build/crossings.toml BENCH --corner CORNER --samples 0` on 2026-12-26, on commit 05d9194, whose circuit is the signed-off one (blocks as schematics with the resistor coefficient, the core extracted with the same coefficient), with the corners of `benches/crossings.toml`. `make crossings` then stopped at the first miss, the phase margin at the low-supply crossing, so the loop at the high-passive crossing and the tempco bench at both were run by the same command on their own. `make crossings` now runs every bench at every crossing and exits non-zero after the last if any row missed.

## 1.1 Results

The table gives the figure of each bench at each crossing, worst over the bench's own points.

| Figure | Limit | ff, 125 °C, 1.62 V, res and cap low | ff, 125 °C, 1.98 V, res and cap high |
|---|---|---|---|
| VREF at code 16 (V) | 1.14 to 1.26 | 1.2069 | 1.2031 |
| Supply current (µA) | 13 at tt | 8.68 | 6.41 |
| Settling after a 1 µs ramp (µs) | 50 | 26.2 | 38.2 |
| Start-up current after release, 125 °C (nA) | 50 | 30.2 | 25.9 |
| Settling after a 1 ms ramp, code 31 (µs) | 50 | 0 | 0 |
| Start-up firings on the 1 ms ramp | 1 | 1 | 1 |
| Bias current after the 1 ms ramp (µA) | 0.1 | 0.44 | 0.33 |
| Settling after a dip (µs) | 50 | 22.6 | 32.6 |
| Settling after EN rises (µs) | 50 | 26.7 | 38.3 |
| Supply current with EN low (nA) | 100 | 12.8 | 16.9 |
| Largest trim step (mV) | 8 | 5.48 | 5.44 |
| Supply rejection at 100 Hz, 1.62 V (dB) | 40 | 52.6 | 62.8 |
| Phase margin (°) | 55 | 52.9, missed | 67.0 |
| Gain margin (dB) | 10 | 13.8 | 17.1 |
| Input pair VSD (V) | 0.15 | 0.195 | 0.190 |
| Temperature coefficient after trim (ppm/°C) | 60 (30 stretch) | 38.8, stretch missed | 26.7 |
| Largest VREF overshoot in a brown-out or EN pulse (%) | 5 | 3.2 | 3.3 |
| Start-up firings in one brown-out or EN event | 1 | 1 | 1 |
| Settling after a brown-out (µs) | 50 | 17.1 | 20.2 |

One figure misses and one stretch figure misses, as in the run of 2026-12-25 on commit e89b99c. The phase margin at ff, 125 °C and 1.62 V is 52.9° (53.0° on e89b99c), under the specification's 55°. The 29 pF compensation capacitor trades this margin against the start at slow_cold, where the fast-ramp and EN settling stand at 49.4 µs against 50 (`notes/80-supply-referred-start.md`), and this crossing is not a corner of the sign-off. It stands in `signoff/pending`. At the same crossing VREF rises by 1.6 mV from 110 to 125 °C, so the trimmed temperature coefficient is 38.8 ppm/°C, within the specification's 60 but above the 30 of the stretch goal. A run of that deck at 110 and 125 °C with the d2 clamp removed, and another with the core kick at its former width, moved VREF by no more than 0.03 mV on e89b99c, so neither causes it. The model's amplifier fixture shows the input offset rising at the hot end (`notes/71-model-fixtures-master-diode.md`).

Against the run on e89b99c, the two circuit changes since (the d2 clamp's reference at L = 12, and the gate-line pull-down's reference running only while the start-up kicks) moved the supply current at the crossings down by 0.2 µA, the brown-out overshoot from 2.9 and 2.0% to 3.2 and 3.3%, and the brown-out settling from 17.7 and 18.9 µs to 17.1 and 20.2 µs. Every other figure moved by 0.4 of its unit or less.

The earlier circuit, with the Miller capacitor, missed the brown-out overshoot at both crossings (11.9 and 37.7%), the slow ramp at 1.98 V (185.7 µs) and the same phase margin (53.5°), with a temperature coefficient of 28.9 ppm/°C at the low-supply crossing.

## 1.2 Earlier runs

An earlier revision missed the supply rejection at slow transistors with low passives (39.2 dB), which made that crossing a corner of every row (`notes/14-tail-headroom-cold.md`).

# 2 High part

`make high-part` runs the tempco bench on a copy of the committed tree patched by `tests/cases/high_part.patch`, whose R1 is 11% shorter, so the core current and TOP are about 12% and 66 mV higher and the trim falls to a lower code. It runs at the two corners with 1.62 V, where M3 has the least headroom, on the schematic core (`--schematic`) with the resistor coefficient.

The run of 2026-12-25 on commit b76ddc4, whose circuit is the signed-off one, gave the figures below, with the nominal part's from the tempco row of the make test of f3511fe beside them.

| Figure | Corner | Nominal part | High part | Limit |
|---|---|---|---|---|
| TOP over −40 to 125 °C (V) | slow_cold | 1.245 to 1.282 | 1.301 to 1.377 | |
| Temperature coefficient after trim (ppm/°C) | slow_cold | 26.0 | 26.9 | 60 |
| TOP over −40 to 125 °C (V) | slow_cold_passive_low | 1.245 to 1.286 | 1.301 to 1.377 | |
| Temperature coefficient after trim (ppm/°C) | slow_cold_passive_low | 32.4 | 46.6 | 60 |

The high part meets the limit at both corners, but at slow_cold_passive_low its VREF falls by 7.7 mV from 110 to 125 °C, where M3 nears triode and the loop asks for more current than the d2 clamp lets through (note 70). With the clamp's earlier threshold the same run gave 80.4 ppm/°C at slow_cold. The Miller circuit gave 27.1 and 27.3 ppm/°C. The high part's supply rejection at 125 °C and 1.62 V is the row psrr_high_part over 40 mismatch samples, which is still open (`notes/19-psrr-high-part.md`).
