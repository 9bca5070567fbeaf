# Bias kick held the gate line high

## Seen in

The first trial of the injection kick at tt and -40 C, before the bias got its own sense.

## Cause

The bias kick shared the core kick's drive. While the kick held, it pulled about 1 uA from ib, and the amplifier's output source, sixteen times the bias device, then gave tens of uA. The second stage could not sink that, so the gate line sat near VDD and the mirror stayed off, whatever A and B did.

## Fix

The bias kick has its own sense, an NMOS on nbias with no standing pull-up. The node is lifted by its own coupling capacitor on a ramp or a dip and precharged while powered down, and the bias kick stops as soon as the bias runs. A weaker bias kick of about 0.1 uA into nbias was tried first and took about 20 us to bring ib down through the 3.5 pF of PMOS gates on it.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.
