# Dead start at -40 C, typical corner

## Seen in

A power-up from all-zero on a 1 us ramp at tt, 1.8 V and -40 C, with resistor_temp at -40. A 60 us run cycled with a period near 7 us, and a 200 us run ended dead with TOP at 0.13 V, A and B near 0.02 V and 0.04 V, and the gate line at 0.82 V.

## Cause

The gate-line kick pulled the mirror hard on, so B rose about 0.16 V above A before TOP reached the release level. After the release the amplifier drove the gate line up until the mirror turned off. A and B then sat on the input pair's gate capacitance with no path to discharge, B still above A, so the amplifier held the mirror off. At -40 C the tail also lagged the kicked A and B by several us, which left the pair without current just when the loop had to catch the core. The only pull-up that could re-fire the kick copied the bias through four L = 20 devices and gave about 100 pA at -40 C, so the sense node rose too slowly to kick again within the run.

## Fix

The core kick no longer touches the gate line. It injects about 0.15 uA into A through three L = 20 PMOS. With A above B the amplifier pulls the gate line down by itself, and the core approaches its operating point from the low-current side. If the loop overshoots while the kick is on, the injection still holds A above B and the amplifier pulls the core back on. A hold capacitor on the sense node and a smaller bias device in the sense stack keep the kick on for several us after TOP first comes up. The same 60 us power-up at tt and -40 C now takes one kick and regulates with A and B at 0.833 V.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.
