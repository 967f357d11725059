Bazvi datasheet
===============

Bazvi is a class-AB voltage-to-current converter on SKY130 5 V devices. It turns a 1.0 to
2.0 V sensor voltage into -100 to +100 uA for a current-mode ADC that samples at 50 kHz, from a
3.0 to 3.6 V supply over 0 to 70 C. Only the push-pull pair that drives the trimmed resistor
carries signal current, so the converter draws about 40 uA at zero output, where a class-A
design of the same job burns 150 uA. You trim each part once, at 27 C and 3.3 V, with two
5-bit codes on static pins.

This guide gives you the design, its pins and operating conditions, the trim procedure, the
results of the sign-off run with the run that made each figure, and the cases that a SoC team
asks about. Every figure names the run it comes from; "model" means ``bazvi/model.py``, fitted
from block simulations at the same corner, and every other figure comes from ngspice runs of the
transistor netlists.

How it works
------------

.. code-block:: text

                 10k                        gp +--------------------------+
     VIN ---/\/\---+---- INP  bazvi_amp  -------| push-pull pair     x20   |
                   |          folded cascode    |   + cascodes  output     |--- IOUT --+-- 5k -- 1.65 V
                   |  +- INN  + class-AB    ----| bazvi_mirror     arrays  |           |
                   |  |                     gn  +------------+-------------+          === 1 pF
                   |  |                                      | X
                   |  +--------------------------------------+------------+
                   |                                         |            |
                   |                               bazvi_gain R(GT)   bazvi_dac z x 25 nA
                   |                                         |
                   |                                  VREF 1.5 V (100 ohm)
        bazvi_bias: beta multiplier with start-up, feeds the amplifier, the DAC and the mirror cascodes

The amplifier forces VIN onto node X. The gain string R(GT) from X to VREF turns the difference
into -5 to +5 uA, which the push-pull pair supplies, and the mirror copies each half by 20 into
IOUT:

.. code-block:: text

    IOUT = 20 ((V(X) - VREF) / R(GT) + z x 25 nA),   R(GT) = 82 kohm + GT x 1.4 kohm (nominal sheet)

IOUT is positive out of the pin. The amplifier's dominant pole sits at the push-pull gates, with
10 pF of MIM between them, so almost no capacitance is left at X and IOUT lags VIN by 0.1 to
0.3 us. The class-AB loop holds each half at 0.75 uA at zero output (tt) and lets the
conducting half take the signal.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - File
     - What it does
   * - Bias
     - ``ip/bazvi_bias.sp``
     - Beta-multiplier reference with start-up; IB_AMP (1.5 uA) for the amplifier, IB_DAC
       (200 nA) for the DAC, and the mirror's cascode gates VCP (a replica of the full-scale
       unit) and VCN
   * - Amplifier
     - ``ip/bazvi_amp.sp``
     - Native-NMOS folded-cascode input with a translinear class-AB drive of the push-pull
       gates GP and GN
   * - Mirror
     - ``ip/bazvi_mirror.sp``, ``layout/bazvi_mirror.py``
     - Push-pull units into X and two 1:20 cascoded copies into IOUT; drawn, and simulated
       extracted in every row
   * - Gain string
     - ``ip/bazvi_gain.sp``
     - res_high_po string of 82 kohm plus 31 binary-weighted 1.4 kohm steps, switched by GT
   * - Zero DAC
     - ``ip/bazvi_dac.sp``
     - Sign-magnitude current DAC into X, 25 nA a step (0.5 uA at IOUT), z from -15 to +15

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
   * - VIN
     - input
     - 1.0 to 2.0 V, from a source of about 10 kohm; a gate, so it draws no DC current
   * - VREF
     - input
     - 1.5 V mid-scale reference; it carries the string current, up to 7 uA; the benches
       drive it through 100 ohm, which the model and the trim include
   * - IOUT
     - output
     - -100 to +100 uA into the ADC input (1.65 V through 5 kohm, 1 pF), so the pin swings
       from 1.15 to 2.15 V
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
     - every converter bench
   * - Load
     - 1.65 V through 5 kohm, 1 pF
     - every converter bench; the mirror headroom bench holds IOUT at 1.15 and 2.15 V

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

Behavioural model
-----------------

``bazvi/model.py`` is the converter's behavioural model for system simulation and yield work.
It writes the transfer as the blocks make it:

