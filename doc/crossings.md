# 1 Corner crossings

Besides the three signed-off corners, every bench was run once outside CI at three crossings of the specification's ranges: slow transistors with low passives at −40 °C and 1.62 V, fast transistors at 125 °C with the low supply of 1.62 V, and fast transistors at 125 °C and 1.98 V with high passives. The runs used `signoff sim` on the schematic netlists on 2026-12-25, with the corners of `benches/crossings.toml`; `make crossings` repeats the last two. The first crossing is now a corner of `signoff/rufref.toml`, so CI runs every row there.

## 1.1 First run

Supply rejection at slow transistors with low passives came out at 39.2 dB, under the specification's 40 dB, while every other figure passed. The cause and fix are in `notes/14-tail-headroom-cold.md`. The runs below were made after that fix.

## 1.2 Results

The table gives the figure of each bench at each crossing, worst over the bench's own points.

| Figure | ss, −40 °C, 1.62 V, res and cap low | ff, 125 °C, 1.62 V, res and cap low | ff, 125 °C, 1.98 V, res and cap high |
|---|---|---|---|
| VREF at code 16 (V) | 1.2008 | 1.2109 | 1.2016 |
| Settling after a 1 µs ramp (µs) | 9.6 | 6.7 | 14.5 |
| Start-up current after release, 125 °C (nA) | 9.2 | 12.7 | 11.0 |
| Settling after a 1 ms ramp, code 31 (µs) | 0 | 0 | 0 |
| Bias current after the 1 ms ramp (µA) | 0.25 | 0.39 | 0.29 |
| Settling after a dip (µs) | 7.7 | 6.3 | 12.3 |
| Settling after EN rises (µs) | 17.8 | 9.0 | 13.6 |
| Supply current with EN low (nA) | 0.3 | 11.0 | 15.1 |
| Largest trim step (mV) | 3.95 | 6.93 | 6.83 |
| Supply rejection at 100 Hz, 1.62 V (dB) | 50.7 | 52.1 | 49.5 |
| Phase margin (°) | 78.0 | 75.6 | 89.9 |
| Gain margin (dB) | 20.1 | 15.9 | 14.3 |
| Temperature coefficient after trim (ppm/°C) | 27.9 | 42.9 | 21.3 |

Each figure meets its row's limit. Only whole-circuit benches exist, so the crossings were run on the whole circuit rather than block by block.
