# signoff extract refused to run before the rewrite existed

## Seen in

`make layout` from a clean build folder. `signoff extract signoff/rufref_core.toml` failed with "there is no file build/extracted/rufref_core_tc.spice".

## Cause

The cell's `extracted` key names the rewritten netlist, which is made from the output of `signoff extract`. The command checks that the key's file exists before it extracts, so the first build could never start.

## Fix

The path sits in `[vars]` of `signoff/rufref_core.toml`, and the Makefile extracts with `-D extracted=`, which leaves the cell on Magic's own netlist for that one command. `scripts/extracted_tc.py` then writes the rewritten file that `signoff run` reads.
