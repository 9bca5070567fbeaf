# Mismatch seed 100 lost at 95 C in the tempco bench

## Seen in

The tempco bench at tt on mismatch seed 100, which the row tempco_samples (seeds 1 to 40) does not run. The sample deck that `signoff sim signoff/rufref.toml tempco --corner tt` writes, with only its seed line set to 100, trims to code 15 and regulates at every point from −40 to 80 °C. In the 95 °C power-up TOP falls to −0.225 V at 4.4 µs. Between the accepted time points at 4.75 and 5.02 µs the solution jumps: VDD behind the bench's 10 Ω reaches 2.35 V, so about 55 mA flows back into the source, C sits at −2.5 kV, and ngspice stops at 17.35 µs with "timestep too small" and VREF at 6.8 kV. `make seed-cases` keeps this run.

## Cause

The dip of TOP is the circuit's own and does no harm. The runaway is a false solution of the res_xhigh_po model.

From 2.3 µs the start-up's gate-line pull-down takes the gate line from VDD towards the mirror's threshold, at up to 0.5 V/µs. M3 is still below threshold, so its channel does not yet carry current from its source, but the charge of its falling gate draws up to 75 nA out of its drain. TOP's only other path is the R2 string and R3 to ground, about 3.4 MΩ with Q3 off, so TOP falls to −0.225 V and C to −0.18 V. Both come back above 0 V between 5.3 and 5.5 µs, once M3 conducts. The split was read from 0 V sources in series with each terminal of M3, the string's top segment, the two sense gates and the mux switch on TOP. The nominal part does the same at 95 °C (TOP −0.221 V at 4.43 µs) and regulates. No junction on TOP or C is forward-biased: M3's drain and the mux switch are p+ in an n-well at VDD, the string is poly, and Q3's emitter is reverse-biased. The sense stack's middle node st1 follows TOP to −0.167 V, which leaves its n+ diffusion 0.17 V forward, a few pA.

At 4.75 µs all 121 res_xhigh_po bodies in the circuit dissipate, with at most 0.19 V across one. At 5.02 µs, 23 segments of the R2 string hold up to ±393 kV, each near −1.1·10⁸ Ω, with 3.5 mA circulating through the taps. The kit multiplies the body resistance by 1.1228 − 0.1228·sqrt(1 + (1.304·V·Efac)²), which turns negative above about 27 V across a 3.6 µm segment at 95 °C, so those segments deliver power, lift VDD and drive VREF away. No node of the circuit comes near such voltages, and Newton's method reached the point within one time step.

Two runs of the same circuit regulate at 95 °C. The 95 °C power-up with a largest step of 0.5 µs instead of 1 µs ends at 1.1987 V. With the 0 V sources above in place, the power-up follows the failing one within 1 mV up to 4.75 µs, and the whole tempco bench on seed 100 then regulates at all 13 points, with 1.1987 V at 95 °C and 32.7 ppm/°C. Its points up to 80 °C equal those of the failing run to five digits.

## Fix

None in the circuit. A clamp on TOP would act on a dip that the nominal part shares and would add its leakage to the string at 125 °C, while the fault lies in the model's voltage coefficient. The case stays open and is kept outside CI by `make seed-cases`.

The nodes between the series devices of the core kick and the bias pull-up (ka1, ka2, ub1 to ub3) show single-point excursions between −13 V and +2.3 V in the nominal run and in seed 100 alike. They sit between off devices with almost no capacitance, recover at the next point and play no part in the runaway.

Every figure in this note comes from ngspice runs of the deck that `signoff sim` writes at tt, with the blocks as schematics and the core extracted, both with the resistor coefficient. Only the seed, the temperature points run and the nodes saved were changed, and, where stated, the largest step or the 0 V sources.

## Seen again

With the loads of note 90, the nominal part at fast_hot stopped at the 80 C point of the tempco bench in the sign-off run of commit ab7d694: VREF at -12.4 V, TOP at 3.7 V and A 934 V from B at the end of the power-up, the same false solution of the res_xhigh_po voltage coefficient. The bench's power-ups now take a largest step of 0.5 us instead of 1 us, and with it every point at fast_hot regulates (30.9 ppm/C). It makes the 44 tempco runs of CI about twice as long. A rerun at 0.25 us of only the points that do not end regulating, with 1 us otherwise, was tried to save that time: in its CI run one mismatch sample (26 at tt) crawled at the 5 C point for over 9 minutes of CPU, so it was not kept.

`make seed-cases` on commit 94814f1 regulates seed 100 at every point, at 31.9 ppm/C, without a rerun of any point: the loads of note 90 moved the power-up off the false solution.

With the start of note 93, mismatch sample 32 at tt stopped at the 80 C point of the tempco bench in the make test of commit 1fca86a: TOP dipped to -0.22 V at 5 us, as in every power-up, and VREF then ran up to 40 kV. The same point with a largest step of 0.25 us regulates, and the whole bench on that sample gives 31.2 ppm/C. The bench now takes 0.25 us. A run of one sample took 3.5 minutes instead of about 2.5.
