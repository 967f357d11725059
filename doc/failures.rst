Design failures
===============

Each entry gives what failed, its cause and the fix. Bench and tool traps that cost a run are
kept too, since they would cost the next one again.

Benches
-------

- The stability bench could not combine its two injection runs: ngspice read
  ``$voltage_run.tv`` as one variable name. Fix: ``{$voltage_run}.tv``. The double-injection
  formula was first checked on a two-pole loop with a known margin of 66.8 degrees.
- A planted start-up fault, which leaves the converter dead, made the start-up bench exit
  without a figure, which a sign-off run counts as no catch. Cause: the measurement refused a
  record in which IOUT never settled. Fix: such a record reports its own length after the
  supply crossing, a lower bound that fails the row.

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

Bias
----

- The core gave 0.675 uA with 4 x 120 um of resistor. Fix: 4 x 90 um, for 1.01 uA.
- VCN missed its +-0.15 V window. Cause: a 68 kohm resistor on the wrong side of the VCN node.
  Fix: 225 kohm between VCN and the diode drain.
- IB_AMP moved 2.5 % from 3.0 to 3.6 V. Cause: the PMOS mirror ratio moved 0.9 % with supply
  and the beta-multiplier loop multiplied it. Fix: self-biased cascodes on both mirrors, 0.06 %.
- The ss_cold start-up read 990 us. Cause: trapezoidal ringing on the bias current after the
  ramp, not the circuit. Fix: gear integration in the bias benches.

DAC
---

- The LSB read 2.4 % low, 9.4 nA of error at full code. Cause: the reference copy ran at
  0.4 V of source-drain against the 1.1 V diode. Fix: stacked upper devices on the reference
  units, which also removed a bias loop that had a zero-current state.
