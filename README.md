# Rufref

Rufref is a 1.200 V bandgap voltage reference for the always-on domain of a SKY130 chip at 1.8 V. It feeds a retention LDO and a brown-out comparator while the rest of the die sleeps, so it is built for low standby current: 6.7 µA at 1.8 V, 27 °C and the typical corner, in simulation of the schematic. It has its own start-up, which watches the reference itself, a 5-bit trim of the PTAT ratio, an enable pin and an on-chip RC filter in front of its output. It works from 1.62 to 1.98 V and from −40 to 125 °C.

Every analog block is a transistor-level SPICE subcircuit on the kit's devices, hand-written except the 32-way tap selector, which a short script types out. The trim decoder is synthesised SystemVerilog, turned into a subcircuit of the kit's standard cells, and simulated as transistors with the rest. The core (PNP array, resistor network and input pair) is drawn, and every bench simulates its extraction; `doc/layout.md` describes the layout and compares extracted figures with the schematic's. The table below comes from an earlier run on the schematic.

## 1 Block diagram

```
  VDD ─┬──────────┬──────────┬─────────────┬────────────────────────┐
       │ M1       │ M2       │ M3          │                        │
 gate ─┴──────────┴──────────┤             │ beta-multiplier bias   │ start-up
       │350k      │350k      │ TOP ────────┼──────────────────────> │ NMOS sense on TOP
       A          B          │             │ ib ──> amplifier       │ and nbias, kicks
       │          R1         R2 string     │ nbias ───────────────> │ the gate line and ib
       Q1 (1)     Q2 (8)     32 taps ── 32:1 PMOS mux ── Rf ──┬── VREF
                             │                                Cf
                             C ── Q3 ‖ R3                     │
  error amplifier: + = B, − = A, out = gate                   VSS
  logic: en, trim[4:0] ─> sel_n[31:0] (one-hot, active low), pd, pd_n
```

The error amplifier holds A and B equal, so the core current is ΔVBE/R1, proportional to absolute temperature. M3 copies it into the R2 string above Q3, and the selected tap gives VBE3 plus a trimmed share of the PTAT drop. R3 across Q3 bends Q3's current so that the zero-slope point falls at 1.200 V. The two 350 kΩ resistors put M1 and M2 at the same drain voltage as M3, which sets the supply rejection.

## 2 Results

Every bench runs the whole reference: the blocks as hand-written schematics and the core as its extraction from the drawn layout. Every res_xhigh_po body, in the schematics and in the extraction, carries the kit's documented temperature coefficient, which the combined library drops in ngspice; it is applied by scaling each body length at the simulation temperature (`benches/resistor_tc.sp`, `scripts/extracted_tc.py`). The corners are tt (1.8 V, 27 °C), slow_cold (ss, 1.62 V, −40 °C, res and cap high), fast_hot (ff, 1.98 V, 125 °C, res and cap low) and slow_cold_passive_low (ss, 1.62 V, −40 °C, res and cap low). The mismatch rows use 40 fixed-seed samples at tt. Rows not yet met stand in `signoff/pending` with their best figure and the attempts made (`doc/notes/`).

<!-- results: written by scripts/results_table.py -->
<!-- results: end -->

Runs outside CI bear on two cases. `make high-part` runs the tempco bench on a copy whose TOP sits about 66 mV high, at the two 1.62 V corners (section 2 of `doc/crossings.md`). `make crossings` runs the benches at two more crossings of the specification's ranges (`doc/crossings.md`).

## 3 Pins

The top cell is `rufref` in `cells/rufref.sp`, with these ports.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| en | input | high enables; low powers the core, amplifier, bias and start-up down |
| trim4 … trim0 | input | static trim code, 0 to 31; code 16 is the untrimmed centre |
| vref | output | 1.200 V after trim, through about 200 kΩ and 1 pF; drives 2 pF and a PMOS pair's gates |

## 4 Use

The project needs the `signoff` command, which is installed on this machine (`signoff help`). It judges the project against the specification's locked limits, and its last line is the verdict: only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN. It also needs ngspice, Yosys with `read_slang`, Python 3 with pytest, and the sky130A PDK under `$PDK_ROOT`.

Two commands do everything from a fresh clone:

```
make demo    # power-up from all-zero at tt: prints VREF, supply current and settling
make test    # rebuilds the netlists and the core layout, runs the unit tests, prints signoff/pending, runs signoff
```

`make demo` runs `signoff sim signoff/rufref.toml ramp_fast --corner tt`. `make test` is what CI runs through `.ci/run`, which installs pytest first. `make logic` alone rebuilds `cells/rufref_logic.sp` from `rtl/rufref_logic.sv`. `make layout` draws the core, extracts it and gives the extracted resistors the body coefficient, and `make picture` renders `doc/layout.png`. The KLayout Python module is taken from `$PYTHON_EXE`.

## 5 Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one leaf subcircuit a file; `rufref.sp` joins them. `rufref_logic.sp` is generated by `scripts/logic_to_spice.py`, `rufref_core.sp` by `scripts/write_core.py` and `rufref_mux.sp` by `scripts/write_mux.py` |
| `layout/` | `rufref_core.py`, the klayout.db script that draws the core |
| `rtl/` | the trim and enable logic and its Yosys script |
| `benches/` | ngspice decks, one or more rows each; `load.sp` is the VREF load |
| `signoff/` | `rufref.toml`, the locked limits it includes, `rufref_core.toml` for the drawn core, and `pending` |
| `tests/` | unit tests of the netlist converter and the extraction rewrite, their inputs, and the planted start-up and layout faults |
| `doc/` | the design review table, the layout description and picture, and one note for each design failure met |

## 6 Design notes

The changes from the usual 3.3 V design, with the public articles that describe the same hazards cited by translated title and section, are in `doc/notes/changes-from-3v3.md`. Each design failure met on the way has a short note beside it, with its cause and fix.
