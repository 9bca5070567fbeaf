# Resistor noise writer stopped on scaled lengths

## Seen in

`make test`, at its first step. `scripts/write_resistor_noise.py` stopped with "xcore.xr1_0: needs numeric w and l", and the committed `benches/resistor_noise.sp` still listed the core's former resistors (two R1 units 2.85 um wide, whose middle node r1m no longer exists).

## Cause

Every res_xhigh_po length became `{(L - 0.0592)*kres + 0.0592}` when the resistor coefficient was added. The writer split each instance into words at spaces and read `l` as a number, so the expression could not be read, and the noise netlist was not regenerated.

## Fix

The writer reads each value whole, braces included, and takes L from that exact form, which is the body at 25 C where kres is 1. Any other expression still fails. The noise netlist was regenerated from the present cells. The chain nodes it names (r1m1, n1 and so on) are labelled in the core layout, so the noise bench reaches them in the extracted core too; it gave 274 uVrms at tt there.