.. code-block:: text

    V(X)   = VIN + e(VIN, T)                                  amplifier offset and loop gain
    I_X    = (V(X) - VREF) / (R(GT, V(X), T) + 100 ohm) + I_Z(z, V(X), T)
    I_P - I_N = I_X, the idle half following the class-AB table
    IOUT   = N_P(I_P, V_O) I_P - N_N(I_N, V_O) I_N,   V_O = 1.65 V + 5 kohm x IOUT
    IOUT(t) = IOUT_static(VIN(t - tau(VIN(t))))               the loop's delay at 25 kHz
    S_IOUT = N^2 (S_VX / (R + 100 ohm)^2 + S_R + S_Z) + S_M     output noise density

The model bench (``signoff sim signoff/bazvi.toml model --corner C``) fits every term at the
corner from block simulations: R(GT) for all 32 codes at X = 1.0 and 2.0 V and at 0, 27 and
70 C from the gain string; I_Z for all 31 codes at three X levels and three temperatures from
the DAC fed by the bias block; e(VIN) over the input at three temperatures, the class-AB split,
the delay at 17 input levels and the noise at X from the amplifier closed through the mirror
and the gain string; each mirror half's ratio against unit current and IOUT level, and its
output noise with the push-pull current held, from the mirror; and the noise currents of the
string at GT = 0 and the DAC at z = +15. It writes the fitted model to model.json in its run
folder, which ``bazvi.model.from_dict`` reads back.

What it leaves out: the supply is the corner's, so the model does not move with VDD within a
corner; the mirror, the class-AB split, the delay and the noise are read at the corner's own
temperature only; and the delay is read from small-signal phase at each input level, so the
large-signal slewing of a fast step is not in it. Use the transistor benches for settling,
start-up and stability.

Results
-------

The tables below are written by ``scripts/results.py`` from the reports of the named run; the
README carries the same tables. A row's worst value is over the corners, temperatures, supplies
and mismatch samples that it names, after one trim at 27 C and 3.3 V where it asks for one. In
the "From" column, "schematic, extracted mirror" means the bias, amplifier, gain string and DAC
from their schematics with junction areas and estimated wire loads, and the output mirror from
its extracted layout (capacitance only).

.. results: begin, written by scripts/results.py

