Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst
corner, with real loads and parasitics, and recomputing its budgets. The table keeps each
finding, what was done about it and what covers it now. A second review of the plan added
case Z1. "Bench row" means a row of ``signoff/bazvi.toml`` or of the locked limits it includes.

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
     - As R1. C_X is about 0.1 pF. The model, not built yet, is to carry the s C_X R term.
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
