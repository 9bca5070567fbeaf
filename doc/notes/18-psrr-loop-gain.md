# Supply rejection lost with the larger Miller capacitor

## Seen in

psrr at 1.62 V on the extracted core: 38.6 dB at slow_cold and 30.9 dB at fast_hot, against the specification's 40 dB.

## Cause

The gate line is the output of a ground-referred common-source stage, so a change of VDD appears in full as the mirror's VSG. Open loop, VREF then moves more than VDD does, and the rejection at 100 Hz is the loop gain there less about 9 dB. The loop crosses over near 24 kHz at slow_cold with its 15 pF Miller capacitor (sized for the larger pair, review E1), which left 47 dB of loop gain at 100 Hz and 38.6 dB of rejection. At fast_hot and 1.62 V the d2 follower added for the supply returns (note 36) cost another 15 dB: with it removed in a copy, the same bench gave 46.2 dB there.

## Fix

The Miller capacitor went from 15 to 11 pF and its zero resistor from 20 to 24 squares, and the d2 follower was removed. Supply rejection at 1.62 V is then 45.8, 41.2, 48.0 and 45.9 dB at tt, slow_cold, fast_hot and slow_cold_passive_low, and the phase margin is at least 63.2 degrees and the gain margin at least 11.6 dB (fast_hot). A 45-square zero resistor doubled the crossover and left 5.7 dB of gain margin. Brownout settling still met 50 us at every corner without the follower (42.6 us at tt).

A gate line referred to VDD removes the cause instead (note 50) and gave 56 to 65 dB, but it slowed every start.

Every figure in this note comes from `signoff sim` runs of the psrr, loop and brownout benches on the extracted core, not from the model.
