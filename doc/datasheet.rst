Bazvi datasheet
===============

Bazvi is a class-AB voltage-to-current converter on SKY130 5 V devices. It turns a 1.0 to
2.0 V sensor voltage into -100 to +100 uA for a current-mode ADC that samples at 50 kHz, from a
3.0 to 3.6 V supply over 0 to 70 C. Only the push-pull pair that drives the trimmed resistor
carries signal current, so the converter draws about 40 uA at zero output, where a class-A
design of the same job burns 150 uA. A static two-bit code selects one of three sensor inputs,
and a power-down pin turns the converter off between readings. You trim each part once, at
27 C and 3.3 V, with two 5-bit codes on static pins.

This guide gives you the design, its pins and operating conditions, the trim procedure, the
results of the sign-off run with the run that made each figure, and the cases that a SoC team
asks about. Every figure names the run it comes from; "model" means ``bazvi/model.py``, fitted
from block simulations at the same corner, and every other figure comes from ngspice runs of the
transistor netlists.

How it works
------------

.. code-block:: text

      VIN0 -10k-+ bazvi_mux                      gp +--------------------------+
      VIN1 -10k-+ SEL1,SEL0 ---- INP  bazvi_amp  ---| push-pull pair     x20   |
      VIN2 -10k-+ (3: VREF)           folded cascode|   + cascodes  output     |--- IOUT --+-- 5k -- 1.65 V
                             +- INN  + class-AB  ---| bazvi_mirror     arrays  |           |
                             |                   gn +------------+-------------+          === 1 pF
                             |                                   | X
                             +-----------------------------------+------------+
                                                                 |            |
                                                       bazvi_gain R(GT)   bazvi_dac z x 25 nA
                                                                 |
                                                          VREF 1.5 V (100 ohm)
         bazvi_bias: constant-gm core with start-up, and a PTAT plus CTAT sum for the amplifier
         and the DAC; PD turns the bias and the amplifier off

The amplifier forces the selected input onto node X. The gain string R(GT) from X to VREF turns the difference
into -5 to +5 uA, which the push-pull pair supplies, and the mirror copies each half by 20 into
IOUT:

.. code-block:: text

    IOUT = 20 ((V(X) - VREF) / R(GT) + z x 25 nA),   R(GT) = 82 kohm + GT x 1.4 kohm (nominal sheet)

IOUT is positive out of the pin. The amplifier's dominant pole sits at the push-pull gates, with
15 pF of MIM between them, so almost no capacitance is left at X. A small integrating path
beside the input pair makes the loop type 2 below its crossover: the first stage reads
gm1 (1 + wz/s), with its zero fz at 82 kHz at tt (59 to 108 kHz over the corners, since it
follows the bias) and at least 4.8 times below the idle crossover at every corner, which raises the loop gain at 25 kHz about four times. The class-AB
loop holds each half at 0.75 uA at zero output (tt) and lets the conducting half take the
signal. The amplifier's bias and that idle come from a current that
goes as 1/R, so the supply current stays within 60 uA at every corner.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - File
     - What it does
   * - Multiplexer
     - ``ip/bazvi_mux.sp``
     - 2-to-4 decoder of static 5 V gates and four native-NMOS switches onto the amplifier's
       input: VIN0, VIN1, VIN2, or VREF at code 3
   * - Bias
     - ``ip/bazvi_bias.sp``
     - Constant-gm core with start-up for the mirror's cascode gates VCP (a replica of the
       full-scale unit) and VCN; a PTAT plus CTAT sum, which goes as 1/R, for IB_AMP (1.5 uA)
       and IB_DAC (200 nA). PD stops the core, its start-up and the CTAT cell and puts every
       output at the rail that turns its load off
   * - Amplifier
     - ``ip/bazvi_amp.sp``
     - Native-NMOS folded-cascode input with a translinear class-AB drive of the push-pull
       gates GP and GN, an integrating path beside the input pair that makes the loop type 2
       (clamped, and held at its balance point from power-down until the loop closes), and a
       clamp that holds GP above twice the full-scale level; PD clamps GP to VDD and GN to VSS
   * - Mirror
     - ``ip/bazvi_mirror.sp``, ``layout/bazvi_mirror.py``
     - Push-pull units into X and two 1:20 cascoded copies into IOUT; drawn, and simulated
       extracted in every row
   * - Gain string
     - ``ip/bazvi_gain.sp``, ``layout/bazvi_gain.py``
     - res_high_po string of 82 kohm plus 31 binary-weighted 1.4 kohm steps, switched by GT;
       drawn, and simulated extracted in every row
   * - Zero DAC
     - ``ip/bazvi_dac.sp``, ``layout/bazvi_dac.py``
     - Sign-magnitude current DAC into X, 25 nA a step (0.5 uA at IOUT), z from -15 to +15;
       drawn, and simulated extracted in every row

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - VIN0, VIN1, VIN2
     - input
     - 1.0 to 2.0 V, each from a source of about 10 kohm; the selected input drives a gate, so
       it draws no DC current, and the unselected inputs may sit anywhere in the range. An
       unselected input below the range, such as an unpowered sensor at 0 V, turns its off
       switch on and moves the selected reading beyond the zero-scale and full-scale limits
   * - VREF
     - input
     - 1.5 V mid-scale reference; it carries the string current, up to 7 uA; the benches
       drive it through 100 ohm, which the model and the trim include
   * - IOUT
     - output
     - -100 to +100 uA into the ADC input (1.65 V through 5 kohm, 1 pF), so the pin swings
       from 1.15 to 2.15 V
   * - SEL1, SEL0
     - static code
     - 0, 1, 2 select VIN0, VIN1, VIN2; 3 puts VREF on the amplifier's input, so IOUT reads
       the converter's own zero-scale error; 1 = VDD
   * - PD
     - static
     - 1 = VDD powers the converter down, 0 runs it
   * - GT0..GT4
     - static code
     - gain trim, binary, 0 to 31, nominal 13; 1 = VDD
   * - ZT0..ZT4
     - static code
     - zero trim, sign-magnitude: ZT0..ZT3 give abs(z), ZT4 = 1 makes z negative

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Where the runs hold it
   * - Supply
     - 3.0 to 3.6 V
     - corners at 3.0, 3.3 and 3.6 V
   * - Temperature
     - 0 to 70 C
     - corners at 0, 27 and 70 C
   * - Process
     - SKY130 tt, ss, ff; resistors and capacitors low or high
     - tt, ss_cold (ss, high R, 3.0 V, 0 C), ff_hot (ff, low R, 3.6 V, 70 C), ss_rlow (ss, low
       R, 3.0 V, 0 C) and ff_rhigh (ff, high R, 3.0 V, 70 C)
   * - Input source
     - 10 kohm, edges of 50 ns or slower
     - every converter bench drives VIN0 through 10 kohm and holds VIN1 and VIN2 at 1.5 V
       through their own 10 kohm, unless the row names other inputs
   * - Pin edges
     - SEL and PD edges of 50 ns or slower
     - the mode benches
   * - Load
     - 1.65 V through 5 kohm, 1 pF
     - every converter bench; the mirror headroom bench holds IOUT at 1.15 and 2.15 V

