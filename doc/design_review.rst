1 Design review findings
========================

The plan was reviewed before design by reviewers who had no part in it, and
who worked concrete cases through it at the worst corners. Table 1 keeps each
finding with its fix and the testbench (``benches/``), row of
``signoff/rufref.toml`` or planted fault that covers it, and states no
results. Rows S1 to S4 come from a second review of the plan.

.. list-table:: Table 1. Review findings
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - On a 1 µs ramp from all-zero the gate line is still at 0 V. M1 to M3
       conduct and carry TOP up with VDD, and a start-up that watches TOP
       alone releases while the beta multiplier has no current. VREF then
       stays near VDD. The slow ramp at slow_cold and EN rising fail the
       same way.
     - Serious
     - The start-up kicks the core and the bias together until TOP is up and
       the bias runs (nbias).
     - Benches ramp_fast, ramp_slow, dip and enable, each from all-zero with
       the gate line at 0 V. Rows settle_fast_ramp, settle_slow_ramp,
       settle_dip, bias_started and settle_enable. Fault
       startup_no_bias_term.
   * - R2
     - A CMOS inverter sensing TOP is a crowbar at fast_hot, because its PMOS
       is well on at the settled TOP while its NMOS conducts too. The
       released start-up then draws far more than the specification allows.
     - Serious
     - NMOS sense stack, with two long NMOS on TOP in series with an NMOS
       that copies the bias. Its pull-ups are current-limited copies of the
       bias and of the core, each four L = 20 µm PMOS in series. No CMOS
       inverter is placed on TOP.
     - Bench ramp_fast, figure istart_na (pull-up and kick device currents
       after release). Row startup_released.
   * - R3
     - At code 31 with res and cap high, the tap drives the filter through
       the string below it and rQ3 in parallel with R3. The filter time
       constant planned without this source resistance is too long for the
       settling rows.
     - Serious
     - The filter is sized with the source resistance of the tap included,
       at code 31 with res and cap high. As built, Rf is about 200 kΩ of
       res_xhigh_po and Cf about 1 pF of MIM.
     - Bench ramp_slow at code 31. Rows settle_slow_ramp and
       settle_fast_ramp.
   * - R4
     - The trim range was sized against the VREF corner limit instead of the
       process shift at 27 °C, with a pair offset that the kit's matching
       gives only at an impractical area. The PTAT step also shrinks at
       -40 °C, and the range falls short there.
     - Serious
     - Step near 5 mV at 27 °C, and untrimmed spread budgeted from the kit's
       mismatch of the pair, the PNP saturation current and the resistor
       ratio. The trim rows are judged at 27 °C, as the specification words
       them.
     - Benches trim (40 samples at 27 °C) and codes. Rows trim_range_low,
       trim_range_high, trim_error and trim_step.
   * - R5
     - The PNP figures of the plan were those of W3p40L3p40, which has no
       mismatch terms in ngspice and more curvature at 1.200 V.
     - Serious
     - pnp_05v5_W0p68L0p68 units, with R3 across Q3 setting the zero-slope
       point at 1.200 V.
     - Bench tempco. Rows tempco and tempco_stretch.
   * - R6
     - The supply path to TOP was misstated. The loop holds the currents of
       M1 and M2, and what reaches TOP is the difference in output
       conductance between M3, at low VSD at 1.62 V, and M1 or M2. A plain
       estimate of ro3 falls short of the specification's rejection.
     - Serious
     - Long L in M1 to M3, and 350 kΩ in series with the drains of M1 and
       M2, which puts all three mirror devices at the VSD of M3 so that
       their output conductances match.
     - Bench psrr at 1.62 V. Row psrr_100hz.
   * - R7
     - An off device on VREF leaks at fast_hot, and the leakage returns
       through Rf as an error that grows with temperature and is not
       trimmed out.
     - Minor
     - No device on VREF, as the filter cell holds only Rf and Cf. The mux
       switches carry drain areas to include their junction leakage into the
       tap.
     - Bench tempco at fast_hot, and bench enable.
   * - R8
     - The noise budget left out the mirrors, M3 and PNP shot noise. With
       them the white noise alone is over the stretch limit.
     - Minor
     - Every contributor is carried. The kit's res_xhigh_po body is silent
       in .noise, so the noise bench adds each body's thermal noise beside
       it (benches/resistor_noise.sp). The levers are the pair's gm, low-gm
       mirrors and the filter pole.
     - Bench noise. Row noise_stretch (stretch).
   * - R9
     - Trim scales the PTAT ratio. An amplifier offset that is trimmed out
       of the value at 27 °C therefore remains as slope.
     - Minor
     - No fix in a plain amplifier beyond pair area (400 µm² a device). The
       trimmed tempco over mismatch is to be reported by the model.
     - The model, not built yet.
   * - R10
     - The supply-current budget did not add up to its stated total.
     - Minor
     - Every branch is listed, including both bias branches and the sense
       stage.
     - Supply current measured in bench ramp_fast. Row supply_current.
   * - R11
     - The specification has the start-up sense VREF, while the plan senses
       TOP.
     - Minor
     - Kept as a deliberate choice. TOP is VREF ahead of the tap and filter.
       Its sense does not lag by the filter, and it still works while VREF
       is discharged with EN low.
     - As R1.
   * - R12
     - At slow_cold the body effect of the input pair takes up the little
       headroom left under the tail.
     - Minor
     - The pair's n-well is tied to its common source (tail) in
       rufref_core.
     - Benches ramp_fast, psrr and loop at slow_cold.
   * - R13
     - ngspice drops the temperature coefficient of res_xhigh_po, so R3 and
       the simulated tempco hold only for a resistor without one.
     - Minor
     - None in simulation. The model will carry the kit's documented
       coefficient as a labelled estimate.
     - Pending, as the model is not built yet.
   * - S1
     - A core that never starts could still pass the slow-ramp, dip and
       enable settling rows, because settling was judged against the final
       value of the same run.
     - Serious
     - Done. Every start bench measures settling into a 1% band about VREF
       from a separate power-up at the same corner and code, along another
       path (a 20 µs ramp, no dip, or EN high from the start), accepted only
       when it ends in a regulating core (TOP above 0.9 V, A equal to B
       within 20 mV). A run that never enters the band, or whose reference
       does not regulate, reports 1000 µs and fails.
     - Benches ramp_fast, ramp_slow, dip and enable. Rows settle_fast_ramp,
       settle_slow_ramp, settle_dip and settle_enable.
   * - S2
     - With the budgeted offset (sigma 1.2 mV), about one trimmed part in
       twelve is above 60 ppm/°C, since trimmed offset becomes slope at
       29 ppm/°C per mV. Current mismatch of M1 to M3 adds to it.
     - Serious
     - Not built yet, pending the mismatch closure. Bench tempco was run
       once outside CI on the schematic over 40 mismatch samples at tt
       and gave 19 to 183 ppm/°C, which confirms the case.
     - Pending, a trimmed-tempco row over 40 samples.
   * - S3
     - On a high part at 125 °C and 1.62 V, M3 has about 0.23 V of headroom
       instead of 0.3 V.
     - Serious
     - Partly fixed. Bench psrr was run once outside CI on the schematic at
       125 °C and 1.62 V over 40 mismatch samples at tt. The worst sample fell to 36.0 dB, not
       from a high TOP but from the mirror devices, near the edge of
       saturation there, losing their gds match. M1 to M3 were widened to
       W/L = 8, and with the later changes to the input pair and the
       amplifier's load the same run gives 41.6 dB at worst. Tempco on a
       high part has not been run.
     - Listed in ``signoff/pending``. The shifted-part runs are not built.
   * - S4
     - res_xhigh_po loses its temperature coefficient in ngspice, and R3 and
       the tempco are set on a resistor without one. With the real
       coefficient the current of Q3 would scale as 1/R(T).
     - Minor
     - Still open. Scaling the resistors with temperature from a deck was
       tried: a second ``.param`` of the kit's sheet resistance left the
       resistance unchanged, and ``alterparam`` does not find that
       parameter. The coefficient is to be applied in the model instead.
     - Listed in ``signoff/pending``.
