# Core kick drew current while powered down

## Seen in

enable at tt: the supply current with EN low was 180 nA, against 100 nA.

## Cause

The precharge holds the sense node high while powered down, so kickb is low and the injection into A was on. The old gate-line kick sat behind the shared foot, which powered-down mode turns off, but the new PMOS injection had no such switch.

## Fix

A PMOS with its gate on pd heads the injection chain. The current with EN low fell to 0.42 nA at tt, and the brownout, ramp and loop runs made before the change are unaffected because pd is low whenever EN is high.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.
