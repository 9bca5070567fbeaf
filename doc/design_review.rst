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
       trimmed tempco over mismatch is reported by the model.
     - Row tempco_samples (40 samples at tt); bench model prints the trimmed
       tempco over 1000 model samples at every corner.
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
     - Every bench scales each res_xhigh_po body length by the kit's
       documented coefficient (benches/resistor_tc.sp), and the extraction
       gets the same rewrite (scripts/extracted_tc.py). The model carries
       both tc1 values as a sensitivity.
     - Every bench; D1 and E5 below. Bench model prints the tempco without
       the coefficient and with tc1 = -2.47e-3.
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
     - Done with D2 and E4 below: a larger pair with a degenerated
       standard-VT load, and a degenerated mirror of 800 µm² a device.
     - Bench offset (rows offset_sigma, mirror_sigma) and bench tempco over
       40 samples (row tempco_samples).
   * - S3
     - On a high part at 125 °C and 1.62 V, M3 has about 0.23 V of headroom
       instead of 0.3 V.
     - Serious
     - Open. M1 to M3 are degenerated and their drains levelled to TOP.
       The supply rejection at 125 °C and 1.62 V is a row over 40
       samples, which still falls under 40 dB on the samples with the
       highest TOP (note 19) and stands in ``signoff/pending``. The tempco
       on a part with TOP 66 mV high is a recorded run outside CI
       (``doc/crossings.md``).
     - Bench psrr, row psrr_high_part. ``make high-part``.
   * - S4
     - res_xhigh_po loses its temperature coefficient in ngspice, and R3 and
       the tempco are set on a resistor without one. With the real
       coefficient the current of Q3 would scale as 1/R(T).
     - Minor
     - Done with D1 below.
     - See D1.

2 Review of the first circuit and of revision 2
===============================================

The first circuit, as it met every locked row on the schematic, was
reviewed from its netlists, waveforms and sign-off run (findings D1 to D12),
and the revised plan was then worked by hand (E1 to E5). Table 2 keeps each
finding with its fix and what covers it. Issue 4's cases 2 to 4 are the same
faults and are listed against them in Table 3.

