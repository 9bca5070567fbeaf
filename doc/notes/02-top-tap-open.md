# Open top tap

## Cause

rufref_core had both top and t31 as ports, with nothing between them inside the cell. The R2 string therefore hung from t31 instead of TOP, and VREF read about 50 mV.

## Fix

The first step resistor of the string, xs30, now runs from TOP to t30. The code-31 input of the mux is wired to top in rufref.sp, and rufref_core has no t31 port.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.