Modes
-----

Figures in this section come from the whole run named at the head of the results, at the five
corners, except the cases at the end, which name their own runs.

.. list-table::
   :header-rows: 1

   * - Mode
     - PD
     - SEL1, SEL0
     - Supply current
     - IOUT
   * - Run
     - 0
     - 0, 1 or 2
     - 40.2 to 58.8 uA at full DAC code (48.4 uA at tt), 35.3 to 52.3 uA at z = 0
     - the selected input's conversion
   * - Zero check
     - 0
     - 3
     - as Run
     - the converter's zero-scale error, with every sensor still connected
   * - Power-down
     - 1
     - any
     - at most 3.0 nA (powerdown_current, ff_hot)
     - off: at most 0.25 nA into the ADC load (powerdown_output)
   * - Wake-up
     - falls to 0
     - any
     - rises to the Run figure
     - swings before it settles, as below

In power-down the bias core, its start-up and the CTAT cell stop, every bias output rests at
the rail that turns its load off, and the amplifier clamps GP to VDD and GN to VSS, so both
output arrays are off. The multiplexer's decoder is static CMOS and still follows SEL. X rests
at VREF through the gain string.

Wake-up to the first valid sample
    1. Set SEL to the channel you will read, before or during power-down.
    2. Take PD low.
    3. Discard every ADC sample taken within 50 us of the PD edge (wake_up, at most 50 us at
       every corner). IOUT is within 1 uA of its settled value 9.5 to 16.5 us after the edge
       in the run: 16.5 us at ss_cold after a power-down held since power-up, and at most
       15.4 us over 10 mismatch samples at ss_cold after a 0.5 us pulse (wake_up_mismatch).
       Each figure also requires IOUT to settle within 2 uA of its running value.
    4. Take the first sample after that. At 50 kHz it is the third.

    IOUT stays near zero while the bias and the amplifier's gates charge, then overshoots as
    the loop closes; the integrator is held on its pair's balance node until the loop first comes
    into range. At ss_cold IOUT swings to -134 uA at VIN0 = 1.0 V and to +93 uA at 2.0 V;
    over the five corners it reaches -171 and +125 uA, both at ss with low resistors. These
    figures are for PD taken low 5 us after a 10 us supply ramp, as the wake bench runs it.
    After a longer power-down the balance node has drifted toward its power-down level, the
    integrator rests further from its running balance point, and IOUT swings further, beyond
    -171 uA at ss with low resistors and VIN0 = 1.0 V, so these figures do not bound a part
    woken after a sleep of milliseconds or more. Your ADC input must tolerate that larger
    excursion for the length of the wake-up.

