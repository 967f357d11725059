# Bazvi

Bazvi is a class-AB voltage-to-current converter on SKY130 5 V devices. It turns a 1.0 to 2.0 V
sensor voltage into -100 to +100 uA for a current-mode ADC sampling at 50 kHz, from a 3.0 to
3.6 V supply over 0 to 70 C. Only the push-pull pair that drives the trimmed resistor carries
signal current, so the converter idles at about 40 uA where a class-A design of the same job
burns 150 uA.

```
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
```

The amplifier forces VIN onto node X. The resistor R(GT) from X to VREF turns the difference into
a current of -5 to +5 uA, which the push-pull pair supplies, and the mirror copies it by 20 into
IOUT:

    IOUT = 20 ((V(X) - VREF) / R(GT) + z x 25 nA),   R(GT) = 82 kohm + GT x 1.4 kohm

IOUT is positive out of the pin. The dominant pole sits at the push-pull gates, so almost no
capacitance is left at X and IOUT lags VIN by 0.1 to 0.3 us. The output mirror is drawn
(`layout/bazvi_mirror.py`) and every converter row simulates its extracted netlist.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VIN | input | 1.0 to 2.0 V, from a source of about 10 kohm |
| VREF | input | 1.5 V mid-scale reference |
| IOUT | output | -100 to +100 uA into the ADC input (1.65 V, 5 kohm, 1 pF) |
| GT0..GT4 | static code | gain trim, binary, 0 to 31, nominal 13 |
| ZT0..ZT4 | static code | zero trim, sign-magnitude: ZT0..ZT3 give abs(z), ZT4 = 1 makes z negative |

## Trim

You trim each part once, at 27 C and 3.3 V, with the solver in `bazvi/trim.py`. It asks for
IOUT at VIN = 1.0 and 2.0 V at the codes it names, starting from GT = 13 and z = 0, and returns
both codes or refuses the part with its reason:

```python
from bazvi.trim import solve, Reading
step = solve(readings)          # readings: Reading(vin, gt, zt, iout_amperes), any order
# step.done is False: read at step.gt, step.zt next; True: program step.gt, step.zt
```

It aims the span at 201 uA, 0.5 % high, because the trimmed gain rises 1.25 % from 27 to
0 C and falls 2.2 % from 27 to 70 C with the resistor, so the aim centres the full-scale
error over temperature. It sets GT from the span against that target, sets z from the midpoint, moves GT by one step where
that brings the span nearer, and repeats the zero correction with the DAC step it measured until
the midpoint is within half a step. It refuses missing, duplicated or non-finite readings,
swapped input labels, a span outside 150 to 270 uA, a final span more than 1 % from its
target, a code outside its range, and a part whose midpoint does not settle within four
corrections. `bazvi.trim.trim(read)` runs the same loop on
a function that reads a part.

## Results

The figures below come from one whole sign-off run, named at the head of the tables, after
`make layout`: `signoff run` on both configurations, at every corner (tt, ss_cold, ff_hot,
ss_rlow, ff_rhigh) and over the temperatures, supplies and mismatch samples that each row
names, after one trim at 27 C and 3.3 V where the row asks for it. The output mirror is
simulated from its extracted layout (capacitance only) and the bias, amplifier, gain string and
DAC from their schematics with junction areas and estimated wire loads; "schematic, extracted
mirror" in the table means that mix. `scripts/results.py` writes the tables here and in
[doc/datasheet.rst](doc/datasheet.rst) from the run's reports, so both carry the same figures
and the same run. The model rows come from `bazvi/model.py`, fitted at each corner from block
simulations of the same run (benches/model.py).

<!-- results: begin, written by scripts/results.py -->

