# Rufref trim and enable logic

The logic decodes the 5-bit trim code into 32 active-low tap selects and drives the power-down pair from EN. It is combinational and holds no state, so there is no reset to get wrong. `rtl/rufref_logic.sv` is synthesised onto sky130_fd_sc_hd by `rtl/synth.tcl`, which writes one netlist in two forms: the JSON that `scripts/logic_to_spice.py` turns into `cells/rufref_logic.sp` for the analog benches, and the Verilog that the OpenROAD flow places and routes. The simulated cell and the routed block therefore start from one netlist of 47 cells.

## 1 Function

The ports are as follows.

| Port | Direction | Function |
|---|---|---|
| en | input | high enables the reference |
| trim[4:0] | input | static trim code, 0 to 31 |
| sel_n[31:0] | output | sel_n[k] is low for code k only, whatever EN is |
| pd | output | the inverse of EN, to the amplifier, bias and start-up |
| pd_n | output | follows EN, to the mirror's pull-up |

## 2 Testbench

`rtl/rufref_logic_tb.sv` is self-checking. From power-up, with every input unknown, it applies all 64 combinations of EN and code in rising order, then again from unknown inputs in falling order, then in a fixed shuffled order. It then applies EN alone with the trim pins unknown, and every code with EN unknown. Every sel_n, pd and pd_n is compared with its expected level after each step, and every output left at x or z with all inputs driven is counted. A latch or a floating output shows as x or z, or as a level kept from an earlier step. An x on sel_n while EN is unknown would mean that EN reaches the decoder, where an EN edge could glitch the tap switches.

`make logic-bench` runs the testbench in Icarus on the RTL and on the synthesised netlist with the kit's functional cell models, and each run prints `failures` and `unknown_outputs`. It is the command bench `logic` in `signoff/rufref.toml`, with no corners, and its figures feed the rows logic_bench and logic_reset.

The planted fault `tests/faults/logic_taps_swapped.patch` swaps sel_n[14] and sel_n[15] in the RTL. The testbench reports 28 failures on each netlist, and signoff's fault run reports it caught by logic_bench.

## 3 Layout flow

`make flow` runs `scripts/logic_flow.sh`. In an emptied `build/flow` it synthesises the RTL, runs the stock OpenROAD flow of the sky130hd platform to the final GDS and the flow's KLayout DRC, times the routed block with `scripts/flow_timing.tcl`, simulates the routed netlist in the testbench, and prints the figures through `scripts/flow_figures.py`. It is the command bench `flow`. The settings are in `rtl/flow/config.mk` and the constraints in `rtl/flow/rufref_logic.sdc`.

The flow's own synthesis is skipped and the netlist of `rtl/synth.tcl` is placed as it is. Port buffers and timing-driven placement are off, because both replace synthesised cells (doc/notes/61-placement-removes-pd-n-buffer.md). In the run below the routed netlist has the same 47 cells as `cells/rufref_logic.sp`. The die is 60 x 60 um, much larger than its 254 um2 of logic cells need, so that the platform's power grid fits (doc/notes/60-flow-power-grid-width.md).

The block is timed at two corners, each with a 5% derate (early 0.95, late 1.05), as the following table shows.

| Corner | Liberty view | Why |
|---|---|---|
| slow | ss, −40 °C, 1.60 V | at 1.60 V the ss cells are slower cold than at 100 °C, and 1.60 V is the view nearest the 1.62 V floor |
| fast | ff, −40 °C, 1.95 V | less hold slack than ff at 100 °C, and 1.95 V is the view nearest the 1.98 V ceiling |

The outputs drive transistor gates rather than flops, so a virtual clock of 10 ns stands for the time an input edge may take to reach the analog blocks. EN to pd and pd_n has one period. The trim pins are static, so trim to sel_n has ten. The hold check stays at the launch edge, where its slack is the shortest input to output delay. The loads are the analog gates plus about 100 um of route (50 fF on pd, 20 fF on pd_n, 10 fF on each sel_n), and each input is driven by a buf_2. The timing script also counts timing paths from EN to any sel_n, which must be none, and the figure reader fails if any output lacks a path at either corner. Both are unit-tested in `tests/test_flow_timing.py` and `tests/test_flow_figures.py`.

## 4 Results

The figures below come from the logic and flow benches of the `make test` of 2026-12-26 at commit f6ab4d3.

| Figure | RTL | Synthesised | Routed | Limit |
|---|---|---|---|---|
| Testbench failures | 0 | 0 | 0 | at most 0 |
| Outputs unknown with inputs driven | 0 | 0 | 0 | at most 0 |
| Setup slack, slow | | | 9.312 ns | at least 0 |
| Setup slack, fast | | | 9.738 ns | at least 0 |
| Hold slack, slow | | | 0.303 ns | at least 0 |
| Hold slack, fast | | | 0.114 ns | at least 0 |
| Violations (routing DRC, antenna nets, slew, capacitance, fanout, KLayout DRC) | | | 0 | at most 0 |
| Timing paths from EN to sel_n | | | 0 | at most 0 |

The whole flow takes 45 to 50 s with two cores.

## 5 What is not checked

The flow's `make lvs` fails as installed, because KLayout stops reading the CDL with "Pin count mismatch between circuit definition and circuit call: 6 expected, got 7". The routed netlist is therefore checked by simulation, over every input combination, and not against the GDS. The kit has no 125 °C Liberty view, and the nearest supply views are 1.60 V and 1.95 V rather than 1.62 V and 1.98 V, so those ends of the specification are not timed. The analog benches simulate the same cells as transistors in `cells/rufref_logic.sp`, without the routed wiring.