Channel change to the first valid sample
    1. Change SEL right after a sample.
    2. Take the next sample no earlier than 10 us after the SEL edge (channel_switch, at most
       10 us at every corner). IOUT is within 1 uA of its new value 3.8 to 5.6 us after the
       edge in the run, so at 50 kHz the next sample, 20 us later, is valid. The type-2 loop's
       slow pole near fz sets most of that time.

    An unselected input couples into IOUT through its off switch: at most 7.4e-8 uA from two
    25 kHz full-range sines (channel_crosstalk), at the simulator's floor. Each code's IOUT
    sits within 0.28 uA of its own input's ideal value at tt (channel_select).

Cases a SoC can get wrong
    The modes bench (``signoff sim signoff/bazvi.toml modes --corner C --samples 0 -j 1``, one
    run at each of the five corners at commit a6219db) runs three pin sequences in one
    transient at the nominal codes (GT = 13, z = 0), with every pin edge 50 ns. IOUT levels
    are untrimmed, so they move with the corner's resistors.

    .. list-table::
       :header-rows: 1

       * - Case
         - Sequence
         - What IOUT does, over the five corners
       * - SEL changed during power-down
         - running on VIN0 = 1.0 V, PD high, SEL 0 to 1 (VIN1 = 2.0 V) 10 us later, PD low
           10 us after that
         - wakes onto VIN1; dips at most 0.13 uA below VIN0's value (-85 to
           -119 uA) on the way, then is within 1 uA of VIN1's value 11.1 to 18.0 us after the PD edge
           (ss_cold worst), overshooting it by at most 10.4 uA
       * - PD pulse shorter than the wake-up
         - PD high for 0.5 us, low for 3 us, high again for 0.5 us, then low
         - each PD rise powers the converter down again and the wake-up starts over; within
           1 uA 10.3 to 15.2 us after the last PD fall (13.8 to 18.7 us after the first), at
           most 4.7 uA below zero on the way and 9.7 uA above its value
       * - SEL changed again before settling
         - SEL 0 to 1, then 1 to 2 (VIN2 = 1.5 V, both bits in one edge) 1 us later
         - follows the last code; it had moved from VIN0's value to between +8.9 and +57 uA
           toward VIN1's, and is within 1 uA of VIN2's value 1.3 to 3.7 us after the
           second edge

    So count the wake-up's 50 us from the last PD fall, and the channel change's 10 us from
    the last SEL edge. SEL may change at any time in power-down.

Trim procedure
--------------

You trim each part once, at 27 C and 3.3 V, with the production solver in ``bazvi/trim.py``.
It asks for IOUT at VIN = 1.0 and 2.0 V at the codes it names, starting from GT = 13 and
z = 0, and returns both codes or refuses the part with its reason:

.. code-block:: python

    from bazvi.trim import solve, Reading
    step = solve(readings)    # readings: Reading(vin, gt, zt, iout_amperes), in any order
    # step.done is False: read at step.gt, step.zt next; True: program step.gt, step.zt

1. Read IOUT at 1.0 and 2.0 V at GT = 13, z = 0. The solver refuses a span outside 150 to
   270 uA and swapped or garbled readings.
2. The solver sets GT from the span against its target of 201 uA, 0.5 % high, which centres
   the full-scale error over 0 to 70 C.
3. Read again; the solver sets z from the midpoint, moves GT by one step where that brings the
   span nearer the target, and repeats the zero correction with the DAC step it measured until
   the midpoint is within half a step.
4. Program the codes it returns. It refuses a final span more than 1 % from its target and a
   midpoint that does not settle within four corrections.

A typical part needs two or three pairs of readings. ``make solver-check`` compares the
solver's codes with the best neighbouring codes on the transistors at tt, ss_cold and ff_hot
(doc/solver.rst), and ``make yield`` trims 1000 drawn parts through the model (doc/yield.rst).
At commit 17d3116, whose circuits are those of the run above, the solver's codes were the best
ones at all three corners (GT 12, 4 and 24, z = 0), with full-scale errors of 1.117, 0.960 and
0.444 % at 27 C.

Behavioural model
-----------------

``bazvi/model.py`` is the converter's behavioural model for system simulation and yield work.
It writes the transfer as the blocks make it:

.. code-block:: text

    V(X)   = VIN + e(VIN, T)                                  amplifier offset and loop gain
    I_X    = (V(X) - VREF) / (R(GT, V(X), T) + 100 ohm) + I_Z(z, V(X), T)
    I_P - I_N = I_X, the idle half following the class-AB table
    IOUT   = N_P(I_P, V_O) I_P - N_N(I_N, V_O) I_N,   V_O = 1.65 V + 5 kohm x IOUT
    X(s)/VIN(s) = L/(1 + L),  L = (wu(V)/s)(1 + wz/(s + wi))/(1 + s tp)   the type-2 loop
    IOUT(t) = IOUT_static(X(t) + tau_X dX/dt)                  IOUT's lead from C_X
    S_IOUT = N^2 (S_VX / (R + 100 ohm)^2 + S_R + S_Z) + S_M     output noise density