Run: signoff run signoff/bazvi.toml -j 5 at commit 5d9b053 on 2026-12-25, 15 min 56 s, after signoff run signoff/bazvi_mirror.toml. Verdicts: bazvi.toml SIGNOFF PASS, bazvi_mirror.toml SIGNOFF PASS.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| full_scale | max 2 % | 1.13 % | tt temp=27 vdd=3.6 | schematic, extracted mirror | met |
| zero_scale | max 2 uA | 0.0041838 uA | ff_hot temp=70 | schematic, extracted mirror | met |
| inl | max 1 uA | 0.0066931 uA | ss_cold | schematic, extracted mirror | met |
| settling | max 10 us | 2.8643 us | ff_rhigh | schematic, extracted mirror | met |
| phase_margin | min 55 deg | 62.176 deg | ss_rlow | schematic, extracted mirror | met |
| noise | max 50 nA | 5.1218 nA | ss_cold temp=70 | schematic, extracted mirror | met |
| quiescent | max 60 uA | 45.448 uA | tt | schematic, extracted mirror | met |
| full_scale_mismatch | max 2 % | 1.1801 % | tt temp=27 sample 2 | schematic, extracted mirror | met |
| zero_scale_mismatch | max 2 uA | 0.35827 uA | tt temp=0 sample 8 | schematic, extracted mirror | met |
| function_typical | max 4 uA | 1.6842 uA | tt | schematic, extracted mirror | met |
| function | max 8 uA | 2.6609 uA | ss_cold | schematic, extracted mirror | met |
| startup | max 50 us | 10.829 us | ss_cold | schematic, extracted mirror | met |
| model_agreement | max 0.5 % | 0.0028714 % | ss_rlow | model against schematic, extracted mirror | met |
| full_scale_temperature | max 3 % | 2.3733 % | tt temp=0 | schematic, extracted mirror | met (stretch) |
| zero_drift | max 0.5 uA | 0.014032 uA | tt sample 6 | schematic, extracted mirror | met (stretch) |
| zero_untrimmed | no limit | -0.00069613 uA | tt | schematic, extracted mirror | measured (stretch) |
| zero_untrimmed_mean | no limit | 0.035575 uA | tt, mean of 20 samples | schematic, extracted mirror | measured (stretch) |
| zero_untrimmed_sigma | no limit | 0.21425 uA | tt, sigma of 20 samples | schematic, extracted mirror | measured (stretch) |
| mirror_area | no limit | 47499 um2 | the bounding box of bazvi_mirror | layout | measured (stretch) |
| zero_scale_dac_corners | max 2 uA | 0.42395 uA | ff_hot temp=27 sample 1 | schematic, extracted mirror | met |
| tracking_25k | max 1 uA | 2.3539 uA | ss_cold | schematic, extracted mirror | missed (stretch) |
| thd_25k | max -48 dB | -38.629 dB | ss_cold | schematic, extracted mirror | missed (stretch) |
| inl_mismatch | max 1 uA | 0.21269 uA | ss_cold sample 10 | schematic, extracted mirror | met |
| zero_scale_spread | max 2 uA | 0.39956 uA | ss_cold, 3sigma of 20 samples | schematic, extracted mirror | met |
| phase_margin_hot_low_r | min 55 deg | 62.583 deg | ss_rlow temp=70 | schematic, extracted mirror | met |
| settling_hot_low_r | max 10 us | 2.0102 us | ss_rlow temp=70 | schematic, extracted mirror | met |
| full_scale_copy | max 2 % | 0.037771 % | ss_cold | extracted mirror alone | met |

The model against the transistors, from the model bench of the same run, at each corner's own temperature and supply; the gain errors are at the nominal codes (GT = 13, z = 0), the rest at the codes that the solver gave the transistors.

