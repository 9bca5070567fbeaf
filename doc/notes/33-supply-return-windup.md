# VREF overshoot when the supply returns

## Seen in

brownout at tt: after 200 us at 1.3 V, VREF reached 1.535 V (27% over) and settled 67.7 us after VDD crossed 1.62 V. ramp_slow at tt settled in 105.7 us for the same reason. Both figures are the same before and after the start-up change of notes 30 to 32, so the start-up is not the cause.

## Cause

The amplifier winds up while the core is in dropout. At 1.3 V the gate line sits at 0.107 V, which is where it must be for the most current there, but the first stage drives d2, and with it the Miller capacitor's far plate, up to 1.1 V, 0.47 V above its operating level. When VDD returns the gate line follows VDD by only about a quarter of the step, because the 15 pF Miller capacitor holds it to d2. M3 then drives TOP to 1.62 V. The drain resistors of M1 and M2 cap their current near 0.9 uA, so B rises only about 20 mV above A, the pair gives only a fraction of its tail to pull d2 down, and d2 takes about 40 us to come back.

## Fix

Not made in this branch. A clamp referred to a threshold voltage, such as an NMOS follower from ib, only acts a threshold below the operating level of the gate line and leaves the mirror at several times its current. The fix that fits the review (E2) is a slew assist that limits the wind-up of d2 in dropout and returns it within a few us. It must be sized against the loop and run at every corner.

The wind-up of d2 is now held by the follower of note 36. The overshoot that remains is note 38, and the slow-ramp settling note 37. The follower was later replaced by the clamp of note 70.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.
