# Core schematic not matched: kres undefined

## Seen in

`signoff extract signoff/rufref_core.toml`, after the resistor coefficient was added to the core. The match stopped with "cannot work out the size {(10 - 0.0592)*kres + 0.0592}", so neither LVS nor the extracted netlist could be produced.

## Cause

Every res_xhigh_po length in `cells/rufref_core.sp` is scaled by kres, but kres was defined only in `benches/resistor_tc.sp`, which the benches include. The layout-versus-schematic match reads the cell's own files and evaluates each size from the parameters set there, so kres and resistor_temp had no value.

## Fix

`scripts/write_core.py` writes `.param resistor_temp = 25` and the kres expression ahead of the subcircuit. At 25 C kres is exactly 1, so the match compares drawn lengths. In simulation signoff writes the corner's resistor_temp after these lines, and the benches still include `benches/resistor_tc.sp`, so every corner keeps its own coefficient. The tempco figure at tt with the extracted core, 51.5 ppm/C, equals the schematic's with the former wire loads.