| Corner | Gain error, upper half: model / transistors (%) | Gain error, lower half: model / transistors (%) | Agreement (%) | Trim codes GT, z | Full scale: model / transistors (%) | IOUT at 1.5 V: model / transistors (uA) |
|---|---|---|---|---|---|---|
| tt | -0.2749 / -0.2747 | -0.2644 / -0.2636 | 0.0008005 | 12, 0 | 1.118 / 1.119 | -0.001011 / -0.0007654 |
| ss_cold | -10.57 / -10.57 | -10.56 / -10.56 | 0.001959 | 4, 0 | 2.216 / 2.216 | -0.0008394 / -0.0006975 |
| ff_hot | 13.33 / 13.33 | 13.34 / 13.34 | 0.0003249 | 24, 0 | 1.773 / 1.772 | -0.004373 / -0.004184 |
| ss_rlow | 19.15 / 19.15 | 19.17 / 19.17 | 0.002871 | 25, 0 | 2.026 / 2.027 | -0.0009294 / -0.000753 |
| ff_rhigh | -14.97 / -14.97 | -14.96 / -14.96 | 0.002184 | 3, 0 | 1.297 / 1.295 | -0.001481 / -0.001342 |

The model's own figures at the same codes, as model / transistors where the row holds the same figure at that corner in the same run: INL against inl, the full scale at 0 and 70 C against full_scale_temperature, the noise (GT = 0, z = +15, at the corner's own temperature) against noise, which runs at ss_cold alone, and the 25 kHz residue and THD against tracking_25k and thd_25k. zero_drift holds mismatch samples at tt, so the model's nominal drift stands alone, and no row runs at 10 or 5 kHz.

