Design failures
===============

Each entry gives what failed, its cause and the fix. Bench and tool traps that cost a run are
kept too, since they would cost the next one again.

Benches
-------

- The stability bench could not combine its two injection runs: ngspice read
  ``$voltage_run.tv`` as one variable name. Fix: ``{$voltage_run}.tv``. The double-injection
  formula was first checked on a two-pole loop with a known margin of 66.8 degrees.
- make demo stopped with "holds files that signoff did not write" after make blocks. Cause:
  the block runs wrote their folders inside the demo's --out folder. Fix: separate folders.
- A planted start-up fault, which leaves the converter dead, made the start-up bench exit
  without a figure, which a sign-off run counts as no catch. Cause: the measurement refused a
  record in which IOUT never settled. Fix: such a record reports its own length after the
  supply crossing, a lower bound that fails the row.
- The power-down bench's supply current alternated in sign from step to step long after PD
  rose. Cause: trapezoidal ringing on the nA currents of the clamped nodes, not the circuit. Fix: gear integration in the
  power-down bench.

- The planted compensation fault read 318 degrees of margin and passed phase_margin once the
  loop was type 2. Cause: with the capacitors on X the loop's unwrapped phase at crossover sat
  at +138 to +179 degrees, and the bench took the margin as 180 degrees plus that phase. Fix:
  the bench folds the phase into -360 to 0 degrees first; the fault then reads -41.5 degrees
  at tt. The same fault found no rising -135 degree crossing for fz, so the bench reads fz as
  0 there rather than stopping.

- make crossings read every blk_amp_headroom run as failed once the bench probed the
  integrator's devices too. Cause: signoff's one-line summary of a bench shows its first 25
  figures, and iout_bad_cases and amp_margin came last. Fix: the bench prints those two before
  the per-device margins; amp_margin is the least of them all.

Gain-trim string
----------------

- R(13) read 100.14 kohm against 100.2 kohm. Cause: the base strip length was worked by hand
  without the head resistance's width correction. Fix: base strips of l = 34.37 um.
- A .noise run stopped with "no data saved". Cause: a ``save`` list in the deck. Fix: no save
  in noise decks.
- A decade noise sweep from 10 Hz to 25 kHz ended at 22.4 kHz. Cause: ngspice stops a decade
  sweep at the last whole point below the stop frequency. Fix: linear sweeps for noise bands.
- Off-switch leakage read 186 pA at 0 C and 27 C alike. Cause: ngspice's 1 pS gmin across
  about 120 junctions, not leakage. Fix: gmin of 1e-18 for the leakage check only.

Amplifier
---------

- The fold sources sat in triode with 0.14 V across them, which halved gm1 and left 2.2 mV of
  offset. Cause: the PMOS cascode-bias diode was too strong. Fix: a w=1 l=20 diode, which
  leaves 0.45 V.
- At ss_cold the loop gain fell to 55 to 65 dB with 1 mV of offset. Cause: the mirror-side
  PMOS cascode had 1.5 V across it and leaked 28 nA of impact-ionisation substrate current.
  Fix: a replica floating pair in the mirror branch, so both cascodes see the same VSD, and
  cascodes lengthened from 2 to 4 um.
- The unity-gain frequency at ff_hot idle was 132 kHz against 150 kHz. Cause: 14 kohm of
  source degeneration left gm1 at 26 uS. Fix: 7.5 kohm, for about 33 uS.
- Phase margin at full scale with the NMOS pushing was 58 degrees at ss_cold with 125 kohm.
  Cause: the conducting floating PMOS holds GP, so the loop sees GN's gate alone and crosses
  over 3.5 times higher than at idle. A 0.3 pF Miller capacitor from X gave 45 degrees and wider
  floating devices 52. Fix: 10 pF of MIM from GP to GN, which moves only at full scale; no
  Miller capacitors at X. The margin then needs C_X at or below about 0.6 pF.