The model bench (``signoff sim signoff/bazvi.toml model --corner C``) fits every term at the
corner from block simulations: R(GT) for all 32 codes at X = 1.0 and 2.0 V and at 0, 27 and
70 C from the gain string; I_Z for all 31 codes at three X levels and three temperatures from
the DAC fed by the bias block; e(VIN) over the input at three temperatures, the class-AB split,
the loop's crossover wu at 17 input levels with one zero wz, leak wi and higher pole tp for all
of them (fitted to V(X)/VIN and IOUT/VIN from 2.5 kHz to 2.5 MHz), and the noise at X, from the
amplifier closed through the mirror and the gain string; each mirror half's ratio against unit current and IOUT level, and its
output noise with the push-pull current held, from the mirror; and the noise currents of the
string at GT = 0 and the DAC at z = +15. It writes the fitted model to model.json in its run
folder, which ``bazvi.model.from_dict`` reads back.

What it leaves out: the supply is the corner's, so the model does not move with VDD within a
corner; the mirror, the class-AB split, the loop and the noise are read at the corner's own
temperature only; and the loop runs as its state equations with the crossover of the present
input level, which gives the lag and the ring near fz at each zero crossing, but not the
large-signal slewing of a fast step. One zero serves every level, which leaves 7 to 8 % rms
error in 1 - T over the fitted band. Use the transistor benches for settling,
start-up and stability.

Results
-------

The tables below are written by ``scripts/results.py`` from the reports of the named run; the
README carries the same tables. A row's worst value is over the corners, temperatures, supplies
and mismatch samples that it names, after one trim at 27 C and 3.3 V where it asks for one. In
the "From" column, "schematics, extracted mirror, gain string and DAC" means the multiplexer,
bias and amplifier from their schematics with junction areas and estimated wire loads, and the
output mirror, the gain string and the DAC from their extracted layouts (capacitance only).

.. results: begin, written by scripts/results.py

