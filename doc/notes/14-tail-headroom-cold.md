# Amplifier tail out of headroom at ss, -40 C and low resistance

## Seen in

psrr run once outside CI at a crossing of the corners: ss, 1.62 V, -40 C with res and cap low. Supply rejection was 39.2 dB, under the specification's 40 dB, while the three signed-off corners all passed.

## Cause

With res low the core current rises, and at -40 C and ss VBE reaches 0.86 V. The pair, at W/L = 4, needed about 0.68 V of VSG, so the tail sat at 1.54 V, only 80 mV under VDD. The tail's current source left saturation, its current followed VDD, and the ripple at B ended 10 dB above that at A, which the loop reads as a signal.

## Fix

The pair keeps its area, 400 µm² a device, but goes from W 40, L 10 to W 80, L 5. At W/L = 16 it works deeper in weak inversion and needs less VSG. Supply rejection at the same crossing rose to 50.5 dB, and the phase margin at fast_hot stayed at 64.6 degrees.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