| Corner | INL (uA) | Full scale at 0 C (%) | Full scale at 70 C (%) | Zero drift (uA) | Noise (nA) | 25 kHz residue (uA) | 25 kHz THD (dB) | 10 kHz residue (uA) | 5 kHz residue (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.003771 / 0.004456 | 2.372 / 2.373 | 1.168 / 1.168 | 0.0006428 | 5.568 | 1.652 / 1.552 | -41.03 / -41 | 0.6613 | 0.3316 |
| ss_cold | 0.006065 / 0.006693 | 2.216 / 2.216 | 1.387 / 1.389 | 0.0003958 | 4.983 / 4.881 | 2.275 / 2.354 | -39.5 / -38.63 | 0.9116 | 0.4576 |
| ff_hot | 0.002193 / 0.002847 | 1.677 / 1.678 | 1.773 / 1.772 | 0.003164 | 6.413 | 1.07 / 0.8166 | -43.01 / -44.55 | 0.427 | 0.2134 |
| ss_rlow | 0.002916 / 0.003065 | 2.026 / 2.027 | 1.432 / 1.432 | 0.002939 | 6.004 | 1.441 / 1.097 | -42.06 / -43.55 | 0.5766 | 0.289 |
| ff_rhigh | 0.007044 / 0.006235 | 2.309 / 2.312 | 1.297 / 1.295 | 0.0004743 | 5.274 | 1.853 / 2.036 | -39.91 / -38.7 | 0.7421 | 0.3726 |

<!-- results: end -->

The quiescent row holds the zero-scale DAC at full code (z = +15), whose 7.5 uA flows into the
ADC load. At z = 0 the same bench reads 40.0 uA at tt. The row holds typical alone. Away from
it the supply current follows the beta-multiplier bias, which runs up to 1.55 times its design
value: at full code the bench reads 65.2 uA at ff_hot and 66.2 uA at ss with low resistors,
70 C and 3.0 V (58.5 and 59.7 uA at z = 0), from `signoff sim signoff/bazvi.toml iq --corner
ff_hot` and `--corner ss_rlow --at temp=70 --at vdd=3.0` at commit c0ecee7, whose circuits
are those of the run above.

At 25 kHz the residue after fitting offset, gain and delay is missed at every corner against
the 1 uA stretch row, and so is THD against -48 dB; the ADC that Bazvi feeds has an LSB of
0.78 uA ("Voltage-to-current converter in CMOS technology for an analog/digital converter of a
system on chip", section 4.1). The loop delays IOUT most through crossover, where each half's
gm is that of its 0.75 uA idle current. The model, which takes that delay from the amplifier
block's phase at 25 kHz at each input level, predicts 1.07 to 2.28 uA against the transistors'
0.82 to 2.35 uA, within a third at every corner, and shows the residue falling in proportion to
the input frequency.
doc/failures.rst records four attempts and why the rest is out of reach at this idle current.

The mirror's own configuration passes whole: `signoff run signoff/bazvi_mirror.toml` ends
SIGNOFF PASS, with zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match of
84 devices and 8 ports, and its planted layout fault caught by LVS. The mirror headroom bench
(blk_mirror_margin, GT = 0 so 1.5 times full-scale current at the low sheet, IOUT held at 1.15
and 2.15 V) keeps every signal device at least 0.112 V above VDSAT at the five corners and
their crossings (doc/crossings.rst).

Only `SIGNOFF PASS` is signed off, and both runs end `SIGNOFF PASS`: every binding row is met,
and both planted circuit faults (the start-up injector's gate on VDD, and the coupling
capacitors wired from GP to X, which collapses the phase margin and turns the model's 25 kHz
delay into a lead) are caught. Two stretch rows, which gate nothing, are missed: the 25 kHz
residue and THD. They stand in `signoff/pending` with their figures, as does the bias window at
the hot low-resistor crossing, which lies outside its record.

## Using it

You need the project's sign-off command `signoff`, ngspice, Magic, Netgen and KLayout with its
Python module (`$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy,
pytest, klayout and matplotlib (`requirements.txt`; matplotlib serves `make plots` alone).

| Command | What it does |
|---|---|
| `make demo` | trims a typical part and prints its full-scale and zero-scale errors and its 25 kHz tracking error, through `signoff sim` |
| `make test` | installs the Python packages if needed and runs the project's tests |
| `make layout` | draws the output mirror into build/layout/bazvi_mirror.gds |
| `make layout-png` | renders doc/mirror_layout.png from that GDS |
| `make signoff` | runs the whole sign-off of the converter |
| `make blocks` | runs every block bench at the typical corner |
| `make crossings` | runs each block's shortest bench at the crossings of the supply and temperature ranges and writes doc/crossings.rst |
| `make mismatch` | runs the mismatch rows over 50 samples at ss_cold and ff_hot and writes doc/mismatch.rst |
| `make solver-check` | trims the transistors at tt, ss_cold and ff_hot, reads the neighbouring codes, and writes doc/solver.rst |
| `make yield` | draws 1000 parts from the block benches' mismatch sigmas, trims each through the model, and writes doc/yield.rst |
| `make plots RUN="..."` | writes the datasheet's plots into doc/ from the whole run in build/signoff/bazvi, naming that run |
| `make results RUN="..."` | writes the results tables of this README and doc/datasheet.rst from the same run's reports |

`.ci/run` installs what the checks use, runs `make test`, draws the mirror, runs `signoff run`
whole on each configuration in `signoff/` (`bazvi.toml` and `bazvi_mirror.toml`), and prints
`signoff/pending`. The crossings, mismatch, solver and yield records take minutes to tens of
minutes, so they stay out of CI; each records its commit and its run time, and fails when what
it checks is missed.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file: `bazvi_bias`, `bazvi_amp`, `bazvi_mirror`, `bazvi_gain`, `bazvi_dac`, and the top cell `bazvi`; the mirror and gain netlists and the amplifier's class-AB reference units are written by `scripts/gen_mirror.py` and `scripts/gen_gain.py` (`make netlists`), the rest is hand-written |
| `layout/` | `bazvi_mirror.py`, the klayout.db script that draws the mirror from the same unit table |
| `benches/` | one bench for each row; `trimmed.py` serves the rows that need a trimmed part, `model.py` fits the model from block runs and holds it against the transistors, `solver_check.py` serves `make solver-check` |
| `benches/blocks/` | block benches, run with `signoff sim signoff/bazvi.toml blk_NAME --corner tt`; `mirror_copy.sp` serves the drawn mirror's row |
| `bazvi/` | trim solver, behavioural model, measurements, trimmed-part bench driver |
| `scripts/` | netlist writers, the layout picture, the crossings, mismatch, solver and yield records, the plots and the results tables |
| `signoff/` | both sign-off configurations, their locked limits and the pending list |
| `doc/` | the datasheet, design review, design failures, the records, and the plots |