Run: signoff run signoff/bazvi.toml -j 8 at commit 7a8fd6d on 2026-12-25 in .ci/run on a clean clone, 17 min 2 s of the 18 min 3 s that .ci/run took. Verdicts: bazvi.toml SIGNOFF PASS, bazvi_mirror.toml SIGNOFF PASS, bazvi_gain.toml SIGNOFF PASS, bazvi_dac.toml SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - From
     - Status
   * - full_scale
     - max 2 %
     - 1.128 %
     - tt at 27 C and 3.6 V
     - schematics, extracted mirror, gain string and DAC
     - met
   * - zero_scale
     - max 2 uA
     - 0.00041999 uA
     - ff_rhigh at 70 C
     - schematics, extracted mirror, gain string and DAC
     - met
   * - inl
     - max 1 uA
     - 0.014218 uA
     - ff_rhigh
     - schematics, extracted mirror, gain string and DAC
     - met
   * - settling
     - max 10 us
     - 8.9038 us
     - ff_rhigh
     - schematics, extracted mirror, gain string and DAC
     - met
   * - phase_margin
     - min 55 deg
     - 57.938 deg
     - ss_cold
     - schematics, extracted mirror, gain string and DAC
     - met
   * - noise
     - max 50 nA
     - 7.2764 nA
     - ss_cold at 70 C
     - schematics, extracted mirror, gain string and DAC
     - met
   * - quiescent
     - max 60 uA
     - 48.365 uA
     - tt
     - schematics, extracted mirror, gain string and DAC
     - met
   * - full_scale_mismatch
     - max 2 %
     - 1.3741 %
     - tt at 27 C, sample 8
     - schematics, extracted mirror, gain string and DAC
     - met
   * - zero_scale_mismatch
     - max 2 uA
     - 0.32457 uA
     - tt at 70 C, sample 6
     - schematics, extracted mirror, gain string and DAC
     - met
   * - function_typical
     - max 4 uA
     - 2.0078 uA
     - tt
     - schematics, extracted mirror, gain string and DAC
     - met
   * - function
     - max 8 uA
     - 2.8729 uA
     - ss_cold
     - schematics, extracted mirror, gain string and DAC
     - met
   * - startup
     - max 50 us
     - 19.651 us
     - ss_cold
     - schematics, extracted mirror, gain string and DAC
     - met
   * - wake_up
     - max 50 us
     - 16.547 us
     - ss_cold
     - schematics, extracted mirror, gain string and DAC
     - met
   * - model_agreement
     - max 0.5 %
     - 0.0029127 %
     - ss_rlow
     - model against schematics, extracted mirror, gain string and DAC
     - met
   * - full_scale_temperature
     - max 3 %
     - 2.3711 %
     - tt at 0 C
     - schematics, extracted mirror, gain string and DAC
     - met (stretch)
   * - zero_drift
     - max 0.5 uA
     - 0.033492 uA
     - tt sample 9
     - schematics, extracted mirror, gain string and DAC
     - met (stretch)
   * - zero_untrimmed
     - no limit
     - -0.00018267 uA
     - tt
     - schematics, extracted mirror, gain string and DAC
     - measured (stretch)
   * - zero_untrimmed_mean
     - no limit
     - -0.0472 uA
     - tt, mean of 20 samples
     - schematics, extracted mirror, gain string and DAC
     - measured (stretch)
   * - zero_untrimmed_sigma
     - no limit
     - 0.29292 uA
     - tt, sigma of 20 samples
     - schematics, extracted mirror, gain string and DAC
     - measured (stretch)
   * - mirror_area
     - no limit
     - 27723 um2
     - the bounding box of bazvi_mirror
     - layout
     - measured (stretch)
   * - zero_scale_dac_corners
     - max 2 uA
     - 0.3002 uA
     - ss_cold at 27 C, sample 2
     - schematics, extracted mirror, gain string and DAC
     - met
   * - tracking_25k
     - max 1 uA
     - 2.0971 uA
     - ff_rhigh
     - schematics, extracted mirror, gain string and DAC
     - missed (stretch)
   * - thd_25k
     - max -48 dB
     - -39.505 dB
     - ff_rhigh
     - schematics, extracted mirror, gain string and DAC
     - missed (stretch)
   * - inl_mismatch
     - max 1 uA
     - 0.12964 uA
     - ss_cold sample 9
     - schematics, extracted mirror, gain string and DAC
     - met
   * - zero_scale_spread
     - max 2 uA
     - 0.50367 uA
     - ss_cold, 3sigma of 20 samples
     - schematics, extracted mirror, gain string and DAC
     - met
   * - phase_margin_hot_low_r
     - min 55 deg
     - 62.229 deg
     - ss_rlow at 70 C
     - schematics, extracted mirror, gain string and DAC
     - met
   * - settling_hot_low_r
     - max 10 us
     - 6.1672 us
     - ss_rlow at 70 C
     - schematics, extracted mirror, gain string and DAC
     - met
   * - quiescent_corners
     - max 60 uA
     - 58.832 uA
     - ss_rlow
     - schematics, extracted mirror, gain string and DAC
     - met
   * - amp_headroom
     - min 0.1 V
     - 0.12198 V
     - ff_rhigh
     - schematics, extracted mirror, gain string and DAC
     - met
   * - wake_up_mismatch
     - max 50 us
     - 15.38 us
     - ss_cold sample 10
     - schematics, extracted mirror, gain string and DAC
     - met
   * - powerdown_current
     - max 1 uA
     - 0.0029601 uA
     - ff_hot
     - schematics, extracted mirror, gain string and DAC
     - met
   * - powerdown_output
     - max 0.39 uA
     - 0.00025289 uA
     - ss_cold
     - schematics, extracted mirror, gain string and DAC
     - met
   * - channel_switch
     - max 10 us
     - 5.6137 us
     - ff_rhigh
     - schematics, extracted mirror, gain string and DAC
     - met
   * - overdrive_recovery
     - max 10 us
     - 7.0377 us
     - ff_rhigh
     - schematics, extracted mirror, gain string and DAC
     - met
   * - channel_crosstalk
     - max 0.39 uA
     - 7.419e-08 uA
     - ff_hot
     - schematics, extracted mirror, gain string and DAC
     - met
   * - channel_select
     - max 2 uA
     - 0.27696 uA
     - tt
     - schematics, extracted mirror, gain string and DAC
     - met
   * - gain_trim_dnl
     - max 0.5 step
     - 0.086756 step
     - ss_rlow
     - layout
     - met
   * - zero_trim_dnl
     - max 0.5 step
     - 0.0084799 step
     - ff_rhigh
     - layout
     - met
   * - gain_area
     - no limit
     - 5958.6 um2
     - the bounding box of bazvi_gain
     - layout
     - measured (stretch)
   * - dac_area
     - no limit
     - 10976 um2
     - the bounding box of bazvi_dac
     - layout
     - measured (stretch)
   * - full_scale_copy
     - max 2 %
     - 0.023255 %
     - ss_cold
     - extracted mirror alone
     - met
   * - x_capacitance
     - max 150 fF
     - 67.968 fF
     - ss_cold
     - extracted gain string alone
     - met
   * - x_capacitance
     - max 50 fF
     - 12.45 fF
     - ss_cold
     - extracted DAC alone
     - met

