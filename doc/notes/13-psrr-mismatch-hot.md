# Supply rejection lost to mismatch at 125 C and 1.62 V

## Seen in

psrr run once outside CI at tt, 125 C and 1.62 V over 40 mismatch samples: 36.0 to 53.3 dB, three samples under the specification's 40 dB. Without mismatch the same point gives 49.5 dB, and 49.4 dB at ss with res and cap high.

## Cause

At 1.62 V and 125 C the mirror devices M1 to M3 work with about 0.3 V of VSD, close to the edge of saturation, where their output conductance changes quickly with VSD. The drain-levelling resistors match the three VSDs only on nominal devices. In the worst sample TOP is 1.309 V, no higher than nominal, but M2's drain sits 26 mV above it, and the gds difference brings VDD onto TOP again.

## Fix

Not made yet. The levers are more VSD margin for M1 to M3 (a wider device for a lower saturation voltage) or a longer one for a flatter output conductance, both of which load the gate line and must be checked against the loop's phase margin. The case stays in `signoff/pending` under m3-headroom-high-part until the mismatch work.
