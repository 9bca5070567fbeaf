# d2 clamp referred to the bias

## Seen in

With the supply-referred gate line of note 50 and the lvt follower on d2 at W 16, psrr at fast_hot and 1.62 V was 37.4 dB. The gate line rests only 52 mV under d2 there, and the follower conducted. At W 4 the same bench gave 46.9 dB, but the returns from 1.3 V overshot 9% at tt.

## Cause

The follower's turn-on is referred to the gate line, which falls by only the supply's drop (0.32 V from 1.62 V to 1.3 V) between regulation and dropout. A subthreshold device needs about that much to go from holding the pair's excess current to a leak that no longer loads d2, so no width served both corners.

## Fix

The follower was replaced by a clamp whose threshold is a current. An eighth-size copy of a stage device on d2 is set against a copy of the bias current, and when d2 asks for more than that, an inverter drives a small NMOS mirror that sinks from d2. In regulation its control node rests within 0.12 V of VDD and the clamp is off by about a volt at any supply. At 1.3 V it held d2 13 to 22 mV above its regulating level. The stage's current is 2.01 to 2.19 times the bias branch over the four corners, so one threshold serves all of them.

Three more changes were needed on the way, each seen at one corner.

1. A PMOS follower as the clamp device held d2 0.16 V high at 1.3 V and tt, because d2 gives it little more than its own VSG. The clamp device is an NMOS, driven from a rail-to-rail node.
2. At fast_hot the returns still overshot 5.8%. The gate line lagged the 0.68 V return by 50 to 80 mV, because the mirror gates reach VDD only through the 0.2 Mohm source resistors. About 6 pF of MIM from VDD to the gate line and about 1 pF on the clamp's gate, which keeps the clamp on through the edge, brought it to 1.4% in a scratch run.
3. The clamp's gate stayed near 0.4 V for 100 us after a start, and VREF sat 2 mV low meanwhile, so a bleed was added. Its gate on d1 stopped the slow_cold transients at their first point (timestep too small in a core PNP), so its gate is on the clamp's control node.

A looser threshold (the reference PMOS at L = 10.5 instead of 12.5, about 19% more current) held d2 about 50 mV high in dropout, and the returns overshot 6.9% at tt and 10.8% at fast_hot. The threshold is therefore only 5% (fast_hot) to 13% (tt) above the stage's regulating current. In the five lowest samples of psrr_high_part the clamp's control node was at 1.48 to 1.51 V at 1.62 V, so the clamp was off there, but a part whose stage-to-bias ratio is 5% high at fast_hot would be clamped in regulation. No mismatch run at fast_hot was made.

## Figures

Each bench was run with `signoff sim signoff/rufref.toml BENCH --corner C --samples 0` on the final circuit. The 1.3 V row gives the peaks of the two returns from 1.3 V in the brownout bench, against its reference. The 40-sample run of psrr_high_part (tt, 125 C, 1.62 V) was made once, on the circuit before the last two changes of item 3 (bleed gate on d1, 1 pF on the clamp's gate), which are both off in regulation. It gave 29.5 dB at worst and 13 samples under 40 dB, as on the circuit of note 19, and the clamp was off in every sample checked.

| Row | tt | slow_cold | slow_cold_passive_low | fast_hot | Limit |
|---|---|---|---|---|---|
| psrr_100hz at 1.62 V | 67.3 dB | 56.8 dB | 55.5 dB | 52.6 dB | at least 40 |
| phase_margin | 85.0 deg | 90.6 deg | 85.3 deg | 76.3 deg | at least 55 |
| gain_margin | 17.5 dB | 19.7 dB | 18.8 dB | 15.6 dB | at least 10 |
| brownout_overshoot | 2.5% | 4.7% | 1.8% | 2.7% | at most 5 |
| 1.3 V returns, peak | 0.2%, 1.6% | -0.7%, -0.5% | 0.0%, 0.5% | 0.2%, 1.4% | within 5 |
| brownout_kicks | 1 | 2 | 1 | 1 | at most 1 |
| brownout_settle | 34.2 us | not settled | 39.2 us | 16.7 us | at most 50 |
| noise_stretch | 153.3 uVrms | | | | at most 150 |

The largest brownout excursion is the EN pulse at every corner. At slow_cold the 1.3 V returns are given against 1.206 V (see below).

At slow_cold the power-up had not settled when the brownout bench takes its reference (1.164 V at 90 to 100 us), so every event read as not settled. The peaks of its 1.3 V returns were 1.198 V and 1.200 V, under the 1.206 V that the same bench had settled to by then with the clamp alone, before the two capacitors were added. The stage must now also discharge the 6 pF on the gate line at a start, which is the likely cause. It was not separated by a run.

Every figure in this note comes from ngspice runs of the extracted core, not from the model.

## Threshold moved

`make high-part` (schematic core, resistor coefficient applied) on the circuit with the start assists of note 80 gave a temperature coefficient of 80.4 ppm/C at slow_cold. At 110 and 125 C and 1.62 V the high part's M3 nears triode and the loop asks for more current than the clamp lets through, so VREF fell by 4.5 and 14 mV. With the clamp device removed from that deck VREF held at 125 C. The reference was therefore lengthened less, L = 12 instead of 12.5. In ngspice runs of the same decks at 95, 110 and 125 C the high part's VREF then fell by no more than 1 mV, and the brownout bench gave 2.3% at tt and 3.6% at fast_hot. At L = 11.5 it gave 4.1% and 5.4%, and at L = 11 5.9% and 7.9%, so the threshold keeps a margin of about 1.4 points at fast_hot.
