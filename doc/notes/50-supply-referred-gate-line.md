# Supply-referred gate line, tried and withdrawn

## Tried

The second stage sank its current from a master diode of the mirror, so that the gate line was VDD less a VSG and followed the supply within an edge. The master was two copies of M1 with their 375-square resistors, and the stage two copies of the load device with their 165-square resistors, sinking twice the core current. The 4 uA source on the gate line was removed, the d2 follower was kept, and the compensation was moved to d2: about 39 pF of MIM (140 by 140) to VSS with about 110 kohm (L = 15) in series. The core, the pair and the start-up were not changed.

## Figures

Each bench was run with `signoff sim signoff/rufref.toml BENCH --corner C --samples 0` on the extracted core, once on the circuit before the attempt and once on the supply-referred one. Only the rows that moved are given. The offset bench and the 40-sample supply rejection run were not made, because the circuit had already failed.

| Row | Corner | Before | Supply-referred | Limit |
|---|---|---|---|---|
| psrr_100hz | tt, 1.62 V | 43.2 dB | 65.2 dB | at least 40 |
| psrr_100hz | slow_cold | 38.6 dB | 56.7 dB | at least 40 |
| psrr_100hz | slow_cold_passive_low | 43.4 dB | 55.7 dB | at least 40 |
| psrr_100hz | fast_hot, 1.62 V | 30.9 dB | 37.4 dB | at least 40 |
| phase_margin, gain_margin | tt | 79.4 deg, 15.4 dB | 94.3 deg, 15.4 dB | 55 deg, 10 dB |
| phase_margin, gain_margin | slow_cold | 85.1 deg, 16.9 dB | 98.8 deg, 17.4 dB | 55 deg, 10 dB |
| phase_margin, gain_margin | fast_hot | 70.2 deg, 14.3 dB | 85.1 deg, 14.0 dB | 55 deg, 10 dB |
| brownout_overshoot | tt | 27.9% | 3.5% | at most 5 |
| brownout_overshoot | slow_cold | 18.3% | 0.8% | at most 5 |
| brownout_overshoot | slow_cold_passive_low | 18.4% | 15.0% | at most 5 |
| brownout_settle | slow_cold | 43.6 us | not settled | at most 50 |
| brownout_kicks | slow_cold | 1 | 2 | at most 1 |
| settle_slow_ramp | tt | 105.7 us | 0 us | at most 50 |
| settle_fast_ramp | tt | 25.0 us | 50.5 us | at most 50 |
| settle_fast_ramp | slow_cold | 51.8 us | 100.3 us | at most 50 |
| settle_fast_ramp | slow_cold_passive_low | 36.0 us | 70.3 us | at most 50 |
| settle_dip | slow_cold | 61.0 us | not settled | at most 50 |
| settle_dip | slow_cold_passive_low | 44.1 us | 53.6 us | at most 50 |
| settle_enable | tt | 44.2 us | 51.7 us | at most 50 |
| settle_enable | slow_cold | 86.9 us | not settled | at most 50 |
| settle_enable | slow_cold_passive_low | 56.8 us | 70.4 us | at most 50 |
| supply_current | tt | 6.65 uA | 4.74 uA | at most 13 |
| noise_stretch | tt | 245.9 uVrms | 156.7 uVrms | at most 150 |

On the supply-referred circuit the slow-ramp row settled in 0 us and loop met both margins at all four corners. "Not settled" means VREF was still outside the 1% band at the end of the bench's window. At slow_cold the brownout bench takes its reference at 90 to 100 us, while the power-up was still settling, so its events all read as not settled.

## Failures met on the way

A single copy in the second stage put d2 62 mV above d1 at fast_hot, because the core current and the load current do not scale alike (1.86 uA against 1.41 uA a load device). It left the pair 0.135 V of VSD, and psrr at fast_hot and 1.62 V fell to 37.4 dB. Two copies fixed it (47.5 dB with 15 pF of compensation). A single master copy with the doubled stage had a phase margin of 26 deg at fast_hot, since its pole against the mirror's gates is lower.

With 15 pF from d2 to VSS, VREF overshot 22% after the 2 us EN pulse of the brownout bench at tt. The core charges the pair's gates slowly after EN rises, and d2 ran 0.2 V past its level meanwhile. The capacitor had to grow to 39 pF to hold that (9% at 24 pF). With the capacitor as a Miller capacitor on the gate line the EN pulse was cured (3.0%), but the gate line then kicked d2 on every supply return (22 to 26%). With it from d2 to d1 the restarts from 0.9 V overshot 9% at tt.

The d2 follower at W 4 held d2 46 mV above its level in dropout, and the returns from 1.3 V overshot 9% at tt. At W 16 they stayed under 3%, but at fast_hot and 1.62 V the gate line rests only 0.05 V under d2, the wide follower conducted there, and psrr fell from 46.9 dB (W 4) to 37.4 dB.

## Why it was withdrawn

The gate line no longer winds up, but every start now waits for d2 to climb from 0 V through the compensation capacitor before the mirror conducts, about 35 us at slow_cold for 39 pF at 0.66 uA. The capacitor cannot shrink without the EN restart overshooting, and the follower that holds the supply returns costs supply rejection at fast_hot. Rows that the former circuit passes then failed: settle_fast_ramp at tt and slow_cold_passive_low, settle_dip at slow_cold_passive_low, settle_enable at tt, and brownout_settle and brownout_kicks at slow_cold. The amplifier and mirror are therefore as before.

A fix along this line needs d2 brought near its level at a start without a wide capacitor slewed by the pair, for example a precharge of d2 that the start-up's kick releases, and a dropout clamp that is off at fast_hot.

Every figure in this note comes from ngspice runs with the extracted core, not from the model.

## Taken up again

The circuit was later taken up again with the clamp of note 70 in place of the follower, and with three start assists (a floor on d2 while the start-up kicks, a bounded gate-line pull-down while the mirror is cut off, and a stronger, shorter core kick) and 29 pF of compensation. Note 80 records that work.