Run: signoff run signoff/bazvi.toml -j 5 at commit 5d9b053 on 2026-12-25, 15 min 56 s, after signoff run signoff/bazvi_mirror.toml. Verdicts: bazvi.toml SIGNOFF PASS, bazvi_mirror.toml SIGNOFF PASS.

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
     - 1.13 %
     - tt temp=27 vdd=3.6
     - schematic, extracted mirror
     - met
   * - zero_scale
     - max 2 uA
     - 0.0041838 uA
     - ff_hot temp=70
     - schematic, extracted mirror
     - met
   * - inl
     - max 1 uA
     - 0.0066931 uA
     - ss_cold
     - schematic, extracted mirror
     - met
   * - settling
     - max 10 us
     - 2.8643 us
     - ff_rhigh
     - schematic, extracted mirror
     - met
   * - phase_margin
     - min 55 deg
     - 62.176 deg
     - ss_rlow
     - schematic, extracted mirror
     - met
   * - noise
     - max 50 nA
     - 5.1218 nA
     - ss_cold temp=70
     - schematic, extracted mirror
     - met
   * - quiescent
     - max 60 uA
     - 45.448 uA
     - tt
     - schematic, extracted mirror
     - met
   * - full_scale_mismatch
     - max 2 %
     - 1.1801 %
     - tt temp=27 sample 2
     - schematic, extracted mirror
     - met
   * - zero_scale_mismatch
     - max 2 uA
     - 0.35827 uA
     - tt temp=0 sample 8
     - schematic, extracted mirror
     - met
   * - function_typical
     - max 4 uA
     - 1.6842 uA
     - tt
     - schematic, extracted mirror
     - met
   * - function
     - max 8 uA
     - 2.6609 uA
     - ss_cold
     - schematic, extracted mirror
     - met
   * - startup
     - max 50 us
     - 10.829 us
     - ss_cold
     - schematic, extracted mirror
     - met
   * - model_agreement
     - max 0.5 %
     - 0.0028714 %
     - ss_rlow
     - model against schematic, extracted mirror
     - met
   * - full_scale_temperature
     - max 3 %
     - 2.3733 %
     - tt temp=0
     - schematic, extracted mirror
     - met (stretch)
   * - zero_drift
     - max 0.5 uA
     - 0.014032 uA
     - tt sample 6
     - schematic, extracted mirror
     - met (stretch)
   * - zero_untrimmed
     - no limit
     - -0.00069613 uA
     - tt
     - schematic, extracted mirror
     - measured (stretch)
   * - zero_untrimmed_mean
     - no limit
     - 0.035575 uA
     - tt, mean of 20 samples
     - schematic, extracted mirror
     - measured (stretch)
   * - zero_untrimmed_sigma
     - no limit
     - 0.21425 uA
     - tt, sigma of 20 samples
     - schematic, extracted mirror
     - measured (stretch)
   * - mirror_area
     - no limit
     - 47499 um2
     - the bounding box of bazvi_mirror
     - layout
     - measured (stretch)
   * - zero_scale_dac_corners
     - max 2 uA
     - 0.42395 uA
     - ff_hot temp=27 sample 1
     - schematic, extracted mirror
     - met
   * - tracking_25k
     - max 1 uA
     - 2.3539 uA
     - ss_cold
     - schematic, extracted mirror
     - missed (stretch)
   * - thd_25k
     - max -48 dB
     - -38.629 dB
     - ss_cold
     - schematic, extracted mirror
     - missed (stretch)
   * - inl_mismatch
     - max 1 uA
     - 0.21269 uA
     - ss_cold sample 10
     - schematic, extracted mirror
     - met
   * - zero_scale_spread
     - max 2 uA
     - 0.39956 uA
     - ss_cold, 3sigma of 20 samples
     - schematic, extracted mirror
     - met
   * - phase_margin_hot_low_r
     - min 55 deg
     - 62.583 deg
     - ss_rlow temp=70
     - schematic, extracted mirror
     - met
   * - settling_hot_low_r
     - max 10 us
     - 2.0102 us
     - ss_rlow temp=70
     - schematic, extracted mirror
     - met
   * - full_scale_copy
     - max 2 %
     - 0.037771 %
     - ss_cold
     - extracted mirror alone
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
     - -0.2749 / -0.2747
     - -0.2644 / -0.2636
     - 0.0008005
     - 12, 0
     - 1.118 / 1.119
     - -0.001011 / -0.0007654
   * - ss_cold
     - -10.57 / -10.57
     - -10.56 / -10.56
     - 0.001959
     - 4, 0
     - 2.216 / 2.216
     - -0.0008394 / -0.0006975
   * - ff_hot
     - 13.33 / 13.33
     - 13.34 / 13.34
     - 0.0003249
     - 24, 0
     - 1.773 / 1.772
     - -0.004373 / -0.004184
   * - ss_rlow
     - 19.15 / 19.15
     - 19.17 / 19.17
     - 0.002871
     - 25, 0
     - 2.026 / 2.027
     - -0.0009294 / -0.000753
   * - ff_rhigh
     - -14.97 / -14.97
     - -14.96 / -14.96
     - 0.002184
     - 3, 0
     - 1.297 / 1.295
     - -0.001481 / -0.001342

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
   * - tt
     - 0.003771 / 0.004456
     - 2.372 / 2.373
     - 1.168 / 1.168
     - 0.0006428
     - 5.568
     - 1.652 / 1.552
     - -41.03 / -41
     - 0.6613
     - 0.3316
   * - ss_cold
     - 0.006065 / 0.006693
     - 2.216 / 2.216
     - 1.387 / 1.389
     - 0.0003958
     - 4.983 / 4.881
     - 2.275 / 2.354
     - -39.5 / -38.63
     - 0.9116
     - 0.4576
   * - ff_hot
     - 0.002193 / 0.002847
     - 1.677 / 1.678
     - 1.773 / 1.772
     - 0.003164
     - 6.413
     - 1.07 / 0.8166
     - -43.01 / -44.55
     - 0.427
     - 0.2134
   * - ss_rlow
     - 0.002916 / 0.003065
     - 2.026 / 2.027
     - 1.432 / 1.432
     - 0.002939
     - 6.004
     - 1.441 / 1.097
     - -42.06 / -43.55
     - 0.5766
     - 0.289
   * - ff_rhigh
     - 0.007044 / 0.006235
     - 2.309 / 2.312
     - 1.297 / 1.295
     - 0.0004743
     - 5.274
     - 1.853 / 2.036
     - -39.91 / -38.7
     - 0.7421
     - 0.3726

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

