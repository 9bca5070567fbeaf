# 1 Corner crossings

Besides the four signed-off corners, the benches were run outside CI at two more crossings of the specification's ranges: fast transistors at 125 °C with the low supply of 1.62 V and low passives, and fast transistors at 125 °C and 1.98 V with high passives. A third crossing, slow transistors with low passives at −40 °C and 1.62 V, is a corner of `signoff/rufref.toml`, so CI runs every row there. The runs below used `signoff sim build/crossings.toml BENCH --corner CORNER --samples 0` on 2026-12-25, on the revision whose sign-off is given in the README (blocks as schematics with the resistor coefficient, the core extracted with the same coefficient), with the corners of `benches/crossings.toml`; `make crossings` repeats them.

## 1.1 Results

The table gives the figure of each bench at each crossing, worst over the bench's own points.

| Figure | Limit | ff, 125 °C, 1.62 V, res and cap low | ff, 125 °C, 1.98 V, res and cap high |
|---|---|---|---|
| VREF at code 16 (V) | 1.14 to 1.26 | 1.2005 | 1.1971 |
| Supply current (µA) | 13 at tt | 12.21 | 9.04 |
| Settling after a 1 µs ramp (µs) | 50 | 22.3 | 23.4 |
| Start-up current after release, 125 °C (nA) | 50 | 29.9 | 25.6 |
| Settling after a 1 ms ramp, code 31 (µs) | 50 | 0 | 185.7, missed |
| Start-up firings on the 1 ms ramp | 1 | 1 | 1 |
| Bias current after the 1 ms ramp (µA) | 0.1 | 0.44 | 0.33 |
| Settling after a dip (µs) | 50 | 17.2 | 21.5 |
| Settling after EN rises (µs) | 50 | 38.3 | 35.0 |
| Supply current with EN low (nA) | 100 | 14.0 | 18.1 |
| Largest trim step (mV) | 8 | 5.43 | 5.40 |
| Supply rejection at 100 Hz, 1.62 V (dB) | 40 | 48.0 | 45.4 |
| Phase margin (°) | 55 | 53.5, missed | 75.7 |
| Gain margin (dB) | 10 | 10.1 | 12.3 |
| Input pair VSD (V) | 0.15 | 0.194 | 0.190 |
| Temperature coefficient after trim (ppm/°C) | 60 | 28.9 | 28.3 |
| Largest VREF overshoot in a brown-out or EN pulse (%) | 5 | 11.9, missed | 37.7, missed |
| Start-up firings in one brown-out or EN event | 1 | 1 | 1 |
| Settling after a brown-out (µs) | 50 | 25.4 | 33.8 |

Three figures miss. The brown-out overshoot misses here as at every corner of the sign-off, for the reason given in `notes/38-supply-return-gate-coupling.md`, and it stands in `signoff/pending`. The slow ramp at 1.98 V settles late for the reason of the same row at tt and fast_hot (`notes/37-ramp-tracking-error.md`), and it stands in `signoff/pending`. The phase margin at ff, 125 °C and 1.62 V is 53.5°, under the specification's 55°. The Miller capacitor was cut from 15 to 11 pF for the supply rejection at slow_cold (`notes/18-psrr-loop-gain.md`), and this crossing, which is not a corner of the sign-off, gives the margin back. It is recorded here as an open case, and the supply-referred gate line of note 50 is the fix that removes the trade.

## 1.2 Earlier runs

An earlier revision missed the supply rejection at slow transistors with low passives (39.2 dB), which made that crossing a corner of every row (`notes/14-tail-headroom-cold.md`).

# 2 High part

`make high-part` runs the tempco bench on a copy of the committed tree patched by `tests/cases/high_part.patch`, whose R1 is 11% shorter, so the core current and TOP are about 12% and 66 mV higher and the trim falls to a lower code. It runs at the two corners with 1.62 V, where M3 has the least headroom, on the schematic core (`--schematic`) with the resistor coefficient.

The run of 2026-12-25 gave the figures below, with the nominal part's from the tempco row of the same revision beside them.

| Figure | Corner | Nominal part | High part | Limit |
|---|---|---|---|---|
| TOP over −40 to 125 °C (V) | slow_cold | 1.244 to 1.278 | 1.300 to 1.375 | |
| Temperature coefficient after trim (ppm/°C) | slow_cold | 27.7 | 27.1 | 60 |
| TOP over −40 to 125 °C (V) | slow_cold_passive_low | 1.244 to 1.283 | 1.300 to 1.381 | |
| Temperature coefficient after trim (ppm/°C) | slow_cold_passive_low | 28.2 | 27.3 | 60 |

The high part holds its temperature coefficient with M3 at the least headroom. Its supply rejection at 125 °C and 1.62 V is the row psrr_high_part over 40 mismatch samples, which is still open (`notes/19-psrr-high-part.md`).