- The PMOS output-side cascode XMPCB read -0.027 V of VSD above VDSAT at ff_hot. Cause: the
  w=1 l=20 diode that set vbpc held VDD - vbpc at its own VSG, which tracked neither the fold
  sources' VDSAT nor the cascodes' threshold over the corners. Each attempt was judged on
  blk_amp_headroom at the five corners:

  1. A wider diode of the cascode's length alone: the fold sources' VSD moved with the
     diode's own square root, 0.53 to 0.83 V over 0.7 to 1.5 times IB, and starved the
     cascodes at the high end. Dropped.
  2. A triode copy of a fold source (w=2.2 l=8, gate on IB) under a w=0.53 l=4 diode, so
     vbpc sits one fold-source VDSAT plus one cascode VSG below VDD and both move with the
     fold units: 0.12 V (ff_rhigh) to 0.18 V (ss_rlow, ff_hot) at the worst device. Kept.
- In power-down the vbfp sinks drew 9.5 nA through the vbfp clamp 150 to 200 us after PD
  rose. Cause: n1 and its 10 pF of unit gates drained slowly through their diodes. Fix: PD
  clamps n1 to VSS as well.

Output mirror and its cascode bias
----------------------------------

- At ss, 0 C, 3.0 V and +100 uA the PMOS output units sat at VSD 0.33 V against a VDSAT of
  0.49 V. Cause: VCP came from a diode on the beta-multiplier current, which moves about
  two to one over the corners, while the cascodes carry a full-scale current that the trim
  fixes. Fix: VDD - VCP is now the drop of an 825 kohm resistor at five IB_DAC sums plus the
  VSG of a cascode copy at the output cascodes' density. The IB_DAC sum times a res_high_po
  resistance stays within a few % over the corners, so the units' VSD holds 0.56 to 0.67 V.
  The units went to W/L 1.9 at L = 16 um, the PMOS cascodes to w = 40, and VCN rose 75 mV.
- The push-pull idle fell from 0.50 to 0.29 uA and gm1 from 33 to 20 uS once the units grew.
  Cause: the amplifier's tail and PMOS-side sinks copy n1, the NMOS reference diode, and kept
  their old w = 10 l = 10 geometry while the diode took the new unit's. Fix: the diode and
  every copy of n1 are whole NMOS units, written from the mirror's unit table by
  scripts/gen_mirror.py, and a test checks that the amplifier netlist is current.
- At ss with low resistors, 70 C and 3.0 V, at GT = 0, the PMOS output cascodes kept only
  0.03 V above VDSAT (make crossings). Cause: with equal PTAT and CTAT shares the replica
  current times R rose 0.1 V with heat and with a low sheet, since the PTAT share goes as
  1/R squared. Fix: two thirds of the current from the CTAT share, whose current times R
  ignores the sheet, and a resistor 4 % shorter; the worst margin is now 0.112 V.

Gain-trim switches
------------------

- A closed switch reached R_U/15 at 70 C and 3.0 V with the low sheet, against R_U/20
  (make crossings). Cause: the 12 fingers were sized at ss, 0 C, where Ron is lowest with
  heat left out. Fix: 18 fingers, at most R_U/23.

25 kHz linearity
----------------

The rows tracking_25k (at most 1 uA) and thd_25k (at most -48 dB) are missed. IOUT lags VIN
by about 1/(2 pi f_u) of the loop, and f_u is lowest through crossover, where both gates move
together and each half's gm is that of its idle current. With the mirror units resized for
headroom (W/L 1.9), at tt, the PMOS half lagged 0.30 us, the NMOS half 0.20 us and the
crossover 0.44 us. Each attempt below was run as the transfer bench at tt, on the schematic,
unless it says otherwise.

1. Raise the amplifier bias from 1 to 1.5 uA, which raises the push-pull idle to 0.75 uA and
   gm1 with it, and halve the input degeneration. The residue fell from 3.59 to 1.74 uA and
   THD from -34.5 to -39.9 dB; the lowest unity-gain frequency rose from 86 to 447 kHz and
   the quiescent current from 34.5 to 45.5 uA. Kept.
2. Double the MIM between GP and GN, to slow the halves at full scale to the crossover's
   delay. The halves' lags moved by 5 ns and the residue by 0.2 uA, so the gates still move
   together at full scale and the coupling does not set their delay. Dropped.
3. Add 5 pF on GN, to match the NMOS half's delay to the PMOS half's. H2 fell from -47 to
   -55 dBc but H3 rose from -42.7 to -41.4 dBc, since GN's capacitance also slows
   crossover, and the residue rose from 1.74 to 1.96 uA. Dropped.