.. list-table:: Table 2. Findings on the first circuit and revision 2
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The combined library drops res_xhigh_po's body coefficient, so every
       tempco row judged resistors flat in temperature. With the documented
       coefficient the first circuit's trimmed tempco was 80, 60 and
       106 ppm/°C at tt, slow_cold and fast_hot.
     - Serious
     - Every res_xhigh_po body length is scaled by kres, the kit's
       documented tc1 and tc2, from one include (``benches/resistor_tc.sp``)
       and the corner's resistor_temp. The tempco bench sets resistor_temp
       at each temperature, and benches with a row temperature point read it
       from the simulation. The extracted core gets the same scaling from
       ``scripts/extracted_tc.py``. R3 and the trim centre were re-chosen on
       the coefficient's curve at four corners.
     - Bench tempco at every corner, on the extracted core. Rows tempco,
       tempco_stretch and tempco_samples. Unit tests of
       ``scripts/extracted_tc.py``.
   * - D2
     - The amplifier's input offset was 1.66 mV sigma, 1.53 mV of it from
       the W = 2, L = 8 low-VT NMOS load, and a trim at 27 °C leaves it in
       the slope.
     - Serious
     - A 300/16 low-VT PMOS pair, standard-VT NMOS loads of 40/4 with
       matched res_xhigh_po degeneration, and a second stage of two copies
       of the load device.
     - Bench offset, row offset_sigma (40 samples). Row tempco_samples.
   * - D3
     - VREF overshot to 1.64 V when VDD returned from 1.3 V and to 1.72 V
       after EN was low for 2 µs, because the gate line was held at 0 V
       while VDD was low.
     - Serious
     - The gate line is referred to VDD: the second stage sinks from a
       master diode of the mirror, so the gate line is VDD less the master's
       VSG and follows a supply edge, with 6 pF from VDD to the gate line
       for the fast edge at fast_hot. d2 is held near its regulating level
       in dropout by a clamp referred to the bias (notes 50 and 70). The
       Miller attempts that failed first are notes 33, 36 and 38.
     - Bench brownout, rows brownout_overshoot and brownout_settle at every
       corner.
   * - D4
     - At slow_cold the start-up cycled every 6 µs while VDD was held low,
       and fired 16 times on the 1 ms ramp.
     - Serious
     - The start-up kicks A instead of the gate line, and its sense node
       lets go only once TOP is up and the bias runs. While it kicks, a
       floor holds d2 at a quarter of the stage's current, and a bounded
       pull-down brings the gate line to the mirror's threshold while the
       mirror is cut off, so the released core does not collapse (note 80).
     - Benches brownout and ramp_slow, rows brownout_kicks and
       slow_ramp_kicks at every corner.
   * - D5
     - 86% of the 290 µVrms was thermal, led by the same NMOS load.
     - Serious
     - The first-stage change of D2 lowers the load's share. The stretch
       goal of 150 µVrms stays a stretch row.
     - Bench noise, row noise_stretch.
   * - D6
     - istart_na added on-switch currents that are solver artefacts.
     - Minor
     - The figure adds the sense stack and the leakage of the kick devices
       only, read from the transient.
     - Bench ramp_fast, row startup_released.
   * - D7
     - The ac benches' operating point came from the transient fallback,
       whose branch currents can be wrong, and each ac or noise analysis
       re-solves its own point.
     - Minor
     - No current is read from those points. After every ac or noise
       analysis the core is checked again from the gate voltages of three
       minimum NMOS probes on TOP, A and B (``benches/probes.sp``).
     - Benches psrr, loop and noise.
   * - D8
     - A and B reached −0.8 V while EN was low, and the next start at
       slow_cold needed three kicks.
     - Minor
     - No level is added. No junction on A or B forward-biases at −0.9 V,
       and the tail couples them back up when EN rises. The start-up
       injects into A and holds its kick, so the next start takes one
       firing (note 39).
     - Benches enable and brownout, row brownout_kicks at every corner.
   * - D9
     - The 3.3 V note gave M1 to M3 a stale width.
     - Minor
     - The note gives the mirror as built.
     - ``doc/notes/changes-from-3v3.md``.
   * - D10
     - The logic converter carried a hand-written Verilog parser.
     - Minor
     - The converter reads Yosys's JSON netlist and keeps the port-order
       map.
     - Unit tests ``tests/test_logic_to_spice.py``; ``make test`` rebuilds
       the logic netlist and requires it unchanged.
   * - D11
     - fast_hot's tempco was about twice tt's, because low resistors raise
       the core current and Q1's high-injection term moves with it.
     - Serious
     - About 0.5 µA a branch, which keeps Q1 and Q3 under 5% of IKF at
       125 °C with low resistors, then R3 re-centred.
     - Bench tempco at fast_hot and slow_cold_passive_low.
   * - D12
     - A 5 mV trim step left up to ±7 ppm/°C of slope.
     - Serious
     - 31 string segments of about 4 mV at 27 °C.
     - Bench codes, row trim_step. Bench tempco and row tempco_samples.
   * - E1
     - A pair of 3000 µm² a device puts core poles inside the loop's band,
       and the compensation of the first circuit was unstable with it.
     - Serious
     - 300/16 devices. The dominant pole is 29 pF with 110 kΩ in series from
       d2 to VSS, budgeted with the pair's capacitance on A and B and the
       master diode's pole on the gate line (note 80 gives the trade against
       the start at slow_cold).
     - Bench loop at every corner on the extracted core, rows phase_margin
       and gain_margin.
   * - E2
     - A larger Cc slows the gate line's recovery from 0 V past the
       settling rows.
     - Serious
     - The gate line is a diode node referred to VDD, so it never rests at
       0 V with VDD up. Its start from VDD is carried by a pull-down that
       acts only while the mirror is cut off, and d2's by a floor that acts
       only while the start-up kicks. Both draw nothing once the core runs
       (note 80).
     - Benches ramp_fast, dip, enable and brownout, their settling rows, and
       row supply_current.
   * - E3
     - A standard-VT load in strong inversion starves the pair at fast_hot.
     - Serious
     - The load runs in weak inversion, degenerated by about 0.11 V of
       res_xhigh_po. The pair's VSD is a row at every corner.
     - Bench loop, row pair_headroom (at least 0.15 V). Benches tempco and
       psrr at fast_hot.
   * - E4
     - The core mirror's mismatch was a flat 7.5 mV sigma at VREF.
     - Serious
     - M1 to M3 of 40/20 each, degenerated by about 0.1 V of wide
       res_xhigh_po.
     - Bench offset, row mirror_sigma (40 samples). Rows trim_error and
       tempco_samples.
   * - E5
     - An extracted core carries the drawn lengths and so reads a flat
       resistor.
     - Serious
     - ``scripts/extracted_tc.py`` rewrites Magic's netlist with the kres
       scaling, and signoff's ``extracted`` key points at the result.
     - Every bench of ``signoff/rufref.toml`` on the extracted core. Unit
       tests of ``scripts/extracted_tc.py``.

Issue 4's cases are covered as Table 3 shows.

.. list-table:: Table 3. Issue 4 cases
   :header-rows: 1
   :widths: 10 50 40

   * - Case
     - Fault
     - Covered by
   * - 2
     - Amplifier offset and mirror mismatch left in the slope after trim.
     - D2 and E4. Rows offset_sigma, mirror_sigma and tempco_samples.
   * - 3
     - Headroom of M3 on a high part at 125 °C and 1.62 V.
     - S3. Row psrr_high_part, and ``make high-part`` for the tempco of a
       part with TOP 66 mV high.
   * - 4
     - The resistor coefficient that ngspice drops.
     - D1 and E5. Rows tempco, tempco_stretch and tempco_samples.