.. image:: noise.png
   :alt: output noise density

.. image:: mirror_layout.png
   :alt: the drawn output mirror

Special cases
-------------

Start-up
    The bias block has a start-up injector. IOUT settles within 1 % of its final value at most
    10.8 us after VDD crosses 97 % of its final value, for supply ramps of 10 us and 1 ms from
    0 V (row startup, worst at ss_cold, in the run above). A planted fault with the injector's
    gate on VDD fails that row.

Supply current away from typical
    The quiescent row holds tt alone, with the DAC at full code (z = +15). The supply follows
    the beta-multiplier bias, which runs up to 1.55 times its design value: the iq bench reads
    65.2 uA at ff_hot and 66.2 uA at ss with low resistors, 70 C and 3.0 V at full code, and
    40.0 uA at tt with z = 0 (``signoff sim signoff/bazvi.toml iq`` at those corners, at commit
    c0ecee7, whose circuits are those of this run).

25 kHz tracking
    IOUT follows a full-scale 25 kHz sine with a residue of 0.8 to 2.4 uA after fitting offset,
    gain and delay, and THD of -44.5 to -38.6 dB. Both are stretch rows, and both are missed:
    the loop lags IOUT most through crossover, where each half runs at its 0.75 uA idle. The
    model predicts the same residue from the amplifier block's phase at 25 kHz (model table).
    For an 8-bit ADC with an LSB of 0.78 uA this is up to three LSB at 25 kHz. The residue falls
    in proportion to the input frequency: the model's figures at 10 and 5 kHz are in the same
    table. doc/failures.rst records four attempts.

Mismatch
    The CI rows hold mismatch at typical with 10 to 20 fixed-seed samples. ``make mismatch`` runs
    50 samples at ss_cold and ff_hot (doc/mismatch.rst): every sample met its row, with full
    scale at most 1.38 % and zero scale at most 0.59 uA. ``make yield`` draws 1000 parts a
    corner from the block benches' mismatch sigmas and trims each through the model
    (doc/yield.rst): every part met every binding row that the model can evaluate at tt,
    ss_cold and ff_hot, and the solver refused none. The model's parts spread the untrimmed
    mid-scale output 1.8 times as wide as the transistors', since their blocks are drawn
    independently; after the trim they match the transistor record.

Crossings of the ranges
    ``make crossings`` runs each block's shortest bench at the crossings of supply and
    temperature (doc/crossings.rst). 92 of 96 runs met every criterion; the four misses are the
    amplifier's bias current above its record window at ss with low resistors and 70 C, where
    the converter still meets phase margin and settling (rows phase_margin_hot_low_r and
    settling_hot_low_r).

Trim refused
    The solver refuses a part rather than return a code it cannot stand behind: a span outside
    150 to 270 uA at the nominal codes, a final span more than 1 % from its target, a midpoint
    beyond the zero-scale range or one that does not settle. Treat a refused part as a reject.

Untrimmed part
    With GT = 13 and z = 0 the gain is off by the resistor's sheet spread: -15 to +19 % over the
    corners (model table, transistors' column). The mid-scale output reads as the rows
    zero_untrimmed, zero_untrimmed_mean and zero_untrimmed_sigma give: 0.21 uA sigma over 20
    mismatch samples at tt.

Planted faults
    The sign-off run plants two circuit faults in a copy and must see a row fail: the start-up
    injector's gate on VDD (caught by startup, 228.6 us against 50 us) and the coupling
    capacitors wired from GP to X as a textbook Miller capacitor (caught by phase_margin,
    -3.9 deg against 55 deg). The second also moves the model: the amplifier block's phase at
    25 kHz turns into a lead of 0.8 to 1.1 us, and the model's 25 kHz residue at tt rises from
    1.65 to 18.8 uA (``signoff sim signoff/bazvi.toml model --corner tt`` on a patched copy at
    commit 224acad). The drawn mirror's configuration plants a cascode drain left off IOUT,
    which LVS catches.

Area
    Only the output mirror is drawn: 426.7 x 111.3 um (47,499 um2). The other blocks have no
    layout yet, so the converter's area is not known.
