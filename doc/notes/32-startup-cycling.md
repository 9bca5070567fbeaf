# Start-up cycling after release

## Seen in

The brownout bench and the D4 case of the design review (slow_cold, VDD held at 1.2 V, 33 firings). The same mechanism gave two firings at tt, 27 C, on a plain 1 us power-up once the kick injected into A but still released within 1 us of TOP coming up.

## Cause

The release watched TOP only, and TOP passes the release level during the loop's first overshoot, before the core holds itself. The amplifier then turns the mirror off, B stays above A on the pair's gate capacitance, TOP falls and the kick fires again.

## Fix

The kick now holds through the first overshoot. A 130 fF capacitor on the sense node, with the coupling capacitor raised to 290 fF so a ramp still lifts the node to two thirds of VDD, and a bias device in the sense stack cut to about 120 nA, kept the kick on for 10 to 15 us after TOP first came up, at tt, tt at -40 C and slow_cold. While the kick holds, the injection into A keeps the amplifier pulling the core on, so the core is regulating when the kick lets go. Power-ups at tt, tt at -40 C, slow_cold and fast_hot each took one firing. In the brownout bench at tt the largest number of firings in one event fell from 2, at the EN pulse, to 1, and the 1 ms ramp at tt took 1.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.
