# Bias kick overdrive at -40 C

## Cause

At ff, 1.98 V and -40 C the bias kick pulled the bias PMOS gate down so far that the output current source of the amplifier, which is four times the bias, overpowered the kick on the gate line. The core did not start in the power-up at -40 C.

## Fix

The bias kick is now four L = 16 devices in series, xmkb0 to xmkb3, and gives about 1 uA. The gate-line kick, xmkg, is W 0.42 L 4 and gives about 20 uA, well above four times the bias kick.

## Seen in

tempco at fast_hot, in its power-up at -40 C.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