3 Changes to the plan
=====================

One change to the plan's blocks and ports came out of the work on D3, D4
and E2, and Table 4 keeps it with its reason and what covers it.

.. list-table:: Table 4. Changes to the plan
   :header-rows: 1
   :widths: 5 32 33 30

   * - ID
     - Change
     - Reason
     - Covered by
   * - P1
     - rufref_amp has a sixth port, start_n, driven by rufref_startup (low
       while the start-up kicks). The second stage sinks from a master diode
       placed in rufref_mirror instead of driving the gate line with a
       Miller capacitor.
     - A Miller capacitor ties the gate line to the ground-referred d2, so
       no Miller circuit met the supply returns and the slow ramp (notes 33
       to 38). The supply-referred gate line needs d2 brought near its
       level at a start, which only the start-up knows (notes 50 and 80).
     - Benches ramp_fast, ramp_slow, dip, enable, brownout and loop at every
       corner; row supply_current.


4 Review of revision 3
======================

The supply-referred gate line of Table 4 was reviewed after it landed, by hand
from the specification and the revised plan (F1 to F5), and by runs of the
landed circuit with more nodes saved (G1 to G3) and beyond its own benches
(H1 to H6). Table 5 keeps each finding with its state after the revision
that answers it. The loads, the start floor and the benches changed, and the
blocks, ports and topology did not. Findings that stay open are listed in
``signoff/pending`` by their rows, with the attempts in notes 90 to 92.

.. list-table:: Table 5. Findings on revision 3
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The second stage runs at half the load's current density, so d2
       sits 24 to 75 mV below d1 and the offset rises 0.12 to 0.44 mV from
       −40 to 125 °C at tt, which bends VREF up 2.3 mV above 27 °C.
     - Serious
     - Fixed. The loads are 1.45 times a stage device in W/L at the same
       source drop, so d2 stays within about 15 mV of d1 (note 90).
     - Rows offset_systematic_cold, _room and _hot at every corner; row
       tempco.
   * - F2
     - M3's VSD at 125 °C and 1.62 V leaves no room for a high part, and
       the nominal part's supply rejection rests on a narrow null of output
       conductances.
     - Serious
     - Not fixed. Lower degeneration and a mirror deeper in weak inversion
       each brought the worst sample to 36 to 41 dB, but broke the mirror's
       sigma row or the supply events (note 92).
     - Row psrr_high_part, in ``signoff/pending``.
   * - F3
     - Leakage into A and d2 after release is neither budgeted nor
       measured.
     - Minor
     - Fixed. ramp_fast prints both, channel and junction currents, after
       release.
     - Rows leak_a (2 nA) and leak_d2 (1 nA) at fast_hot.
   * - F4
     - The plan's pole figures were for 1.5 µA a branch. At 0.5 µA the
       gate line's pole sits at 51 kHz beside a 40 kHz crossover, and the
       phase margin is 52.9° at ff, 125 °C, 1.62 V.
     - Serious
     - Budgeted, not met. The loop bench prints the gate line's pole with
       the built currents (doc/loop_poles.md). Each way to 60° cost the
       supply events or the start (note 91).
     - Rows loop_phase_budget and loop_gain_budget; ``make crossings``.
   * - F5
     - A short EN pulse could leave TOP reading high while the core is off.
     - Minor
     - None needed. Pulses of 200 ns, 500 ns and 2 µs each fire once and
       settle.
     - Bench brownout: rows brownout_overshoot, brownout_kicks,
       brownout_settle and brownout_settle_budget.
   * - G1
     - The fast-ramp and EN starts settle in 49.4 µs at slow_cold, because
       VREF charges through the lower string, Q3 and Rf.
     - Serious
     - Fixed in revision 4 (Table 6, row U1). The floor charges the
       compensation capacitor directly, and the kick into A stops once the
       mirror conducts (note 93).
     - Rows settle_fast_ramp_budget, settle_dip_budget,
       settle_enable_budget and brownout_settle_budget (40 µs).
   * - G2
     - The model's amplifier fixture gave no value at one of the slow
       corners, so model_agreement, once met, stood in
       ``signoff/pending``.
     - Serious
     - A sweep step landed on a false solution of the master diode's
       xhigh_po source resistors. The fixture writes the master's source,
       and the model leaves out every point whose source is not between
       the gate line and VDD (note 71).
     - Row model_agreement at every corner; unit tests of the point filter.
   * - G3
     - The note on changes from the 3.3 V design is stale about the pair,
       the resistor coefficient and the Miller compensation.
     - Minor
     - Fixed. The note gives the amplifier as built, why the Miller
       compensation was left and what it costs.
     - doc/notes/changes-from-3v3.md; README section 1; datasheet.
   * - H1
     - Mismatch seed 100 at tt runs away during the 95 °C power-up of the
       tempco bench, with TOP at −0.22 V.
     - Serious
     - No circuit change. TOP dips to −0.22 V in the nominal part as well,
       and the runaway is a false solution of the res_xhigh_po model reached
       in one time step. The same power-up regulates with a 0.5 µs largest
       step. The tempco bench now takes steps of at most 0.25 µs, after the
       nominal part at fast_hot and mismatch sample 32 hit the same false
       solution at 80 °C with 0.5 µs (note 72).
     - ``make seed-cases``, outside CI: seed 100 regulates at every point
       on 94814f1, 31.9 ppm/°C (the row tempco_samples runs seeds 1 to 40).
   * - H2
     - The tempco bench voids a regulating sample whose A − B gap is
       1.03 mV.
     - Minor
     - Fixed. A point regulates when TOP is at least 0.9 V, A at least
       0.3 V and A within 20 mV of B, as in the other benches.
     - Rows tempco and tempco_samples.
   * - H3
     - Seeds 41 to 80 at 125 °C and 1.62 V give 17 of 40 under 40 dB of
       supply rejection.
     - Serious
     - As F2.
     - Row psrr_high_part, in ``signoff/pending``.
   * - H4
     - A 1 ms fall of VDD to 0 V fires the start-up twice.
     - Minor
     - Stated in the datasheet. The start-up reads the core's loss of
       regulation below about 1.4 V and fires at VDD 0.75 to 1.10 V, once
       on the fall, and VREF ends within 1% (note 81).
     - ``make slow-fall``, outside CI (doc/slow_fall.md).
   * - H5
     - VREF reaches 1.9 to 2.8% above its value on the 1 ms ramp before VDD
       reaches 1.62 V, which the settling rows do not see.
     - Minor
     - None needed. ramp_slow prints the overshoot over the whole ramp.
     - Row slow_ramp_overshoot (5%).
   * - H6
     - Each EN rise at fast_hot draws 105 to 108 µA for up to 0.9 µs.
     - Minor
     - Stated in the datasheet as the in-rush of an EN event. The enable
       bench prints the peak.
     - Bench enable, figure idd_peak_ua.