4. Cut the degeneration to 1.25 kohm, extracted. The residue at ss_cold fell from 2.65 to
   2.35 uA and THD from -37.4 to -38.6 dB, for 62.5 degrees of margin at ss_rlow. Kept.

The residue falls about as 1/f_u at idle. Two trials with 0.3 kohm of degeneration show how
far the mirror's gate capacitance sets it. Halving the units' area, which the half-gain
matching forbids, took f_u at idle to 805 kHz and the residue at tt to 0.95 uA, still at
-44.9 dB. Units of W = 20 um took it to 1.10 uA but left the PMOS units 0.11 V above VDSAT
and the NMOS units 0.06 V at ss_cold, under the 0.1 V that the headroom needs. Meeting
both rows at ss_cold needs about three times today's f_u at idle, so about three times the
idle current and amplifier current, which the 60 uA quiescent limit does not allow, or a
second integrator in the loop.

Type-2 loop
-----------

The four attempts above leave the residue set by the loop's delay through crossover, so the
loop was made type 2: an integrating path beside the input pair (ip/bazvi_amp.sp). Each
attempt below was run as the transfer and stability benches, trimmed, with the mirror, the
gain string and the DAC extracted. The figures of the attempts come from single-bench runs
(``signoff sim signoff/bazvi.toml transfer stability --corner C --samples 0``); the kept
design's come from the whole run that the README names.

1. Integrator with C_I = 0.29 pF and an aux pair of w = 8 l = 4, fz about 90 kHz at tt. The
   loop gain at 25 kHz rose from 25.6 to 37.5 dB at tt, and the fitted delay fell from 0.16 to
   0.006 us, but the residue fell only from 1.56 to 1.37 uA at tt and from 2.51 to 2.40 uA at
   ff_rhigh (THD -40.9 to -43.7 dB and -37.2 to -38.4 dB). phase_margin fell to 55.2 degrees
   at ss_cold, full scale. Cause: the residue is now the crossover of the class-AB halves
   itself, a lag of about 70 ns at each zero crossing followed by a ring at about fz, which
   the integrator is too slow to follow. Kept as the base, with the margin won back below.
2. Twice the zero (C_I halved). The residue at tt fell to 1.13 uA and THD to -46.2 dB, but
   phase_margin fell to 54.8 degrees at tt. Adding a half (15 pF in all) or the whole of the
   coupling MIM again gave 55.9 and 56.6 degrees at tt with 1.06 and 0.99 uA. Dropped, since
   the ratio of the idle crossover to fz falls under 4 at ff_hot and the margin has no room
   left at ss_cold.
3. Four times the zero with 20 pF of coupling. The residue at tt fell to 0.81 uA and THD to
   -49.8 dB, but phase_margin fell to 52.6 degrees (idle and full scale alike, since the zero
   nears the idle crossover). Dropped.

Kept: C_I = 0.31 pF, fz 82 kHz at tt (59 kHz at ff_rhigh), an aux pair of w = 4 l = 4, which
gained 0.5 degrees at full scale for its smaller gate on X, and 15 pF of coupling, which gained
1.1 degrees. The smaller main-pair degeneration that a longer resistor would give bought
0.6 degrees for 5 % of idle crossover and was not kept. Degeneration of the push-pull and
output units was not tried, since the schematic run at ff_rhigh keeps 62.4 degrees at full
scale without it. tracking_25k and thd_25k stay missed at most corners, and pending: raising
fz until the crossover ring falls under 1 uA costs the 55 degrees that the loop needs at full
scale, and the crossover lag falls only with the idle gm of the halves, which the quiescent
limit holds.

- The first wind-up control latched the integrator's wake-up state in a set-reset latch and
  opened the aux output with a switch while the aux pair was out of its linear range. The
  operating point failed to converge (gmin and source stepping both failed), and the transient
  start that ngspice fell back to left the trim's DC point 0.46 V off at VIN = 1.0 V (span
  276.9 uA at the nominal codes, which the solver refused). Cause: a latch, and a switch that
  parks or isolates C_I, each make the DC solution depend on a state that the solver itself
  decides. Fix: the wake-up state is a charge set by PD and cleared when the aux pair first
  comes into range, it only rests C_I on its balance point, and the aux output drives C_I at
  all times, with native diodes clamping it within about 0.4 V of the balance point. The aux
  output therefore does not open while the main pair is out of its linear range, and the
  clamp alone bounds the wind-up; overdrive_recovery measures what that leaves.