The model against the transistors, from the model bench of the same run, at each corner's own temperature and supply; the gain errors are at the nominal codes (GT = 13, z = 0), the rest at the codes that the solver gave the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error, upper half: model / transistors (%)
     - Gain error, lower half: model / transistors (%)
     - Agreement (%)
     - Trim codes GT, z
     - Full scale: model / transistors (%)
     - IOUT at 1.5 V: model / transistors (uA)
   * - tt
     - -0.277 / -0.2768
     - -0.2659 / -0.265
     - 0.0008758
     - 12, 0
     - 1.116 / 1.117
     - -0.0004607 / -0.0002453
   * - ss_cold
     - -10.58 / -10.58
     - -10.56 / -10.56
     - 0.001515
     - 4, 0
     - 2.212 / 2.212
     - -0.0004709 / -0.0003844
   * - ff_hot
     - 13.33 / 13.33
     - 13.34 / 13.34
     - 0.000529
     - 24, 0
     - 1.768 / 1.767
     - -0.0005814 / -0.0004036
   * - ss_rlow
     - 19.15 / 19.15
     - 19.17 / 19.17
     - 0.002913
     - 25, 0
     - 2.024 / 2.025
     - -0.0004592 / -0.0003272
   * - ff_rhigh
     - -14.98 / -14.98
     - -14.96 / -14.96
     - 0.001793
     - 3, 0
     - 1.302 / 1.307
     - -0.0005669 / -0.00042

The model's own figures at the same codes, as model / transistors where the row holds the same figure at that corner in the same run: INL against inl, the full scale at 0 and 70 C against full_scale_temperature, the noise (GT = 0, z = +15, at the corner's own temperature) against noise, which runs at ss_cold alone, and the 25 kHz residue and THD against tracking_25k and thd_25k. zero_drift holds mismatch samples at tt, so the model's nominal drift stands alone, and no row runs at 10 or 5 kHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - INL (uA)
     - Full scale at 0 C (%)
     - Full scale at 70 C (%)
     - Zero drift (uA)
     - Noise (nA)
     - 25 kHz residue (uA)
     - 25 kHz THD (dB)
     - 10 kHz residue (uA)
     - 5 kHz residue (uA)
     - Loop zero fz (kHz)
     - Lowest crossover (kHz)
   * - tt
     - 0.004939 / 0.004791
     - 2.37 / 2.371
     - 1.169 / 1.169
     - 6.283e-05
     - 7.584
     - 1.289 / 1.331
     - -44.74 / -43.59
     - 0.2711
     - 0.0841
     - 100.2
     - 536.2
   * - ss_cold
     - 0.008274 / 0.01187
     - 2.212 / 2.212
     - 1.39 / 1.395
     - 4.945e-05
     - 6.703 / 6.59
     - 1.366 / 1.599
     - -44.41 / -42.3
     - 0.2972
     - 0.09987
     - 83.24
     - 564
   * - ff_hot
     - 0.002254 / 0.001874
     - 1.675 / 1.677
     - 1.768 / 1.767
     - 9.663e-05
     - 8.881
     - 1.247 / 1.022
     - -44.66 / -45.17
     - 0.2701
     - 0.07681
     - 117.6
     - 483.7
   * - ss_rlow
     - 0.003892 / 0.003169
     - 2.024 / 2.025
     - 1.427 / 1.427
     - 5.796e-05
     - 8.056
     - 0.9239 / 0.7837
     - -47.99 / -48.3
     - 0.1868
     - 0.05517
     - 130.6
     - 666.3
   * - ff_rhigh
     - 0.01055 / 0.01422
     - 2.307 / 2.309
     - 1.302 / 1.307
     - 7.295e-05
     - 7.375
     - 2.042 / 2.097
     - -40.34 / -39.51
     - 0.5108
     - 0.1403
     - 73.56
     - 385.3

.. results: end

Plots
-----

The plots are written by ``scripts/plots.py`` (``make plots``) from the run folders of the run
named above; each names its run in its footer.

.. image:: transfer.png
   :alt: IOUT against VIN and its INL

.. image:: tracking.png
   :alt: 25 kHz tracking residue against VIN

.. image:: settling.png
   :alt: settling of a 0.1 V input step

.. image:: loop.png
   :alt: loop gain and phase

.. image:: bode.png
   :alt: loop gain at idle and at full scale, tt and ff_rhigh, with the integrator's zero

.. image:: noise.png
   :alt: output noise density

.. image:: wake.png
   :alt: IOUT through the wake-up after a held power-down and after a 0.5 us pulse

.. image:: channel.png
   :alt: IOUT through a channel change from VIN0 to VIN1 and back

.. image:: mirror_layout.png
   :alt: the drawn output mirror

.. image:: gain_layout.png
   :alt: the drawn gain-trim string

.. image:: dac_layout.png
   :alt: the drawn zero-trim DAC

Special cases
-------------

Start-up
    The bias block has a start-up injector. IOUT settles within 1 % of its final value at most
    19.5 us after VDD crosses 97 % of its final value, for supply ramps of 10 us and 1 ms from
    0 V (row startup, worst at ss_cold, in the run above). The CTAT share of IB_AMP waits for
    the CTAT cell, so start-up is about 5 us slower than with the core's current alone
    (doc/failures.rst, Bias).

