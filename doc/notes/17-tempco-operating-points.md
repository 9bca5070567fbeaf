# Temperature points from plain operating points

## Seen in

The tempco bench at tt on the extracted core stopped with "out of range for ^" at 95 C, and at several other temperatures and corners the operating point did not regulate (TOP near 0 V, B at about 105 V), so the power-up fallback ran there. A run over 40 mismatch samples took about four times longer than the nominal one.

## Cause

Each point was a plain `op` started from the nodesets of 27 C. At some temperatures Newton's method wandered into the false solutions of the res_xhigh_po model (note 09) and, once, into an overflow inside the model's expression, which ngspice reports as an error even though the bench went on. The fallback transients and gmin stepping took most of the run time.

## Fix

Every temperature point is now the settled end of a 150 us power-up from all-zero, with a 1 us largest step, accepted only as a regulating core. A run at tt takes about 85 s, and the figure at tt moved by less than 0.01 ppm/C. The code-step transient at 27 C keeps its 100 ns largest step: with 500 ns one of 40 mismatch samples stopped with "timestep too small" in the trim logic.

Every figure in this note comes from `signoff sim` runs of the tempco bench on the extracted core, whose resistors carry the kit's documented coefficient through `scripts/extracted_tc.py`, not from the model.
