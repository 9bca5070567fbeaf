# Mux switch port order

## Cause

The tap switches in rufref_mux were written with their nodes in drain, source, gate order, but the pfet_01v8 subcircuit of the kit takes drain, gate, source and body. The sel_n outputs of the logic therefore drove the taps, and TOP sat at VDD. VREF read 1.78 V and the IP drew 44 uA at tt.

## Fix

Each switch now has its nodes in d g s b order, as out, sel_n, tap and vdd. The mux netlist is typed out by scripts/write_mux.py instead of by hand.

## Seen in

ramp_fast at tt, in its first run.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
