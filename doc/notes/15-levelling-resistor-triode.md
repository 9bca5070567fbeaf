# Mirror drain levelling too deep at 1.62 V

## Seen in

tempco at slow_cold (ss, 1.62 V, res high), where VREF rose from 1.2023 V at 27 C to 1.2134 V at 80 C and 1.2618 V at 125 C after a trim at 27 C. psrr at tt and 1.62 V gave 24.5 dB against the specification's 40 dB.

## Cause

The drain resistors of M1 and M2 (W = 0.35, L = 165) are there to put their drains at the voltage of TOP, so that all three mirror devices share one VSD. They dropped about 0.64 V, but TOP sits only about 0.54 V above A at 27 C. M1 and M2 therefore ran about 0.1 V below M3 at every temperature. At 1.8 V this costs little. At 1.62 V and 80 C, M1 had 0.104 V of VSD against a VDSAT of 0.110 V, so it was in triode while M3 was not, and M3 copied 2.7% more current than M1. That excess grows with temperature as the PTAT current rises, which bent VREF upward at the hot end. Junction leakage of the tap selector and the mirror drains was checked by removing it in a copy, and it changed nothing.

## Fix

The drain resistors were shortened to L = 139, which matches the drop to TOP minus A at 27 C. Because the drop and TOP minus A both grow with temperature at nearly the same rate, M1 and M2 stay level with M3 over the range. With the fix, slow_cold VREF at 125 C is 1.1927 V, the tempco bench gives 33.5 ppm/C there, and psrr at tt and 1.62 V gives 43.2 dB.

Every figure in this note comes from ngspice operating points and `signoff sim` runs of the schematic netlists with the resistor coefficient, not from the model or an extracted layout.