- overdrive_recovery read 15.9 us at tt before the integrator and 19.1 us with it, against
  10 us. Cause: with VIN0 at VDD the loop pulls both push-pull gates to about 6 mV, and after
  the switch back the fold slews GP up at about 0.15 V/us for some 13 us before the PMOS half
  lets go; the integrator's clamp adds its own unwinding. Fix: an NMOS follower holds GP above
  a replica's level, one push-pull VSG at 10 uA a unit below VDD, so GN stays near its running
  level through the floating NMOS too. The row then reads 4.9 to 7.0 us over the five corners
  (signoff sim overdrive at each corner), and IOUT peaks at 236 uA in the overdrive instead of
  303 uA. The clamp costs 0.4 uA.
- make crossings found the fold's matched source XMBS1 0.089 V above VDSAT at ff_rhigh, 0 C
  and 3.0 V, against the 0.1 V of amp_headroom. Cause: at w = 2 l = 8 it carried 0.79 uA, 7 %
  more per um than the w = 4 fold units, by the narrow-width effect, so its VDSAT was higher
  at the same VSD. Fix: w = 4 l = 16, the fold unit at twice its length: 0.103 V there.
- The integrator path and the clamp cost 2.3 uA of supply at tt (48.4 uA at full DAC code in the
  whole run at 7a8fd6d, against 46.1 uA at bd25c59) and 2.7 uA at ss with low resistors (58.8 against 56.1 uA). No cut elsewhere pays for it yet:
  the fold sources set the floating pair's current and so the push-pull idle, and the bias
  legs each hold a margin that a smaller current would take. quiescent and quiescent_corners
  stay met.

Bias
----

- The core gave 0.675 uA with 4 x 120 um of resistor. Fix: 4 x 90 um, for 1.01 uA.
- VCN missed its +-0.15 V window. Cause: a 68 kohm resistor on the wrong side of the VCN node.
  Fix: 225 kohm between VCN and the diode drain.
- IB_AMP moved 2.5 % from 3.0 to 3.6 V. Cause: the PMOS mirror ratio moved 0.9 % with supply
  and the beta-multiplier loop multiplied it. Fix: self-biased cascodes on both mirrors, 0.06 %.
- The ss_cold start-up read 990 us. Cause: trapezoidal ringing on the bias current after the
  ramp, not the circuit. Fix: gear integration in the bias benches.
- The supply current at full DAC code read 65.2 uA at ff_hot and 66.2 uA at ss with low
  resistors, 70 C and 3.0 V, against the 60 uA that the quiescent limit sets at typical.
  Cause: IB_AMP was a copy of the constant-gm core, which goes as 1/(mu R^2) and spread 1.95
  times over the corners, and the amplifier and the push-pull idle scale with it (about
  21 uA of supply per uA of IB_AMP). Each attempt was judged on blk_bias at the five corners
  and the crossings, the kept one on the iq, stability and settle benches too:

  1. IB_AMP as a 7.5 times copy of the IB_DAC sum diode, with no new branch: 1.51 to
     2.45 uA (1.90 at tt), 0.79 to 1.29 times its tt value, worst at ss_rlow. The ratio rests
     on the narrow-width behaviour of the w = 1 diode. Dropped.
  2. The CTAT share alone: 1.12 to 1.85 uA (1.44 at tt), 0.77 to 1.28 times, worst at
     ss_rlow and 0 C. Dropped.
  3. One fifth PTAT and four fifths CTAT into a 0.75 uA sum diode, doubled into the sink,
     with a w = 5 l = 2 cascode: 1.22 to 1.92 uA, but IB_AMP moved 3.4 % over 3.0 to 3.6 V
     at ss_cold. Cause: impact ionisation in the short cascode put 16 and 41 nA more into the
     sum diode at 3.0 and 3.6 V. Dropped.
  4. As 3 with a w = 20 l = 8 cascode: 1.221 to 1.885 uA, 0.11 % over the supply, and at
     most 56.6 uA of supply current at full code, at ss with low resistors, 70 C and 3.0 V.
     Kept.
  5. More PTAT (w = 2.3, CTAT w = 5.8): 1.24 to 1.89 uA, no better than 4. Dropped.

  Across the corners the supply current is 21.4 uA per uA of IB_AMP, so ss with low
  resistors stays the worst case for any mix of the two shares. The CTAT share waits for
  the CTAT cell, whose 0.8 pF at cg charges from about 0.25 uA, so the converter's start-up
  at ss_cold grew from 10.8 to 15.6 us.

  The kept bias costs 25 kHz linearity where the resistors are high. IB_AMP now falls with
  R, so at ff_rhigh the loop idles slower than before: in the whole run at 48002bd
  tracking_25k reads 2.51 uA and thd_25k -37.2 dB there (both worst at ff_rhigh), against
  2.35 uA and -38.6 dB worst (ss_cold) in the whole run at 5d9b053, and 1.00 uA and -44.1 dB
  at ss_rlow, where IB_AMP is highest. Both are stretch rows, already missed; the binding
  quiescent_corners row needs the 1/R bias, so the kept design takes the cost.
