# Rufref core layout

The drawn core holds the parts of Rufref whose matching sets VREF: the 3 x 3 PNP array with Q3, the resistor network (R1, the R2 string with its 32 taps, and R3) and the error amplifier's input pair. It is drawn by `layout/rufref_core.py`, a klayout.db script that reads its sizes and segment counts from `scripts/write_core.py`, so a change of those constants redraws the core and rewrites its schematic together. The GDS is written to `build/gds/` and never committed.

![Core layout](layout.png)

## 1 Floorplan

The core is 236.5 x 128.1 um (30,451 um2). The pair fills the lower right, R3 the lower left, and the upper band holds the unit resistors, the PNP array and the string's step segments. A contacted p+ ring surrounds the core and splits it into these blocks, and the PNP collectors, R3's lower end and every resistor dummy are tied to it as vss.

The blocks are drawn as follows.

| Block | Drawn as | Matching |
|---|---|---|
| Q1, Q2 | nine units of the kit's pnp_05v5_W0p68L0p68 cell at a 3.98 um pitch, collector rings merged | Q1 is the centre unit and the eight Q2 units surround it, so both share one centroid |
| Q3 | one more unit, beside the array | none needed |
| R1 and the string base | 42 res_xhigh_po strips, W = 1 um, L = 10 um, in one row | R1's five units sit in the middle of the base's 37 units |
| String steps | 32 strips, W = 1 um, L = 3.6 um, one per tap and the base's step piece | every tap is labelled at the top edge |
| R3 | 24 strips, W = 1 um, L = 100 um | one row, one width |
| Input pair | 16 fingers a device, W = 18.75 um, L = 16 um, in four rows | rows alternate ABBA and BAAB, so the pair is a common centroid |

Every resistor row has a shorted dummy strip at each end, and every pair row a dummy gate at each end, tied to the tail. The pair's n-well is its own ring, contacted between its rows and tied to the tail, so the pair has no body effect. Every port is labelled on metal in the top cell, and so is every inner node of the resistor chains (r1m1, n1, r3m1 and so on), so that benches which probe them, such as the resistor noise sources, reach them in the extracted core.

## 2 Checks

The core is judged by `signoff run signoff/rufref_core.toml`, a configuration of kind analog. The results below come from its run in the `make test` of 2026-12-25 at commit 99a071d named in the README, on the extracted core with the resistor coefficient.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no error |
| LVS, Magic against netgen | match, 110 devices after parallel and series merging, with the pair's 8 dummy gates and the 6 shorted resistor dummies dropped |
| Extraction | capacitance only, 2.93 pF of wiring and well in all |
| Row dvbe, dVBE of the 1:8 array at 0.5 uA a branch | 2.175, 2.165 and 2.167 kT/q at tt, slow_cold and fast_hot, within 2.07 to 2.21 |
| Planted fault | caught by LVS |

The dvbe row is held to within 3% of NF ln 8 = 2.14, from the kit's NF of 1.028. The bench, `benches/core.sp`, feeds the branches from current sources and has no supply, so the corner's VDD does not reach it.

The planted fault, `tests/faults/core_q2_as_q1.patch`, wires the Q2 unit to the right of Q1 as a second Q1. The array then runs at 2:7, and LVS reports two Q1 units and seven Q2 units. The drawing stays DRC-clean, as such a slip would.

## 3 Extraction with the resistor coefficient

Magic's netlist carries the drawn resistor lengths, so its resistors would be flat in temperature, unlike the schematic's. `scripts/extracted_tc.py` rewrites it as `build/extracted/rufref_core_tc.spice`. Each res_xhigh_po keeps the kit device and its width, and its body length becomes `{(L - 0.0592)*kres + 0.0592}`, the form the schematic uses. The file sets resistor_temp to 25 C, where kres is 1, so the sign-off match compares drawn lengths, and every corner then writes its own resistor_temp after it. Every other line, Magic's capacitance included, is copied unchanged.

The cell's `extracted` key in both `signoff/rufref.toml` and `signoff/rufref_core.toml` names that file, so every bench of the top level simulates the extracted core with the coefficient. `make layout` draws the GDS, extracts it with `signoff extract` and runs the rewrite, and `make test` and `make signoff` depend on it.

## 4 Extracted against schematic

The extracted figures come from the `make test` of 2026-12-25 at commit 3fd6aa9, the revision with the Miller amplifier. The schematic figures come from `signoff sim signoff/rufref.toml BENCH --corner CORNER --schematic` on the same revision, whose core has no wire loads. Both carry the resistor coefficient. The comparison was not repeated for the supply-referred gate line of the current revision, whose core is drawn and extracted the same way.

The table gives each figure on both netlists.

| Bench | Corner | Figure | Schematic | Extracted |
|---|---|---|---|---|
| ramp_fast | tt | VREF at code 16 | 1.2024 V | 1.2024 V |
| ramp_fast | tt | supply current | 6.653 uA | 6.653 uA |
| ramp_fast | tt | settling after a 1 us ramp | 29.3 us | 25.3 us |
| tempco | tt | box coefficient after trim | 26.1 ppm/C | 26.0 ppm/C |
| loop | fast_hot | phase margin, gain margin | 63.9 deg, 12.6 dB | 63.2 deg, 11.6 dB |
| psrr | slow_cold, 1.62 V | supply rejection at 100 Hz | 41.3 dB | 41.2 dB |
| noise | tt | output noise, 10 Hz to 100 kHz, .noise estimate | 247 uVrms | 250 uVrms |

The extraction adds about 250 fF on A, 270 fF on B, 150 to 180 fF on each drain and 2.5 pF on the tail, most of it the pair's n-well. It costs about 0.7 degrees of phase margin and 1 dB of gain margin at fast_hot, and it changes no row's verdict.

## 5 Files

The layout is built from these files.

| File | Contents |
|---|---|
| `layout/rufref_core.py` | the klayout.db script that draws the core |
| `scripts/extracted_tc.py` | the rewrite of the extracted netlist, tested by `tests/test_extracted_tc.py` on `tests/cases/extracted_tc/` |
| `scripts/draw_layout_png.py` | renders `doc/layout.png` from the GDS (`make picture`) |
| `benches/core.sp` | the dvbe bench of the core alone |
| `signoff/rufref_core.toml` | the analog configuration, its row and its planted fault |
