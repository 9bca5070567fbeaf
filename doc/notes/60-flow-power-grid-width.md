# Logic flow stopped at the power grid

## Seen in

The first run of the stock OpenROAD flow on rufref_logic, with a core utilisation of 30%. The power grid step stopped with "PDN-0185 Insufficient width (28.52 um) to add straps on layer met4".

## Cause

The block's 47 cells fill a core of under 30 um on a side at that utilisation. The sky130hd platform's grid puts met4 and met5 straps on a 27 um pitch with a 13.6 um offset, which needs a wider core.

## Fix

`rtl/flow/config.mk` gives a 60 x 60 um die with a 50 um core, which holds two straps in each direction. The platform's grid is kept as it is. Routing and the KLayout DRC are then clean.
