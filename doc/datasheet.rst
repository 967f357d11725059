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

Results
-------

The tables below are written by ``scripts/results.py`` from the reports of the named run; the
README carries the same tables. A row's worst value is over the corners, temperatures, supplies
and mismatch samples that it names, after one trim at 27 C and 3.3 V where it asks for one. In
the "From" column, "schematic, extracted mirror" means the bias, amplifier, gain string and DAC
from their schematics with junction areas and estimated wire loads, and the output mirror from
its extracted layout (capacitance only).

.. results: begin, written by scripts/results.py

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
    The bias block has a start-up injector. IOUT reaches 1 % of its settled value within the
    startup row's figure after VDD crosses 97 % of its final value, for supply ramps of 10 us
    and 1 ms from 0 V. A planted fault with the injector's gate on VDD fails that row.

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
    scale at most 1.38 % and zero scale at most 0.59 uA. ``make yield`` draws 1000 parts from
    the block benches' mismatch sigmas through the model (doc/yield.rst).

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

Codes left at reset
    With GT = 13 and z = 0, untrimmed, the gain is off by the resistor's sheet spread, -15 to
    +19 % over the corners (model table), and the mid-scale output reads as the rows
    zero_untrimmed, zero_untrimmed_mean and zero_untrimmed_sigma give.

Area
    Only the output mirror is drawn: 426.7 x 111.3 um (47,499 um2). The other blocks have no
    layout yet, so the converter's area is not known.
