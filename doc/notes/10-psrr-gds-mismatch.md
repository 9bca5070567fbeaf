# Supply rejection lost to mirror gds mismatch

## Cause

Supply rejection at 100 Hz was 39.7 dB at tt and 1.62 V, short of 40 dB. M3 works at about 0.34 V of VSD while M1 and M2 sit near 0.87 V. Their output conductances differ as a result, and VDD reaches TOP through the difference.

## Fix

A 350 kohm resistor in series with the drain of M1 and another with M2, xrda and xrdb in rufref_mirror, put all three mirror devices at one VSD. Supply rejection at tt was 54.6 dB after the change.

## Seen in

psrr at tt, 1.62 V.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
