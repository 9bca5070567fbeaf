# Supply rejection of a high part at 125 C and 1.62 V

## Seen in

The row psrr_high_part, 40 mismatch samples at tt, 125 C and 1.62 V: 28.5 to 48.3 dB, 13 samples under the specification's 40 dB, after the fix of note 18.

## Cause

The figure falls as TOP rises. Sorted by TOP, the samples under 1.27 V give 41 to 48 dB and those over 1.29 V give 28 to 43 dB. M3 sits between VDD less its degeneration and TOP, so at 1.62 V and TOP 1.30 V it has about 0.19 V of VSD against a VDSAT near 0.12 V, and the output conductances of M3 and of M1 and M2 no longer cancel.

## Attempts

1. The mirror was widened to W/L = 8 in an earlier revision (design review table, S3), which brought the worst of 40 samples from 36.0 to 41.6 dB before the core current was halved.
2. The drain-levelling resistors were matched to TOP (note 15), which fixed the nominal part at slow_cold but not the tail of the samples.
3. The Miller capacitor went from 15 to 11 pF (note 18). The worst sample stayed at 28.5 dB.
4. M1 to M3 at W = 80 instead of 40, run outside CI in a copy, gave 34.9 dB at worst with 3 samples under 40 dB, but the phase margin at fast_hot fell to 50.9 degrees and the gain margin to 9.0 dB, so it was not kept.

The row stays open in `signoff/pending` with its best figure. A gate line referred to VDD (note 50) takes the mirror's VSG out of the supply path and is the fix to pursue.

Every figure in this note comes from `signoff sim` runs of the psrr and loop benches on the extracted core, not from the model.