5 Review of revision 4
======================

Revision 4 changes the start only: the start floor drives the compensation
capacitor's node instead of d2, the kick into A stops once the mirror
conducts, the d2 clamp also acts while the start-up kicks, and the bias kick
has five devices in series. Ports and blocks are unchanged. One reviewer, given
only the specification and the revised plan with the two changed cells, worked
it by hand and with small decks of the amplifier and start-up alone (V1 to V3).
Row U1 is the fault that the revision answers. Table 6 keeps each with its
state.

.. list-table:: Table 6. Findings on revision 4
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - Starts at slow_cold took 53.5 µs at code 31 and 56.5 µs on trimmed
       samples: Cc charged through Rz, and the kick into A overdrove the
       core.
     - Serious
     - Fixed (note 93).
     - Rows settle_fast_ramp_codes, settle_enable_codes and
       settle_trimmed_samples; fault amp_floor_on_d2.
   * - V1
     - The floor's reference mirrors ib, which runs about three times over
       its current while the bias kick pulls ib down, and the follower on
       the compensation node stores that level: after a short EN pulse or a
       dip the stage runs up to 1.4 times over its current.
     - Serious
     - Confirmed: 1.5 times over and 2.8% overshoot after a 50 µs dip at
       slow_cold. The reviewer's fix, the reference off while the bias kick
       runs, slowed the start to 47.5 µs and let A and B collapse after a
       200 ns EN pulse. The d2 clamp now acts while the start-up kicks and
       bounds the stage at 1.05 to 1.13 times its current (note 93).
       Open for en pulses between the 500 ns and 2 µs widths run, which
       can lift VREF by more than 5% at slow_cold (datasheet section 7).
     - Benches dip and brownout at every corner, at the widths they run;
       rows settle_dip_budget, brownout_overshoot and
       brownout_settle_budget.
   * - V2
     - The plan gave no 1 ms ramp or dip figures for the revision, and the
       1 µs ramp at two corners only.
     - Minor
     - The sign-off run gives every start bench at every corner.
     - Benches ramp_fast, ramp_slow, dip, enable and brownout; rows
       settle_fast_ramp, settle_slow_ramp and settle_dip.
   * - V3
     - The amplifier's load comment gives 110 kΩ and a 0.11 V drop; the
       load resistors are about 76 kΩ.
     - Minor
     - Fixed in the comment of ``cells/rufref_amp.sp``.
     - None; a comment.
