# Supply rejection lost to mismatch at 125 C and 1.62 V

## Seen in

psrr run once outside CI at tt, 125 C and 1.62 V over 40 mismatch samples: 36.0 to 53.3 dB, three samples under the specification's 40 dB. Without mismatch the same point gives 49.5 dB, and 49.4 dB at ss with res and cap high.

## Cause

At 1.62 V and 125 C the mirror devices M1 to M3 work with about 0.3 V of VSD, close to the edge of saturation, where their output conductance changes quickly with VSD. The drain-levelling resistors match the three VSDs only on nominal devices. In the worst sample TOP is 1.309 V, no higher than nominal, but M2's drain sits 26 mV above it, and the gds difference brings VDD onto TOP again.

## Fix

M1 to M3 went from W = 16 µm to W = 32 µm at L = 4 µm, so W/L = 8 and their saturation voltage drops. The loop gain rises with the mirror's gm, so the Miller capacitor went from about 2.6 pF to 3.5 pF to keep the phase margin at ff and 125 C near 65 degrees. The same 40-sample run then gave 40.8 to 50.8 dB, and 41.6 to 52.8 dB after the later changes to the pair and the amplifier's load (notes 12 and 14). The margin is small, and the case stays in `signoff/pending` under m3-headroom-high-part until the mismatch work.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