- A power-down that ended with the start-up's sense node sd still high would leave the core
  off until the native pull-down discharged sd, about 31 us at ss_cold, and the CTAT cell
  kept running through the 1 Mohm string for 100 us and more on the charge at cg. Fix: PD
  pulls sd and cg to VSS, and a series device opens the injection path while PD is high.
  On blk_bias_pd at ss_cold, with each pull-down removed by hand, the bias woke 41.9 us after
  a 0.5 us pulse without the sd pull-down, drew 531 nA in power-down without the cg
  pull-down and 7.9 uA with the injector ungated.

DAC
---

- The LSB read 2.4 % low, 9.4 nA of error at full code. Cause: the reference copy ran at
  0.4 V of source-drain against the 1.1 V diode. Fix: stacked upper devices on the reference
  units, which also removed a bias loop that had a zero-current state.

Behavioural model
-----------------

- The model bench's amplifier deck took 97 s a temperature against 3 s by hand. Cause: signoff
  runs ngspice with ``ngbehavior=hsa``, under which each DC point of the class-AB loop needs
  dynamic gmin stepping, and the sweep had 201 points. Fix: a coarse sweep of 21 points and a
  fine one of 19 over crossover; time a bench deck with signoff's own .spiceinit.
- The amplifier deck's .noise run stopped with "no data saved", and later with a failed
  operating point after the run at VIN = 2.0 V. Cause: a ``save`` list again, and a solve that
  started from the last input level. Fix: no save list, and the noise run right after the AC
  point at 1.5 V.
- The spectra were read from ``noise1``, which did not exist. Cause: ngspice numbers plots with
  one counter across analyses, so after seventeen AC runs the spectrum was ``noise10``. Fix:
  ``setplot previous`` after each noise run.
- The loop lag was first read as tan(-phase)/omega and taken as a first-order lag. Under the
  planted compensation fault IOUT leads VIN by 28 degrees at 25 kHz, the lag came out negative,
  and the model refused it. Fix: the lag is the phase delay, and the model delays the input
  by it, so that a lead, as capacitance at X gives, is carried as a negative delay. Both forms
  gave 1.59 and 1.65 uA of 25 kHz residue at tt against 1.55 uA on the transistors.
- The model's mismatch parts spread the untrimmed mid-scale output 1.8 times as wide as the
  transistors' (0.39 against 0.21 uA at tt, doc/yield.rst). Cause: ngspice draws a sample's
  mismatch in the order in which a deck lists its devices, so a block deck's sample is not the
  converter's sample of the same seed, and drawing the blocks' deviations independently loses
  the correlation of about -0.8 that the converter holds between the amplifier's offset and the
  mirror halves. Not fixed: no row holds the untrimmed spread through the model, and after the
  trim the drawn parts match the 50-sample transistor record (full scale at ss_cold 0.95 and
  0.28 % mean and sigma against 1.005 and 0.23 %).
