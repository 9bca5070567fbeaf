# Resistor coefficient frozen at a row's temperature point

## Seen in

ramp_fast at tt with the row startup_released, whose temperature point is 125 C, and the psrr row at 125 C and 1.62 V.

## Cause

Every res_xhigh_po body carries the kit's coefficient through the parameter resistor_temp, which each corner sets to its own temperature. A row's temperature point moves the simulation temperature only, so at tt and 125 C the transistors ran at 125 C while every resistor kept its 27 C value.

## Fix

`benches/resistor_tc.sp` carries a behavioural source whose voltage is the simulation temperature. ramp_fast and psrr read it from a one-step transient with initial conditions, which solves no operating point, and set resistor_temp from it before their own analyses. The tempco bench already sets resistor_temp at each of its temperatures.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.
