# Half-kicked start-up

## Cause

The bias device at the foot of the sense stack was as small as the NMOS diode of the bias. The two pull-ups on the sense node are copies of the gate line and of the bias PMOS gate. Once the kick pulled both of those gates down, the pull-ups grew stronger than the stack could sink. The start-up then settled half-kicked, with kick near 0.56 V and the IP drawing 44 uA.

## Fix

The bias device of the stack, xmsb, is now four times the bias NMOS diode xmna and carries about 1 uA. That is far above any current a kicked pull-up can give. The TOP devices of the stack are long, so release still waits for TOP to reach about 0.9 V.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
