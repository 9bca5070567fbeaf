# Tempco power-up lost at tt and cold, open

## Seen in

tempco at tt, which powers the part up from all-zero at each of its twelve temperatures. Three runs of `signoff sim signoff/rufref.toml tempco --corner tt` gave:

| Core | resistor_temp during the sweep | Result |
|---|---|---|
| schematic with the former wire loads | held at 27 | 51.5 ppm/C |
| schematic without wire loads | held at 27 | no regulating core at -25 C |
| extracted, with the coefficient | held at 27 | 51.5 ppm/C |

The bench sets `option temp` for each point but never moves resistor_temp, so the resistors stay at the corner's 27 C over the whole sweep. A copy of the bench (kept under `build/`, not committed) that runs `alterparam resistor_temp`, `reset` and `option temp` at each point, and before the trim at 27 C, stopped with "no regulating core at -40 C" on the extracted core and on the schematic alike.

## Cause

In the failing power-up at tt, 1.8 V and -40 C, with the resistors at their -40 C value, kick toggles between the rails for the whole 150 us, TOP swings between -0.6 and 1.4 V, and A and B end near 0 V with the gate line at 0.85 V. The start-up does not hold the core once it releases it, as in finding D4 of the review, and whether a given power-up ends regulating depends on a few tens of fF at the core's nodes. The layout did not cause it, since the schematic with the coefficient fails at the same point.

## Fix

None yet in this revision. The extracted core regulates at every point of the tempco bench as committed. Two items stay open: the bench's missing `alterparam resistor_temp`, and the start-up's hold on the core at tt and -40 C. Until both are closed, the extracted tempco figures in `doc/layout.md` are for resistors held at the corner's temperature.
