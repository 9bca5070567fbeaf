# Step limit of the 32-code transient

## Seen in

`make test` at commit e40cc33: the trim and tempco_samples rows had no value for mismatch sample 7 at tt, because ngspice stopped the 472 us code-stepping transient at 281.9 us with "Timestep too small", on a PNP unit of the core. The other 39 samples and the four corners ran.

## Cause

The transient's step limit had been raised from 100 ns to 250 ns to save CPU time, after a check at tt and slow_cold without mismatch had shown the code voltages within 0.01 mV of the 100 ns run. At a code change the tap switches and the string move at once, and with the longer steps the solver on that sample could not recover from the edge.

## Fix

The step limit is back at 100 ns in `benches/codes.sp` and `benches/tempco.sp`, as it was in every earlier run of the 40 samples. The CPU time was saved elsewhere: each temperature point of the tempco bench is read at 100 us of its power-up instead of 150 us.
