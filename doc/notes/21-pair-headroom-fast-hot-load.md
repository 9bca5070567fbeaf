# Input pair headroom at fast_hot with the degenerated load

## Seen in

The loop bench at fast_hot, whose new figure pair_vsd read 0.142 V, under the 0.15 V that review finding E3 asks for.

## Cause

At ff and 125 C the pair's tail sat at 0.775 V while d1 sat at 0.633 V. The standard-VT load had 0.47 V of VGS (its threshold was 0.46 V there), and its degeneration resistor of 220 squares dropped another 0.163 V at the 1.45 uA that each side carried.

## Fix

The load resistors and the four matching resistors of the second stage went from 220 to 165 squares, which drops about 0.11 V at tt. The pair then has 0.191 V at fast_hot, and the load's gm rises to about 0.25 of the pair's. Over 40 samples at tt the offset sigma went from 0.243 to 0.260 mV, still under 0.3 mV, and the noise at tt read 245.9 uVrms.

Every figure in this note comes from `signoff sim` runs of the loop, offset and noise benches with the resistor coefficient, on the extracted core for loop and offset, not from the model.