Supply current away from typical
    The quiescent row holds tt alone, with the DAC at full code (z = +15); quiescent_corners
    holds the same bench at every corner to the same 60 uA. The amplifier's bias and the
    push-pull idle go as 1/R, so the supply current is highest with low resistors: 58.8 uA at
    ss_rlow, in the run above, and 40.2 uA at ff_rhigh, the lowest. The integrating path and
    the gate clamp cost 2.3 uA of it at tt.

25 kHz tracking
    IOUT follows a full-scale 25 kHz sine with a residue of 0.78 to 2.10 uA after fitting
    offset, gain and delay, and THD of -48.3 to -39.5 dB, both worst at ff_rhigh and best at
    ss_rlow. Both are stretch rows, and both are missed at every corner but ss_rlow. The type-2 loop
    removes the delay, and what is left is the crossover of the class-AB halves: IOUT lags at
    each zero crossing, where each half runs at its idle current, and rings near fz after it.
    The model carries the zero in its loop and predicts the residue within about a fifth at
    every corner (model table). For an 8-bit ADC with an LSB of 0.78 uA the residue is up to
    2.7 LSB at 25 kHz. It falls faster than in proportion to the input frequency: the model
    gives 0.27 uA at 10 kHz and 0.084 uA at 5 kHz at tt. doc/failures.rst records the attempts.

Large signals
    The overdrive_recovery row holds the worst case for the integrator and the gates: VIN0 at
    VDD for 100 us on the selected channel, then SEL to VIN1 = 1.0 V. IOUT is within 1 uA of
    VIN1's value 4.9 to 7.0 us after the edge, ff_rhigh worst, in the run above, and peaks at
    236 uA at tt (188 to 284 uA over the corners) during the overdrive, where the gate clamp
    holds GP. The overrange bench (``signoff sim signoff/bazvi.toml
    overrange --corner C --samples 0``, one run at each corner at commit a6219db, no row judges
    it) takes VIN0 0.1 V past each end for 20 us and back to 1.5 V, then steps it from 1.0 to
    2.0 V, each return level-checked against the running value:

    .. list-table:: Large-signal recovery, within 1 uA
       :header-rows: 1

       * - Corner
         - 2.1 V back to 1.5 V
         - 0.9 V back to 1.5 V
         - 1.0 to 2.0 V step
         - Overshoot after the step
       * - tt
         - 4.89 us
         - 4.09 us
         - 4.89 us
         - 7.9 uA
       * - ss_cold
         - 4.97 us
         - 4.23 us
         - 5.44 us
         - 6.9 uA
       * - ff_hot
         - 4.57 us
         - 3.73 us
         - 4.31 us
         - 9.1 uA
       * - ss_rlow
         - 4.04 us
         - 3.20 us
         - 3.81 us
         - 9.0 uA
       * - ff_rhigh
         - 5.50 us
         - 4.99 us
         - 5.60 us
         - 6.5 uA

    IOUT reaches its new level within 1 to 2 us, overshoots it by 3 to 9 uA, and the type-2
    loop's slow doublet near fz sets the rest: the type-1 loop returned in 0.9 to 2.2 us and
    stepped in 2.4 to 2.7 us. ``make crossings`` runs the same bench at ss_cold and ff_rhigh
    and judges each return against 10 us (doc/crossings.rst, Large-signal recovery). An input 0.1 V past the range is still converted
    linearly (about +-107 uA at ss_cold).

Mismatch
    The CI rows hold mismatch at typical with 10 to 20 fixed-seed samples, and wake_up_mismatch
    at ss_cold with 10. An extracted netlist lists its devices in another order than its
    schematic, so the same seeds give each device another draw: drawing the gain string and
    the DAC moved these rows by up to 7 % (README, Drawn blocks). ``make mismatch`` ran 50
    samples at ss_cold and ff_hot at commit 7a8fd6d, the circuits of the run above
    (doc/mismatch.rst): every sample met its row, with full scale at most 1.37 % and zero scale
    at most 0.51 uA (ff_hot, 70 C). ``make yield`` drew 1000 parts a corner from the block
    benches' mismatch sigmas and trimmed each through the model at the same commit
    (doc/yield.rst): every part met every binding row that the model can evaluate at tt,
    ss_cold and ff_hot, and the solver refused none. The model's parts spread the untrimmed
    mid-scale output 1.55 to 1.56 times as wide as the transistors', since their blocks are drawn
    independently; the trim cancels that spread to within half a DAC step.

