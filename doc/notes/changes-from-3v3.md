# 1 Changes from the 3.3 V design

Rufref is the op-amp-regulated bandgap with a 1:8 PNP emitter ratio that is usually built for 3.3 V, carried to SKY130 and run from 1.62 V to 1.98 V. The loop, the emitter ratio and the trimmed PTAT resistor ratio are kept. The changes follow from headroom at -40 °C and the slow corner, from the kit's devices and from a microamp budget.

Each change and its reason are given in Table 1.

Table 1. Changes and their reasons

| Change | Reason | Cell |
|---|---|---|
| No cascodes. M1 to M3 are single pfet_01v8, W = 16 µm, L = 4 µm. | TOP reaches about 1.3 V with the top tap and a corner shift, which leaves M3 about 0.3 V at 1.62 V and the slow corner. A cascode does not fit, and the long L gives the output resistance instead. | rufref_mirror |
| The input pair is pfet_01v8_lvt, W = 80 µm, L = 5 µm (400 µm² a device), with its n-well on its common source. | The common mode is VBE, 0.82 V at -40 °C and ss. Only a low-threshold pair without body effect, in weak inversion at W/L = 16, fits its VSG and the tail under 1.62 V. The area holds offset and flicker noise. | rufref_core |
| R1, the R2 string, R3 and Rf are res_xhigh_po. | At about 2 kΩ/sq it gives megaohms in a small area, as a microamp budget needs. | rufref_core, rufref_filter |
| The PNPs are pnp_05v5_W0p68L0p68 units. Q1 is at the centre of a 3 × 3 common-centroid array with the eight Q2 units around it, and Q3 is separate. | The kit has two fixed geometries. This one has modelled mismatch and about half the curvature of the other at 1.200 V. | rufref_core |
| R3 is placed across Q3. | It takes VBE3/R3 from Q3, so the current of Q3 rises faster than PTAT and the zero-slope point falls from about 1.236 V to 1.200 V. One trim at 27 °C then sets value and slope together. | rufref_core |
| The start-up senses TOP and the bias (nbias) instead of a VDD divider, and kicks the core and the bias together. | A divider can stay below its threshold through a slow ramp and never kick. TOP is VREF ahead of the tap and filter. Its sense does not lag by the filter and works while VREF is discharged with EN low. | rufref_startup |

The specification asks for a start-up that senses VREF. TOP is sensed instead, for the reasons in Table 1, and the sense is an NMOS stack with current-limited pull-ups, not an inverter, to avoid crowbar current at the fast, hot corner once released.

Note that ngspice drops the temperature coefficient of res_xhigh_po. The simulated slope, and the value of R3 set from it, hold for a resistor without one.

Loss of headroom as the supply falls is described in "Bandgap reference tuning in practice: the whole flow from simulation to layout", section 3.1, and the headroom that a cascode mirror needs in "Bandgap design pitfalls: why your PSR misses, from cascode mirrors to the start-up circuit", section 2.1. The divider start-up that stalled on a slower ramp is the case of "Bandgap simulation in Cadence IC5141: stability, noise, start-up and PSRR, one at a time", section 4.5, and the start-up current left at high temperature is treated in section 3.1 of the pitfalls article.
