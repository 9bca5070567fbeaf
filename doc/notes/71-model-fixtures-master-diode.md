# Model amplifier fixtures after the master diode

## Seen in

`signoff sim signoff/rufref.toml model --corner tt` after the second stage became a current sink into the mirror's master diode. The deck `benches/model_amp.sp` failed with "incomplete or empty netlist", because it placed rufref_amp without its new port start_n, and nothing in it set the gate line. `benches/model_noise_amp.sp` had the same fault and named `xamp.scs` and `xamp.xmcs`, which no longer exist.

## Cause

The fixtures were written for a stage that drove the gate line as a voltage from its own PMOS source. Now the amplifier only sinks a current, so without the master diode the gate line has no DC path. Two further faults came out once the decks ran.

1. With the fixture's loop share pulling the gate line below the level at which the d2 clamp turns on, the clamp sinks from d2 and the offset there is not the amplifier's. In that range the DC sweep at 50 C also landed on a second solution with the clamp off and d2 0.1 V high.
2. A was held at a fixed guess of 0.72 V less 1.9 mV/C. At 125 C that is 25 mV below the core's A, and with the pair's small VSD the offset came out 70 uV above the circuit's (505 against 436 uV at tt). model_agreement read 0.54 mV, all of it at the hot end.

## Fix

Both decks place rufref_mirror beside the amplifier, with A, B and TOP of the copy held as in `model_mirror.sp` and start_n tied to VDD, so the master diode sets the gate line. The amplifier deck feeds A with 0.53 uA, scaled as T over R1's law, so the pair sits where Q1 puts it at every temperature and corner. It writes the d2 clamp's current, and the model keeps only the points above the highest target at which the clamp carries more than 10 pA over its least, and stops if the gate line does not rise with the target there, or if its own solution at a temperature falls outside those points. The loop share is 0.003, since the gain to the gate line is now about 300 instead of 38000.

The noise deck is run after the model's solution and takes A and the gate line at the model's levels. It adds thermal noise beside both stage resistors and both master diode source resistors, and counts the master diode's noise with the amplifier's.

At tt, model_agreement went from 0.54 to 0.09 mV, and the model's offset at 125 C is 437 uV against the circuit's 436 uV.

## The fixture at the slow corners

After the clamp's threshold moved (note 70) and the start assists (note 80) were added, the amplifier fixture failed at one of the two slow corners in every form tried. Without a node shunt, one point of the shifted-load sweep at slow_cold_passive_low and 125 C diverged in a resistor body (make test of b76ddc4). With 1 Tohm on every node, which is the committed deck, slow_cold_passive_low passed (0.67 mV) but at slow_cold and 35 C the kept gate line did not rise with the target (make test of f3511fe). With 100 Tohm, slow_cold gave 0.19 mV but slow_cold_passive_low found no core operating point. Without a shunt and with the shifted-load sweep run downward, tt, slow_cold and fast_hot passed (0.09, 0.19 and 0.55 mV) and slow_cold_passive_low diverged as before. The last two were `signoff sim` runs outside CI.

The slow_cold deck, rerun alone at 35 C with every node written, showed the cause. Three steps of the plain sweep, targets 0.92 to 1.02 V, landed on a false solution of the master diode's xhigh_po source resistors: both sources at −25.9 kV, M1's and M2's drains of the copy at −4.1 kV, and the gate line at 0.5 mV, while the steps on either side sat on the curve (0.608 V at 0.87, 0.707 V at 1.07). A sweep started at 0.87 V reached the true point at 0.92 V, while the whole sweep with a step of 0.01 V instead of 0.05 V landed on the same false point at 0.92 V, so the jump depends on the sweep's history and not on the step.

The deck now writes the master diode's source and VDD beside each point, and the model leaves out every point whose source is not between the gate line and VDD, which no real operating point allows, before it looks for the clamp. It prints how many it left out. In `signoff sim signoff/rufref.toml model` at each corner on commit 05d9194 this left out the 3 false points of 650 at slow_cold and none elsewhere, and model_agreement read 0.09 (tt), 0.19 (slow_cold), 0.55 (fast_hot) and 0.67 mV (slow_cold_passive_low).