Crossings of the ranges
    ``make crossings`` runs each block's shortest bench at the crossings of supply and
    temperature with every corner's process and resistors, the power-down, multiplexer and
    amplifier headroom benches among them (doc/crossings.rst). All 210 block runs at a6219db
    met every criterion. IB_AMP stays within 1.22 to 1.89 uA, the amplifier's signal-path
    devices keep at least 0.103 V above VDSAT (ff_rhigh, 0 C, 3.0 V) and the mirror's at least
    0.111 V, and after PD falls the bias is back within 10.6 us and the amplifier's loop within
    12.4 us. The same record's two over-range runs met their 10 us criterion. The
    rows phase_margin_hot_low_r and settling_hot_low_r hold the converter at ss with low
    resistors, 70 C and 3.0 V.

Trim refused
    The solver refuses a part rather than return a code it cannot stand behind: a span outside
    150 to 270 uA at the nominal codes, a final span more than 1 % from its target, a midpoint
    beyond the zero-scale range or one that does not settle. Treat a refused part as a reject.

Untrimmed part
    With GT = 13 and z = 0 the gain is off by the resistor's sheet spread: -15 to +19 % over the
    corners (model table, transistors' column). The mid-scale output reads as the rows
    zero_untrimmed, zero_untrimmed_mean and zero_untrimmed_sigma give: 0.29 uA sigma over 20
    mismatch samples at tt, in the run above.

Planted faults
    The sign-off run plants four circuit faults, each in a copy, and must see a row fail: the
    start-up injector's gate on VDD (caught by startup), the start-up's injection path left
    ungated in power-down (caught by powerdown_current), the twelve coupling capacitors wired
    from GP to X as a textbook Miller capacitor (caught by phase_margin, -45.8 degrees at ss_cold and -40.8 at tt),
    and the bias block's PD inverter with its PMOS gate on the core node pa, which powers up and
    runs but stays asleep after every power-down (caught by wake_up, which reads its 74.45 us
    window at tt, where the wake figure without the level check read 0 us). All four were
    caught in the run above. The third also moves the model: the rms error of its loop fit
    to the amplifier block's closed loop rises from 0.076 to 0.451 at tt, and the model bench
    refuses the part rather than give a 25 kHz figure (``signoff sim signoff/bazvi.toml model
    --corner tt`` on a patched copy at 7d4e168). Each drawn block's configuration plants one connectivity
    slip in its layout script, and LVS caught all three in the run above: a mirror cascode's
    drain left off IOUT, a gain switch finger's drain left off its segment node, and a DAC
    steering cascode's drain left off X.

Area
    The output mirror, the gain string and the DAC are drawn; their boxes come from the run
    above (rows mirror_area, gain_area and dac_area). ``make area`` (``scripts/area.py``, run
    at ba221b8) estimates each block still on its schematic as its gate area times the
    overhead that the drawn blocks show together (2.29, down from 3.35 with the folded mirror),
    plus its res_high_po strips at their pitch and its MIM plates. The total leaves out the top
    cell's wiring and spacing.

    .. list-table:: Block areas
       :header-rows: 1

       * - Block
         - Box
         - Area (um2)
         - Source
       * - Output mirror
         - 138.0 x 200.9 um
         - 27,723
         - drawn
       * - Gain string
         - 70.8 x 84.2 um
         - 5,959
         - drawn
       * - Zero DAC
         - 108.9 x 100.8 um
         - 10,976
         - drawn
       * - Bias
         - not drawn
         - 44,700
         - estimate: 3,401 um2 of gate, 36,512 um2 of strip, 400 um2 of MIM
       * - Amplifier
         - not drawn
         - 22,100
         - estimate: 6,268 um2 of gate, 56 um2 of strip, 7,656 um2 of MIM
       * - Multiplexer
         - not drawn
         - 310
         - estimate: 136 um2 of gate
       * - Total
         - 
         - 111,700
         - 0.112 mm2, about five times the class-A ancestor's 0.022 mm2

Drawn blocks
    Each drawn block has its own configuration with one locked row on the block alone at tt,
    ss_cold and ff_hot, and all three passed whole in the run above:

    .. list-table:: Drawn blocks
       :header-rows: 1

       * - Block
         - LVS
         - Locked row
         - Worst
       * - Output mirror
         - 84 devices, 8 ports
         - full_scale_copy, at most 2 %
         - 0.023 %, ss_cold
       * - Gain string
         - 141 devices, 9 ports
         - x_capacitance, at most 150 fF at X
         - 68 fF, ss_cold, GT = 31, X = 1.0 V
       * - Zero DAC
         - 117 devices, 9 ports
         - x_capacitance, at most 50 fF at X
         - 12.4 fF, ss_cold

    The two blocks on X together put about 80 fF there at worst, against the 0.6 pF that the phase
    margin allows. Drawing them cost 0.23 to 0.29 degrees of phase margin at every corner,
    against their schematics with estimated wire loads (README, Drawn blocks). The trim steps
    hold on the extracted netlists at every corner: gain_trim_dnl at most 0.087 step
    (ss_rlow) and zero_trim_dnl at most 0.0085 step across the sign change (ff_rhigh),
    against 0.5 step.
