# Amplifier fixture of the model stopped at slow_cold

## Seen in

`signoff sim signoff/rufref.toml model --corner slow_cold`. The deck `benches/model_amp.sp` ended with "Error: 2.09049e+215, 2 out of range for ^", and the model bench failed. At tt the same deck ran, but it took 2 min 13 s, and every DC point needed dynamic gmin stepping.

## Cause

The fixture held A with a source and B with a behavioural source that follows A, less 0.01 of the gate line's distance from a target, and left the rest of the extracted core open: TOP, the string and C floated on Q3 and R3. Three things added up. Nodesets on the bias and the gate line, copied from the whole-circuit benches, made every operating point start away from the solution and fall back to gmin stepping. The floating string let Newton's method reach the res_xhigh_po model's false solutions (note 09), where the body expression overflowed. A loop share of 0.01 with the amplifier's gain of about 38000 and target steps of 0.3 V made each point a large, stiff step.

## Fix

The nodesets are gone, since the bias finds its running state from the default start in this fixture, and the model refuses a run whose bias is not running (ib more than 0.3 V below VDD, nbias above 0.2 V). C is held near a junction voltage and 0.5 uA is fed into TOP, so every string node is defined. The loop share is 0.001 and the target moves in 0.15 V steps. The deck then runs in about 11 s at slow_cold with no error, and the offset it gives changes smoothly with the gate line, from -20 to +19 uV over 0.14 to 1.3 V at -40 C.

Every figure in this note comes from ngspice runs of the model's decks on the extracted core with the coefficient, through `signoff sim` or directly on the same header and cells.
