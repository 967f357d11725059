Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst
corner, with real loads and parasitics, and recomputing its budgets. The table keeps each
finding, what was done about it and what covers it now. A second review of the plan added
case Z1. A measured review of the first circuit added F1 to F4, a review of their repairs P1
to P5, and the crossings record C1 to C3. A measured review of the signed-off converter added
D1 to D5, a review of the plan for the multiplexer and power-down added M1 to M4, a review of
the landed modes and the loop plan L1 to L3, and a review of the type-2 loop plan C1, C3 and C4
(its C2 and C5 concern the control pins, which are not built yet). D1 and C1 are repaired only
in part and D4 only in part; the table says so in each. "Bench row" means a row of ``signoff/bazvi.toml`` or of the locked limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A textbook Miller capacitor of about 19 pF at X puts the right-half-plane zero near
       230 kHz and, with 20 to 40 pF of mirror gate on GP and GN, the second pole near 360 kHz.
       The loop has about 0 degrees of margin at tt, 0.5 uA idle.
     - Blocker
     - The dominant pole sits at GP and GN. The plan allowed Miller capacitors of up to 0.5 pF
       from X; the built amplifier has none, since 0.3 pF already cost 13 degrees at full scale,
       and steadies full scale with 10 pF of MIM from GP to GN instead. The margin needs C_X at
       or below about 0.6 pF, and gm1 came out at 33 uS against the planned 10 to 25 uS, so
       that the unity-gain frequency at ff_hot idle stays above 150 kHz.
     - Row phase_margin (stability bench, VIN 1.0, 1.5 and 2.0 V at GT 0 and 31), row settling.
   * - R2
     - The mirror copies the capacitor current at X, so 5 to 20 pF there makes IOUT lead VIN
       by 0.7 us or more, and a 25 kHz full-scale sine tracks 11 to 25 uA off.
     - Blocker
     - As R1. C_X is about 0.1 pF. The model takes IOUT's lag from the closed loop's phase at
       25 kHz at each input level, which holds the s C_X R term with the rest of the loop.
     - Rows function_typical and function (transfer bench). The tracking measurement fits a lag
       only, and its test shows that a lead is not fitted away.
   * - R3
     - At ss, 0 C and 3.0 V a thick-oxide NMOS gain switch at 1.5 V has 0.16 to 0.19 V of
       overdrive and a PMOS one under 0.1 V, so Ron is 3 to 4 times the plan and moves with VIN.
     - Major
     - Native NMOS switches, gate at VDD on and VSS off, sized for Ron at most R_U/20 at ss,
       0 C, 3.0 V.
     - Row full_scale at 3.0 V, row inl, gain block bench.
   * - R4
     - A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, so .noise reads nan or
       falsely low through such a switch.
     - Major
     - No fully-on thick-oxide NMOS in the signal or bias path. The gain switches are native
       and the DAC is switched at its gates. The noise bench prints the gain resistors' own share.
     - Row noise. Its bench prints the gain resistors' own share and fails if the .noise total
       falls short of the devices' real shares; the DAC's decoding logic prints nan shares and
       lowers nothing. Gain block noise bench against 4kT/R.
   * - R5
     - At ss, 0 C and 3.0 V the floating PMOS and its reference diode see 1.28 V of
       source-to-well bias, and the sink under the class-AB stack has 0.16 V.
     - Major
     - The floating PMOS and its diode sit in wells tied to their sources.
     - Rows quiescent and phase_margin at ss_cold, amplifier block bench.
   * - R6
     - ss transistors with low res give 243 uA of span at GT = 13, which the first trim table
       turned into GT = 31 or 32. Readings with the 1.0 and 2.0 V labels swapped gave GT = -171.
     - Major
     - Strips at least 1.4 um wide, R_BASE 82 kohm and R_U 1.4 kohm. The solver refuses a
       negative span, a span outside 150 to 270 uA, a midpoint beyond the zero range, and any
       code outside its range.
     - Solver tests (crossing set gives GT = 28, swapped set refused), rows full_scale and
       full_scale_mismatch.
   * - R7
     - A plain deck at GT = 13 judges an untrimmed part for INL, and noise at GT = 13 is not the
       worst case.
     - Minor
     - The inl bench trims first, and the noise deck runs at GT = 0.
     - Rows inl and noise.
   * - R8
     - A gain difference eps between the halves bends the transfer by 25 uA x eps, 0.4 uA at a
       4-sigma eps of 1.6 %.
     - Minor
     - Unit areas of 400 um2 (PMOS) and 200 um2 (NMOS), and the kink has its own budget line.
     - Rows inl and zero_scale_mismatch.
   * - R9
     - res_high_po rises 2.4 % from 27 to 70 C, so full scale at 70 C is near 3.3 %, and a
       DAC current of +4000 ppm/K drifts a large code by 0.78 uA.
     - Minor
     - A CTAT share in the DAC reference. The full-scale temperature row stays unmet until a
       gain compensation is found.
     - Stretch rows full_scale_temperature and zero_drift, printed.
   * - Z1
     - At the low sheet corner one DAC step is about 0.587 uA at IOUT. A -7.0 uA midpoint gets
       z = 14, which leaves +1.2 uA, and one further step leaves +0.63 uA where z = 12 would
       leave +0.04 uA. The solver returned these codes without a final check.
     - Major
     - The solver measures the step from its own readings and repeats the zero correction
       until the midpoint is within half a step, refusing the part after four rounds. It also
       refuses a final span more than 1 % from 200 uA.
     - Solver tests with a step 17 % high and a -7 uA midpoint, and 15 % low; project row
       zero_scale_dac_corners (zero scale over mismatch at both resistor corners).
   * - F1
     - At ss, 0 C, 3.0 V and +100 uA the PMOS output units sat at VSD 0.33 V against a VDSAT
       of 0.49 V, since VCP came from a diode on a bias current that moves two to one over
       the corners. INL over 10 mismatch samples reached 0.54 uA at ss_cold.
     - Serious
     - VDD - VCP is the drop of a res_high_po resistor at a current of one third PTAT and two
       thirds CTAT share, plus a cascode copy's VSG at full-scale density. Units of W/L 1.9 at
       L = 16 um, PMOS cascodes w = 40, VCN 75 mV higher. Every signal device keeps at least
       0.111 V above VDSAT at GT = 0, at the five corners and their crossings.
     - Block bench blk_mirror_margin (make crossings), project row inl_mismatch (0.213 uA
       worst).
   * - F2
     - The halves lag VIN by 0.43 and 0.31 us at tt and crossover by more, so a 25 kHz
       full-scale sine is 2.7 uA off after the best common lag, THD -34.5 dB, against an ADC
       LSB of 0.78 uA.
     - Serious
     - Amplifier bias 1.5 uA, which sets a 0.75 uA idle, and input degeneration cut to
       1.25 kohm. Doubling the GP-GN coupling and adding capacitance on GN were tried and
       dropped. The residue is 0.82 to 2.35 uA and THD -44.5 to -38.6 dB; meeting both needs
       about three times the idle unity-gain frequency (doc/failures.rst).
     - Project rows tracking_25k and thd_25k, stretch, missed and listed in signoff/pending.
   * - F3
     - Full scale at 70 C read 3.02 % at ss_cold and 3.05 % at ff_rhigh after the 27 C trim.
     - Minor
     - The solver aims the span at 201 uA, the middle of the 0 to 70 C drift, and its final
       span check and one-step choice use the same target. Now 2.37 % worst over temperature
       and 1.13 % at 27 C.
     - Stretch row full_scale_temperature, row full_scale, solver test of a high-sheet part
       whose ideal code falls halfway between two steps.
   * - F4
     - The quiescent bench runs with the DAC at full code, 7.5 uA of it into the load.
     - Minor
     - Kept, since it is the conservative case. The bench also prints the supply current at
       z = 0, and the README gives both.
     - Row quiescent (45.4 uA), figure iq.idd_zt0_ua (40.0 uA at tt).
   * - P1
     - A tracking row held to the ideal 200 uA/V can never be met, since the resistor's drift
       after the trim leaves 1.8 uA at the peaks with a perfect loop.
     - Major
     - tracking_25k is the residue after fitting offset, gain and delay by least squares.
     - Measurement tests of the residue with a known added distortion, a lead and a gain error.
   * - P2
     - Centring the trim refuses a typical part, whose span is 202.2 uA, at a final check of
       1 % against 200 uA.
     - Major
     - The final check and the one-step choice use the 201 uA target.
     - Solver test of the halfway part (202.54 uA, accepted), row full_scale.
   * - P3
     - Comparing the model with the transistors after separate trims fails an accurate model
       by a whole trim step.
     - Major
     - The model bench compares the gain error of each half at the nominal codes (GT = 13,
       z = 0). Its trimmed figures take the codes that the production solver gave the
       transistors at the same corner; the model never trims itself. ``make solver-check``
       calls a code best when it is nearest the solver's own target and records the 27 C
       errors beside it (doc/solver.rst).
     - Row model_agreement (model bench), doc/solver.rst.
   * - P4
     - Shrinking the mirror units cannot be cleared by the full-scale rows, which cancel the
       halves' gain difference, and new units without new class-AB references would raise the
       idle four times.
     - Major
     - The units keep L = 16 um, so the half-gain sigma, which follows 1/L, stays under
       0.45 %. The references and every sink that copies them are whole units written from
       the mirror's unit table. The idle unity-gain frequency is at least 420 kHz.
     - Project row zero_scale_spread (0.40 uA at 3 sigma over 20 samples at ss_cold), netlist
       test of the amplifier's reference units, rows settling and phase_margin.
   * - P5
     - A push-pull unit drawn at an array end cannot be caught as a layout fault, since no
       simulation has a process gradient.
     - Minor
     - The layout fault is a connectivity slip: one output cascode's drain left off IOUT.
     - Fault mirror_cascode_drain_open, caught by LVS.
   * - C1
     - At ss with low resistors, 70 C and 3.0 V the bias current was 2.33 uA, 1.55 times its
       design value and above every corner's.
     - Minor
     - The loop rows were met there, and the case is kept as two rows. The repair of D3 took
       IB_AMP there to 1.84 uA, inside the record's window, and the supply current to
       quiescent_corners.
     - Project rows phase_margin_hot_low_r (65.3 deg) and settling_hot_low_r (2.31 us) in the
       whole run at 48002bd; blk_bias in doc/crossings.rst (1.22 to 1.89 uA).
   * - C2
     - At 70 C and 3.0 V a closed gain switch reached R_U/15 with the low sheet, against the
       R_U/20 that keeps its supply change out of the gain budget.
     - Minor
     - 18 switch fingers instead of 12, at most R_U/23.
     - doc/crossings.rst (blk_gain), row full_scale at 3.0 and 3.6 V.
   * - C3
     - At GT = 0, 70 C and 3.0 V the PMOS output cascodes kept 0.03 V above VDSAT with the low
       sheet, since the replica current times R rose with heat and with a low sheet.
     - Major
     - Two thirds of the replica current from the CTAT share, whose current times R ignores
       the sheet, and a 4 % shorter resistor.
     - doc/crossings.rst (blk_mirror_margin, 0.111 V worst).
   * - D1
     - The 25 kHz residue is limited by the phase margin at full scale, not by the 60 uA
       budget: the crossover moves about 2.6 times between idle and full scale, so more gm1
       (tail doubled, 1.00 uA and -44.8 dB) costs the margin (53 degrees).
     - Serious
     - Partly repaired: the loop is type 2 below its crossover (L1), which raises the loop
       gain at 25 kHz four times at the same crossover; the residue left is the crossover of
       the class-AB halves, which three recorded attempts could not bring under 1 uA within
       the 55 degrees (doc/failures.rst, Type-2 loop).
     - Project rows tracking_25k (2.10 uA worst, ff_rhigh) and thd_25k (-39.5 dB worst,
       ff_rhigh) in the whole run named in the README's results, stretch, missed and listed in signoff/pending.
   * - D2
     - The amplifier's PMOS output-side fold cascode XMPCB was 0.027 V into triode at ff_hot,
       because the w=1 l=20 diode that set vbpc followed the bias spread with its own VSG.
     - Major
     - vbpc from a triode copy of a fold source under a diode of the cascode's geometry
       (doc/failures.rst, Amplifier, attempt 2).
     - Project row amp_headroom, every corner (0.123 V worst, ff_rhigh, in the whole run at 48002bd);
       blk_amp_headroom in doc/crossings.rst.
   * - D3
     - The bias current spread 1.95 times over the corners, so the supply current at full DAC
       code reached 65.2 uA at ff_hot and 66.2 uA at ss with low resistors, 70 C and 3.0 V.
     - Major
     - IB_AMP, and with it the push-pull idle, from one fifth PTAT and four fifths CTAT, a sum
       that goes as 1/R (doc/failures.rst, Bias, attempt 4). It costs 25 kHz linearity at
       high resistors, also recorded there.
     - Project row quiescent_corners, every corner (56.1 uA worst, ss_rlow, in the whole run at 48002bd); row
       quiescent (46.1 uA at tt); blk_bias in doc/crossings.rst.
   * - D4
     - The IP is about six times the class-A ancestor's area (0.13 to 0.15 mm2 estimated), and
       the mirror's box is about 40 % empty.
     - Minor
     - Partly repaired: the gain string and the DAC are drawn, each drawn block's box is a
       reported row, and the mirror is folded into two dimensions (D5); the non-precision bias
       strips and the MIM placement wait for those blocks' layouts.
     - Reported rows mirror_area (27,723 um2, from 47,499), gain_area (5,959 um2) and dac_area
       (10,976 um2) in the whole run named in the README's results; make area (scripts/area.py) estimates the undrawn blocks.
   * - D5
     - The mirror is a one-dimensional centroid without the planned dummy ring, so a quadratic
       gradient does not cancel and the cascode rows have no dummies.
     - Minor
     - Each half is a 3 x 7 common-centroid array with the push-pull unit at its centre, inside
       a full ring of shorted dummies, with a dummy at each end of the cascode row; every
       device is drawn as two halves of W/2 in opposite orientations. The ring's dummies are
       narrower or shorter than a unit, to keep the box near 28,000 um2.
     - Rows full_scale_copy (signoff/bazvi_mirror.toml) and zero_scale_spread (0.51 uA, 3 sigma
       at ss_cold) in the whole run named in the README's results; tests/test_layout.py checks the centre, the ring and both
       orientations. No simulation has a gradient.
   * - M1
     - After a short power-down the start-up's sense node sd stays high, so the start-up fires
       only about 31 us after PD rose, and IOUT settles 41 us after a 0.5 us pulse at ss_cold.
     - Major
     - PD pulls sd to VSS through an NMOS.
     - Row wake_up, with a 0.5 us pulse (15.4 us worst, ss_cold), and project row
       wake_up_mismatch over 10 samples at ss_cold (13.6 us), both in the whole run at 48002bd; blk_bias_pd in
       doc/crossings.rst.
   * - M2
     - In power-down nothing held the CTAT cell's gate cg, so its 0.8 pF kept current flowing
       through the 1 Mohm string for 100 us and more.
     - Major
     - PD pulls cg to VSS, and a series device opens the start-up's injection path.
     - Project row powerdown_current, read from 150 to 200 us after PD rises while running
       (2.7 nA worst, ff_hot, in the whole run at 48002bd); fault startup_injector_ungated, which that row
       catches.
   * - M3
     - Three mode rows read under a thousandth of their limits, at the simulator's gmin floor,
       which signoff fails for a correct design.
     - Major
     - powerdown_current, powerdown_output and channel_crosstalk list their figures in the
       bench's as_printed, and each row's text says that a correct design reads at the floor.
       The zero check at code 3 is held by channel_select, each code's IOUT against its own
       input's ideal, well above the floor.
     - Project rows powerdown_output (0.25 nA), channel_crosstalk (8.5e-8 uA) and
       channel_select (0.28 uA at tt), in the whole run at 48002bd.
   * - M4
     - A drawn block's DNL cannot fail from anything that drawing changes, since a
       capacitance-only extraction keeps every resistance and size; what drawing changes is
       the capacitance on X.
     - Minor
     - The locked rows of the gain string and the DAC hold their capacitance at X (0.15 and
       0.05 pF) on each drawn block alone; DNL stays as project rows on the converter's
       configuration, which simulates both blocks extracted.
     - Rows x_capacitance of signoff/bazvi_gain.toml (68 fF worst, ss_cold) and
       signoff/bazvi_dac.toml (12.4 fF), and project rows gain_trim_dnl (0.087 step, ss_rlow)
       and zero_trim_dnl (0.0085 step, ff_rhigh), all in the whole run at bd25c59; each
       block's layout fault, which LVS catches.
   * - L1
     - The loop plan cannot reach tracking_25k or thd_25k: at ff_rhigh the delay is 336 ns at
       1.5 V against 67 to 135 ns at the ends, and more gm1 runs into the X pole's margin limit
       (three times the tail with 40 kohm of degeneration: 1.20 uA at 47.4 degrees).
     - Serious
     - An integrating path beside the input pair makes the loop type 2 (fz 82 kHz at tt,
       59 kHz at ff_rhigh, at least 4.8 times below the idle crossover at every corner). The
       loop gain at 25 kHz rose four times and the fitted delay fell to a few ns, but the
       residue is now the class-AB crossover itself: 2.10 uA and -39.5 dB at ff_rhigh against
       the trial's 2.39 uA and -38.5 dB as built, at 62.4 degrees of full-scale margin there
       and +2.3 uA of supply at tt. The trial read the residue from the closed loop's phase,
       these figures from the trimmed transient, so they compare as methods differ. Three
       attempts with a higher fz are recorded in doc/failures.rst.
     - Rows phase_margin (57.9 degrees worst, ss_cold), tracking_25k and thd_25k (stretch,
       pending) in the whole run named in the README's results; the stability bench prints fz, its ratio to the idle crossover and the
       margins at zero and full scale; doc/bode.png.
   * - L2
     - The wake bench timed IOUT against its own last 5 us, so a converter that never woke read
       0 us; the channel bench had the same form.
     - Major
     - The wake, channel and overdrive figures also require the settled IOUT to lie within
       2 uA of the running value for the same input and at least half the ideal magnitude, or
       they read their whole window.
     - Rows wake_up (16.5 us), channel_switch (5.6 us) and overdrive_recovery (7.0 us) in
       the whole run named in the README's results; tests/test_measure.py (dead record, wrong level, both window orders) and
       tests/test_posts.py; fault bias_inverter_gate_on_pa, under which the converter stays
       asleep after a power-down, caught by wake_up.
   * - L3
     - A new user met the results before the set-up, signoff/pending named a run that no longer
       held its figures, LVS and make layout counted devices differently with no word why, and
       case names such as "ss_cold temp=70" contradicted the corner's own temperature.
     - Minor
     - The README opens with a quick start; every figure names its run; the device counts are
       explained under Drawn blocks; the results tables name a case's temperature and supply
       in words.
     - tests/test_docs.py; the README and doc/datasheet.rst as they stand.
   * - C1
     - Nothing limited the integrator's wind-up: an input past the range, a wake-up or a 1 V
       channel change would leave C_I far from balance and take 8 to 45 us to unwind.
     - Serious
     - Partly as planned: native diodes clamp C_I within about 0.4 V of its balance point, and
       from power-down until the aux pair first comes into range C_I rests on that point. The
       aux output does not open while the main pair is out of range, since every switch that
       did made the operating point fail to converge (doc/failures.rst). A gate clamp holds GP
       above twice the full-scale level, because the gates themselves, pulled to VSS by an
       input at VDD, took 13 us to slew back.
     - Project row overdrive_recovery, every corner (7.0 us worst, ff_rhigh, against 10 us),
       channel_switch and wake_up in the whole run named in the README's results; the over-range
       runs of doc/crossings.rst at ss_cold and ff_rhigh (a6219db) and of doc/datasheet.rst.
   * - C3
     - The zero and the aux pair's gate cost about 6.5 degrees at full scale against 2.8 left.
     - Serious
     - The aux pair is w = 4 l = 4 and counts in C_X, the coupling MIM grew to 15 pF, and the
       redrawn mirror put less capacitance on X; no degeneration was needed.
     - Row phase_margin (57.9 degrees worst, ss_cold; 62.4 degrees at ff_rhigh) in the whole run named in the README's results.
   * - C4
     - A standing current drawn from the folds would raise the push-pull idle, and the path's
       current breaks quiescent_corners.
     - Major
     - Each fold gets the gm_b pair's standing current back from a matched PMOS source, the fold
       unit at twice its length, which keeps its VDSAT margin at ff_rhigh and 0 C. The
       path costs 1.9 uA at tt and the gate clamp 0.4 uA more; no cut elsewhere pays for it
       (doc/failures.rst), and both quiescent rows stay met.
     - Rows quiescent (48.4 uA at tt) and quiescent_corners (58.8 uA worst, ss_rlow) in the whole run named in the README's results.
