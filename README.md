# Bazvi

Bazvi is a class-AB voltage-to-current converter on SKY130 5 V devices. It turns a 1.0 to 2.0 V
sensor voltage into -100 to +100 uA for a current-mode ADC sampling at 50 kHz, from a 3.0 to
3.6 V supply over 0 to 70 C. Only the push-pull pair that drives the trimmed resistor carries
signal current, so the converter idles at about 40 uA where a class-A design of the same job
burns 150 uA. A static two-bit code selects one of three sensor inputs, and a power-down pin
turns the whole converter off between readings.

## Quick start

You need these tools on your PATH, and the SKY130 kit:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command: it runs every bench at every corner and judges each row; only its last line `SIGNOFF PASS` is signed off |
| ngspice (45) | every bench |
| Magic and Netgen | DRC, extraction and LVS of the drawn blocks |
| KLayout, with its Python module (`$PYTHON_EXE`) | drawing the blocks and KLayout's DRC |
| Python 3 with `requirements.txt` | the tests, the trim solver, the model and the records |
| `$PDK_ROOT` | the kit's root, holding `sky130A` |

Then, from the project's root:

| Command | What it prints | Takes |
|---|---|---|
| `make demo` | which blocks it simulates extracted, then the trimmed part's full-scale and zero-scale errors and its 25 kHz figures at tt, each row marked met or missed (tracking_25k and thd_25k are stretch rows, which gate nothing) | about 1.3 min at tt, while other runs shared the 8 cores |
| `make signoff` | every row of the converter at every corner, the planted faults, and the verdict on its last line | 17 min with `-j 8` on 8 cores (17 min 2 s at 7a8fd6d, in the run named at the results) |

`.ci/run` does what CI does: it installs the packages, runs `make test`, draws the blocks and
runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`.

```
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
     bazvi_bias: constant-gm core with start-up, and a PTAT plus CTAT sum for the amplifier and
     the DAC; PD turns the bias and the amplifier off
```

The amplifier forces the selected input onto node X. The resistor R(GT) from X to VREF turns the
difference into a current of -5 to +5 uA, which the push-pull pair supplies, and the mirror
copies it by 20 into IOUT:

    IOUT = 20 ((V(X) - VREF) / R(GT) + z x 25 nA),   R(GT) = 82 kohm + GT x 1.4 kohm

IOUT is positive out of the pin. The dominant pole sits at the push-pull gates, so almost no
capacitance is left at X. A small integrating path beside the amplifier's input pair makes the
loop type 2 below its crossover: the first stage reads gm1 (1 + wz/s) with its zero fz near
82 kHz at tt (59 to 108 kHz over the corners, since it follows the bias), at least 4.8 times
below the idle crossover at every corner, so the loop gain at 25 kHz is about
four times what the input pair alone gives and IOUT lags VIN by only a few ns outside
crossover. The output mirror, the gain string and the DAC are drawn (see Drawn blocks), and
every converter row simulates their extracted netlists; the multiplexer, the bias and the
amplifier are schematics.

### Loop

| Part | What it does |
|---|---|
| Input pair | degenerated native pair, folded into the class-AB output branch; gm1 sets the crossover, 0.36 to 0.63 MHz at idle |
| Integrating path | a weak-inversion native pair charges C_I (0.31 pF), and a long-channel pair from C_I adds its current into the folds; each fold gets its standing current back from a matched source, so the push-pull idle does not move |
| Integrator clamp | native diodes hold C_I within about 0.4 V of its balance point, which bounds the wind-up of an input beyond the range |
| Wake-up hold | from power-down until the aux pair first comes into its linear range, C_I rests on its balance point, so a wake-up starts the integrator from zero |
| Gate clamp | a follower holds GP above the level of twice the full-scale current, so an input driven to VDD recovers within 10 us |
| Coupling | 15 pF of MIM from GP to GN slows full scale, where one gate is held, without slowing idle |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VIN0, VIN1, VIN2 | input | 1.0 to 2.0 V, each from a source of about 10 kohm; the unselected inputs may sit anywhere in that range. An unselected input below the range, such as an unpowered sensor at 0 V, turns its off switch on and moves the selected reading beyond the zero-scale and full-scale limits |
| VREF | input | 1.5 V mid-scale reference |
| IOUT | output | -100 to +100 uA into the ADC input (1.65 V, 5 kohm, 1 pF) |
| SEL1, SEL0 | static code | 0, 1, 2 select VIN0, VIN1, VIN2; 3 puts VREF on the amplifier's input, so IOUT reads the converter's own zero-scale error |
| PD | static | 1 = VDD powers the converter down, 0 runs it |
| GT0..GT4 | static code | gain trim, binary, 0 to 31, nominal 13 |
| ZT0..ZT4 | static code | zero trim, sign-magnitude: ZT0..ZT3 give abs(z), ZT4 = 1 makes z negative |

## Modes

Figures in this section come from the whole run named at the head of the results tables, at the
five corners, except the cases at the end, which name their own runs.

| Mode | PD | SEL1, SEL0 | Supply current | IOUT |
|---|---|---|---|---|
| Run | 0 | 0, 1 or 2 | 40.2 to 58.8 uA at full DAC code (48.4 at tt), 35.3 to 52.3 uA at z = 0 | the selected input's conversion |
| Zero check | 0 | 3 | as Run | the converter's zero-scale error, with every sensor still connected |
| Power-down | 1 | any | at most 3.0 nA | off: at most 0.25 nA into the ADC load |
| Wake-up | falls to 0 | any | rises to the Run figure | swings before it settles; see below |

In power-down the bias core, its start-up and the CTAT cell stop, every bias output rests at
the rail that turns its load off, and the amplifier clamps the push-pull gates GP to VDD and GN
to VSS, so both output arrays are off. The multiplexer's decoder is static CMOS and still
follows SEL. X rests at VREF through the gain string.

### Wake-up to the first valid sample

1. Set SEL to the channel you will read. You may set it before or during power-down.
2. Take PD low.
3. Discard every ADC sample taken within 50 us of the PD edge (wake_up, at most 50 us at
   every corner). IOUT is within 1 uA of its settled value 9.5 to 16.5 us after the edge in
   the run: 16.5 us at ss_cold after a power-down held since power-up, and at most 15.4 us
   over 10 mismatch samples at ss_cold after a 0.5 us pulse (wake_up_mismatch). Each figure
   also requires IOUT to settle within 2 uA of the value that the same input gives while
   running, so a converter that stays asleep reads the whole window.
4. Take the first sample after that. At 50 kHz it is the third.

IOUT stays near zero while the bias and the amplifier's gates charge, then overshoots as the
loop closes; the integrator is held on its pair's balance node until the loop first comes into
range. At ss_cold IOUT swings to -134 uA at VIN0 = 1.0 V and to +93 uA at 2.0 V; over the
five corners it reaches -171 and +125 uA, both at ss with low resistors. These figures are for
PD taken low 5 us after a 10 us supply ramp, as the wake bench runs it. After a longer
power-down the balance node has drifted toward its power-down level, the integrator rests
further from its running balance point, and IOUT swings further, beyond -171 uA at ss with low
resistors and VIN0 = 1.0 V, so these figures do not bound a part woken after a sleep of
milliseconds or more. Your ADC input must tolerate that larger excursion for the length of the
wake-up.

![Wake-up](doc/wake.png)

### Channel change to the first valid sample

1. Change SEL right after a sample.
2. Take the next sample no earlier than 10 us after the SEL edge (channel_switch, at most
   10 us at every corner). IOUT is within 1 uA of its new value 3.8 to 5.6 us after the
   edge in the run, so at 50 kHz the next sample, 20 us later, is valid. The type-2 loop's
   slow pole near fz sets most of that time.

An unselected input couples into IOUT through its off switch: at most 7.4e-8 uA from two
25 kHz full-range sines (channel_crosstalk), at the simulator's floor. Each code's IOUT sits within 0.28 uA of its own input's ideal value at tt
(channel_select).

![Channel change](doc/channel.png)

### Cases a SoC can get wrong

The modes bench (`signoff sim signoff/bazvi.toml modes --corner C --samples 0 -j 1`, one run
at each of the five corners at commit a6219db) runs three pin sequences in one transient at
the nominal codes (GT = 13, z = 0), with every pin edge 50 ns. IOUT levels are untrimmed, so
they move with the corner's resistors.

| Case | Sequence | What IOUT does, over the five corners |
|---|---|---|
| SEL changed during power-down | running on VIN0 = 1.0 V, PD high, SEL 0 to 1 (VIN1 = 2.0 V) 10 us later, PD low 10 us after that | wakes onto VIN1; dips at most 0.13 uA below VIN0's value (-85 to -119 uA) on the way, then is within 1 uA of VIN1's value 11.1 to 18.0 us after the PD edge (ss_cold worst), overshooting it by at most 10.4 uA |
| PD pulse shorter than the wake-up | PD high for 0.5 us, low for 3 us, high again for 0.5 us, then low | each PD rise powers the converter down again and the wake-up starts over; within 1 uA 10.3 to 15.2 us after the last PD fall (13.8 to 18.7 us after the first), at most 4.7 uA below zero on the way and 9.7 uA above its value |
| SEL changed again before settling | SEL 0 to 1, then 1 to 2 (VIN2 = 1.5 V, both bits in one edge) 1 us later | follows the last code; it had moved from VIN0's value to between +8.9 and +57 uA toward VIN1's, and is within 1 uA of VIN2's value 1.3 to 3.7 us after the second edge |

So count the wake-up's 50 us from the last PD fall, and the channel change's 10 us from the
last SEL edge. SEL may change at any time in power-down.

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

## Drawn blocks

Three blocks are drawn, each by a short klayout.db script under `layout/` that reads its sizes
from the same table that writes its netlist, and all three share the 5 V unit, tap bands and
via stacks of `layout/parts.py`. Each has its own configuration in `signoff/`, which runs DRC
in the kit's KLayout deck and Magic's full rules, LVS with Magic and Netgen, extraction
(capacitance only) and one locked row on the block alone at tt, ss_cold and ff_hot, and plants
one layout fault that LVS must catch. All three passed whole in the run named at the head of
the results:

| Block | Script | Box | LVS | Locked row on the block alone | Planted layout fault |
|---|---|---|---|---|---|
| Output mirror | `layout/bazvi_mirror.py` | 138.0 x 200.9 um, 27,723 um2 | 84 devices, 8 ports match | full_scale_copy: 0.011 to 0.023 % against 2 % | a cascode drain left off IOUT |
| Gain string | `layout/bazvi_gain.py` | 70.8 x 84.2 um, 5,959 um2 | 141 devices, 9 ports match | x_capacitance: 55 to 68 fF at X against 150 fF | one switch finger's drain left off its segment node |
| Zero DAC | `layout/bazvi_dac.py` | 108.9 x 100.8 um, 10,976 um2 | 117 devices, 9 ports match | x_capacitance: 9.7 to 12.4 fF at X against 50 fF | one steering cascode's drain left off X |

`make layout` prints 236, 145 and 139 devices for the three blocks, every transistor and strip
it draws; LVS counts 84, 141 and 117, because Netgen drops the dummies, which have gate, source
and drain on one rail, and merges the mirror's half-width devices back into the netlist's units.

Each mirror half is a 3 x 7 common-centroid array with the push-pull unit at its centre, inside
a full ring of dummies, and a cascode row of 21 with its push-pull cascode in the middle and a
dummy at each end. Every device is drawn as two halves of W/2 in opposite orientations, so each
group holds both. The ring's dummies have the unit's L and a narrower W above and below, and
the unit's W and a shorter L at the sides, which keeps the box near 28,000 um2; a ring of
full-size units would have cost about 24 more units a half.

The gain string's unit strips are identical, with the 16, 8, 4, 2 and 1-strip segments
interdigitated in one array and a dummy strip at each end; the ten base strips have their own
array with dummies, and the five rows of native switches sit above the unit array. The DAC's
15 unit sinks share one common-centroid array with the reference units that they copy, the
bit-0 sink at its centre and a dummy at each row end; the PMOS mirror's units form a second
common-centroid array, and the steering cascodes sit at the top of the NMOS half, just below
the PMOS output cascode, so that X stays short. Both worst
capacitances are at ss_cold, the string's at GT = 31 and X = 1.0 V.

Two project rows hold the trim steps on the extracted netlists at every corner, each the
largest step error against the mean step: gain_trim_dnl reads 0.065 to 0.087 step (ss_rlow
worst) and zero_trim_dnl 0.0034 to 0.0085 step across the sign change (ff_rhigh worst),
against 0.5 step. A capacitance-only extraction keeps every resistance and size, so these
equal the schematics' to within the solver's tolerance.

Against the whole run before the type-2 loop and the redrawn mirror (bd25c59), the loop's
work shows in these rows, each worst case over the five corners:

| Row | Before | Now | Why |
|---|---|---|---|
| tracking_25k | 2.51 uA | 2.10 uA | loop gain at 25 kHz four times higher; the crossover of the halves is left |
| thd_25k | -37.2 dB | -39.5 dB | as tracking_25k |
| phase_margin | 60.0 deg | 57.9 deg | the zero costs about 4 degrees at full scale, won back in part by 15 pF of coupling and the mirror's lower X capacitance |
| settling | 3.15 us | 8.90 us | the slow pole near fz that a type-2 loop adds to a small step |
| channel_switch | 3.18 us | 5.61 us | as settling |
| wake_up | 15.4 us | 16.5 us | the integrator starts from its balance point once the loop closes |
| quiescent, tt | 46.1 uA | 48.4 uA | 1.9 uA for the integrating path, 0.4 uA for the gate clamp |
| quiescent_corners | 56.1 uA | 58.8 uA | as quiescent, at ss_rlow |
| noise | 5.1 nA | 7.3 nA | the aux pair's noise leads below fz |
| mirror_area | 47,499 um2 | 27,723 um2 | the two-dimensional mirror |

The rows over fixed-seed mismatch samples move by up to 25 % (zero_scale_mismatch 0.432 to
0.325 uA, zero_scale_spread 0.594 to 0.504 uA), because the new devices and the redrawn mirror
change the order in which ngspice lists its devices, so the same seeds give each device another
draw.

`make area` prints each drawn block's box and an estimate for each block still on its
schematic (`scripts/area.py`): its gate area times the overhead that the three drawn blocks
show together, 2.29, plus its resistor strips at their pitch and its MIM plates. Run at
ba221b8, it gives about 310 um2 for the multiplexer, 44,700 um2 for the bias and
22,100 um2 for the amplifier, and 0.112 mm2 for the whole converter before its top-level
wiring.

![Output mirror](doc/mirror_layout.png)

![Gain string](doc/gain_layout.png)

![Zero DAC](doc/dac_layout.png)

## Results

The figures below come from one whole sign-off run, named at the head of the tables, after
`make layout`: `signoff run` on all four configurations, at every corner (tt, ss_cold, ff_hot,
ss_rlow, ff_rhigh) and over the temperatures, supplies and mismatch samples that each row
names, after one trim at 27 C and 3.3 V where the row asks for it. The output mirror, the gain
string and the DAC are simulated from their extracted layouts (capacitance only) and the
multiplexer, bias and amplifier from their schematics with junction areas and estimated wire
loads; "schematics, extracted mirror, gain string and DAC" in the table means that mix. `scripts/results.py` writes the tables here and in
[doc/datasheet.rst](doc/datasheet.rst) from the run's reports, so both carry the same figures
and the same run. The model rows come from `bazvi/model.py`, fitted at each corner from block
simulations of the same run (benches/model.py).

<!-- results: begin, written by scripts/results.py -->

Run: signoff run signoff/bazvi.toml -j 8 at commit 7a8fd6d on 2026-12-25 in .ci/run on a clean clone, 17 min 2 s of the 18 min 3 s that .ci/run took. Verdicts: bazvi.toml SIGNOFF PASS, bazvi_mirror.toml SIGNOFF PASS, bazvi_gain.toml SIGNOFF PASS, bazvi_dac.toml SIGNOFF PASS.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| full_scale | max 2 % | 1.128 % | tt at 27 C and 3.6 V | schematics, extracted mirror, gain string and DAC | met |
| zero_scale | max 2 uA | 0.00041999 uA | ff_rhigh at 70 C | schematics, extracted mirror, gain string and DAC | met |
| inl | max 1 uA | 0.014218 uA | ff_rhigh | schematics, extracted mirror, gain string and DAC | met |
| settling | max 10 us | 8.9038 us | ff_rhigh | schematics, extracted mirror, gain string and DAC | met |
| phase_margin | min 55 deg | 57.938 deg | ss_cold | schematics, extracted mirror, gain string and DAC | met |
| noise | max 50 nA | 7.2764 nA | ss_cold at 70 C | schematics, extracted mirror, gain string and DAC | met |
| quiescent | max 60 uA | 48.365 uA | tt | schematics, extracted mirror, gain string and DAC | met |
| full_scale_mismatch | max 2 % | 1.3741 % | tt at 27 C, sample 8 | schematics, extracted mirror, gain string and DAC | met |
| zero_scale_mismatch | max 2 uA | 0.32457 uA | tt at 70 C, sample 6 | schematics, extracted mirror, gain string and DAC | met |
| function_typical | max 4 uA | 2.0078 uA | tt | schematics, extracted mirror, gain string and DAC | met |
| function | max 8 uA | 2.8729 uA | ss_cold | schematics, extracted mirror, gain string and DAC | met |
| startup | max 50 us | 19.651 us | ss_cold | schematics, extracted mirror, gain string and DAC | met |
| wake_up | max 50 us | 16.547 us | ss_cold | schematics, extracted mirror, gain string and DAC | met |
| model_agreement | max 0.5 % | 0.0029127 % | ss_rlow | model against schematics, extracted mirror, gain string and DAC | met |
| full_scale_temperature | max 3 % | 2.3711 % | tt at 0 C | schematics, extracted mirror, gain string and DAC | met (stretch) |
| zero_drift | max 0.5 uA | 0.033492 uA | tt sample 9 | schematics, extracted mirror, gain string and DAC | met (stretch) |
| zero_untrimmed | no limit | -0.00018267 uA | tt | schematics, extracted mirror, gain string and DAC | measured (stretch) |
| zero_untrimmed_mean | no limit | -0.0472 uA | tt, mean of 20 samples | schematics, extracted mirror, gain string and DAC | measured (stretch) |
| zero_untrimmed_sigma | no limit | 0.29292 uA | tt, sigma of 20 samples | schematics, extracted mirror, gain string and DAC | measured (stretch) |
| mirror_area | no limit | 27723 um2 | the bounding box of bazvi_mirror | layout | measured (stretch) |
| zero_scale_dac_corners | max 2 uA | 0.3002 uA | ss_cold at 27 C, sample 2 | schematics, extracted mirror, gain string and DAC | met |
| tracking_25k | max 1 uA | 2.0971 uA | ff_rhigh | schematics, extracted mirror, gain string and DAC | missed (stretch) |
| thd_25k | max -48 dB | -39.505 dB | ff_rhigh | schematics, extracted mirror, gain string and DAC | missed (stretch) |
| inl_mismatch | max 1 uA | 0.12964 uA | ss_cold sample 9 | schematics, extracted mirror, gain string and DAC | met |
| zero_scale_spread | max 2 uA | 0.50367 uA | ss_cold, 3sigma of 20 samples | schematics, extracted mirror, gain string and DAC | met |
| phase_margin_hot_low_r | min 55 deg | 62.229 deg | ss_rlow at 70 C | schematics, extracted mirror, gain string and DAC | met |
| settling_hot_low_r | max 10 us | 6.1672 us | ss_rlow at 70 C | schematics, extracted mirror, gain string and DAC | met |
| quiescent_corners | max 60 uA | 58.832 uA | ss_rlow | schematics, extracted mirror, gain string and DAC | met |
| amp_headroom | min 0.1 V | 0.12198 V | ff_rhigh | schematics, extracted mirror, gain string and DAC | met |
| wake_up_mismatch | max 50 us | 15.38 us | ss_cold sample 10 | schematics, extracted mirror, gain string and DAC | met |
| powerdown_current | max 1 uA | 0.0029601 uA | ff_hot | schematics, extracted mirror, gain string and DAC | met |
| powerdown_output | max 0.39 uA | 0.00025289 uA | ss_cold | schematics, extracted mirror, gain string and DAC | met |
| channel_switch | max 10 us | 5.6137 us | ff_rhigh | schematics, extracted mirror, gain string and DAC | met |
| overdrive_recovery | max 10 us | 7.0377 us | ff_rhigh | schematics, extracted mirror, gain string and DAC | met |
| channel_crosstalk | max 0.39 uA | 7.419e-08 uA | ff_hot | schematics, extracted mirror, gain string and DAC | met |
| channel_select | max 2 uA | 0.27696 uA | tt | schematics, extracted mirror, gain string and DAC | met |
| gain_trim_dnl | max 0.5 step | 0.086756 step | ss_rlow | layout | met |
| zero_trim_dnl | max 0.5 step | 0.0084799 step | ff_rhigh | layout | met |
| gain_area | no limit | 5958.6 um2 | the bounding box of bazvi_gain | layout | measured (stretch) |
| dac_area | no limit | 10976 um2 | the bounding box of bazvi_dac | layout | measured (stretch) |
| full_scale_copy | max 2 % | 0.023255 % | ss_cold | extracted mirror alone | met |
| x_capacitance | max 150 fF | 67.968 fF | ss_cold | extracted gain string alone | met |
| x_capacitance | max 50 fF | 12.45 fF | ss_cold | extracted DAC alone | met |

The model against the transistors, from the model bench of the same run, at each corner's own temperature and supply; the gain errors are at the nominal codes (GT = 13, z = 0), the rest at the codes that the solver gave the transistors.

| Corner | Gain error, upper half: model / transistors (%) | Gain error, lower half: model / transistors (%) | Agreement (%) | Trim codes GT, z | Full scale: model / transistors (%) | IOUT at 1.5 V: model / transistors (uA) |
|---|---|---|---|---|---|---|
| tt | -0.277 / -0.2768 | -0.2659 / -0.265 | 0.0008758 | 12, 0 | 1.116 / 1.117 | -0.0004607 / -0.0002453 |
| ss_cold | -10.58 / -10.58 | -10.56 / -10.56 | 0.001515 | 4, 0 | 2.212 / 2.212 | -0.0004709 / -0.0003844 |
| ff_hot | 13.33 / 13.33 | 13.34 / 13.34 | 0.000529 | 24, 0 | 1.768 / 1.767 | -0.0005814 / -0.0004036 |
| ss_rlow | 19.15 / 19.15 | 19.17 / 19.17 | 0.002913 | 25, 0 | 2.024 / 2.025 | -0.0004592 / -0.0003272 |
| ff_rhigh | -14.98 / -14.98 | -14.96 / -14.96 | 0.001793 | 3, 0 | 1.302 / 1.307 | -0.0005669 / -0.00042 |

The model's own figures at the same codes, as model / transistors where the row holds the same figure at that corner in the same run: INL against inl, the full scale at 0 and 70 C against full_scale_temperature, the noise (GT = 0, z = +15, at the corner's own temperature) against noise, which runs at ss_cold alone, and the 25 kHz residue and THD against tracking_25k and thd_25k. zero_drift holds mismatch samples at tt, so the model's nominal drift stands alone, and no row runs at 10 or 5 kHz.

| Corner | INL (uA) | Full scale at 0 C (%) | Full scale at 70 C (%) | Zero drift (uA) | Noise (nA) | 25 kHz residue (uA) | 25 kHz THD (dB) | 10 kHz residue (uA) | 5 kHz residue (uA) | Loop zero fz (kHz) | Lowest crossover (kHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.004939 / 0.004791 | 2.37 / 2.371 | 1.169 / 1.169 | 6.283e-05 | 7.584 | 1.289 / 1.331 | -44.74 / -43.59 | 0.2711 | 0.0841 | 100.2 | 536.2 |
| ss_cold | 0.008274 / 0.01187 | 2.212 / 2.212 | 1.39 / 1.395 | 4.945e-05 | 6.703 / 6.59 | 1.366 / 1.599 | -44.41 / -42.3 | 0.2972 | 0.09987 | 83.24 | 564 |
| ff_hot | 0.002254 / 0.001874 | 1.675 / 1.677 | 1.768 / 1.767 | 9.663e-05 | 8.881 | 1.247 / 1.022 | -44.66 / -45.17 | 0.2701 | 0.07681 | 117.6 | 483.7 |
| ss_rlow | 0.003892 / 0.003169 | 2.024 / 2.025 | 1.427 / 1.427 | 5.796e-05 | 8.056 | 0.9239 / 0.7837 | -47.99 / -48.3 | 0.1868 | 0.05517 | 130.6 | 666.3 |
| ff_rhigh | 0.01055 / 0.01422 | 2.307 / 2.309 | 1.302 / 1.307 | 7.295e-05 | 7.375 | 2.042 / 2.097 | -40.34 / -39.51 | 0.5108 | 0.1403 | 73.56 | 385.3 |

<!-- results: end -->

The quiescent row holds the zero-scale DAC at full code (z = +15), whose 7.5 uA flows into the
ADC load; at z = 0 the same bench reads 42.8 uA at tt. quiescent_corners holds the same bench
at every corner to the same 60 uA. The amplifier's bias and the push-pull idle come from a PTAT
plus CTAT sum that goes as 1/R, so the supply current spans 40.2 uA (ff_rhigh) to 58.8 uA
(ss_rlow) in the run. The integrating path costs 1.9 uA of it at tt and the gate clamp 0.4 uA,
and no cut elsewhere pays for them yet (doc/failures.rst, Type-2 loop).

At 25 kHz the residue after fitting offset, gain and delay misses the 1 uA stretch row, and
THD the -48 dB one, at every corner but ss_rlow; the ADC that Bazvi feeds
has an LSB of 0.78 uA ("Voltage-to-current converter in CMOS technology for an analog/digital
converter of a system on chip", section 4.1). The type-2 loop raised the loop gain at 25 kHz
four times and took the fitted delay from 0.16 us to a few ns, so what is left is the crossover
of the class-AB halves: a lag at each zero crossing, where each half runs at its idle current,
and a ring near fz after it. The idle follows the 1/R bias, so the residue is worst with high
resistors (2.10 uA and -39.5 dB at ff_rhigh) and best with low ones (0.78 uA and -48.3 dB at
ss_rlow). The model, whose closed loop carries the zero, predicts 0.92 to 2.04 uA of residue
against the transistors' 0.78 to 2.10 uA, within about a fifth at every corner, and THD within
2.2 dB.
doc/failures.rst records the attempts and why a higher zero costs the 55 degrees of margin.

Against the trial that the loop plan was judged by, at ff_rhigh:

| Design | tracking_25k | thd_25k | Full-scale margin | Supply |
|---|---|---|---|---|
| type-1 loop as built (trial, from the closed loop's phase at 25 kHz) | 2.39 uA | -38.5 dB | 57.8 deg | as built |
| three times the tail, 40 kohm of degeneration (trial, same method) | 1.20 uA | -45.4 dB | 47.4 deg | +9.9 uA |
| type-2 loop (this design, trimmed transient, run named at the results) | 2.10 uA | -39.5 dB | 62.4 deg | +2.3 uA at tt |

The trial read the residue from the closed loop's phase and this design's rows from a trimmed
transient, so the rows compare as far as the methods agree. The type-2 loop keeps its margin
and most of its supply, and gains less than the trial's larger tail, whose margin fails the
55 degrees.

The three drawn blocks' own configurations pass whole (see Drawn blocks). The mirror headroom bench
(blk_mirror_margin, GT = 0 so 1.5 times full-scale current at the low sheet, IOUT held at 1.15
and 2.15 V) keeps every signal device at least 0.111 V above VDSAT at the five corners and
their crossings (p_cascode_margin at ss_rlow, 70 C, 3.0 V, in doc/crossings.rst at a6219db).

Only `SIGNOFF PASS` is signed off, and all four runs end `SIGNOFF PASS`: every binding row is
met, each drawn block's planted layout fault is caught by LVS, and the converter's four
planted circuit faults are caught: the start-up injector's gate on VDD, the
coupling capacitors wired from GP to X (which collapses the phase margin), the start-up's
injection path left ungated in power-down, which powerdown_current catches, and the bias's PD
inverter with its PMOS gate on the core node, which leaves the converter asleep after a
power-down and which wake_up catches. Two stretch rows, which gate nothing, are missed: the
25 kHz residue and THD. They stand in `signoff/pending` with their figures, beside the three
blocks that are not built yet.

`make crossings` runs each block's shortest bench, the power-down, multiplexer and amplifier
headroom benches among them, at the crossings of supply and temperature with every corner's
process and resistors: all 210 block runs of `make crossings` at a6219db met every criterion
(doc/crossings.rst). IB_AMP stays within 1.22 to 1.89 uA everywhere, 1.84 uA at ss with
low resistors and 70 C, where the constant-gm copy read 2.33 uA. The amplifier's signal-path
devices keep at least 0.103 V above VDSAT (ff_rhigh, 0 C, 3.0 V), the bias wakes within 10.6 us
and the amplifier within 12.4 us of PD falling. The same record runs the whole converter's
over-range bench at ss_cold and ff_rhigh: from 2.1 V and from 0.9 V back to 1.5 V, IOUT is
within 1 uA of its running value in 4.2 to 5.5 us, and after a 1.0 to 2.0 V step in
5.4 to 5.6 us. The type-2 loop's slow doublet near fz is what shows here: the type-1 loop
returned in 0.9 to 2.2 us and stepped in 2.4 to 2.7 us.

## Using it

You need the project's sign-off command `signoff`, ngspice, Magic, Netgen and KLayout with its
Python module (`$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy,
pytest, klayout and matplotlib (`requirements.txt`; matplotlib serves `make plots` alone).

| Command | What it does |
|---|---|
| `make demo` | trims a typical part and prints its full-scale and zero-scale errors and its 25 kHz tracking error, through `signoff sim` |
| `make test` | installs the Python packages if needed and runs the project's tests |
| `make layout` | draws the output mirror, the gain string and the DAC into build/layout/ (`make layout-mirror`, `layout-gain`, `layout-dac` draw one) |
| `make layout-png` | renders doc/mirror_layout.png, doc/gain_layout.png and doc/dac_layout.png from those GDS files |
| `make area` | prints each drawn block's box and an estimate for each block still on its schematic |
| `make signoff` | runs the whole sign-off of the converter |
| `make blocks` | runs every block bench at the typical corner |
| `make crossings` | runs each block's shortest bench at the crossings of the supply and temperature ranges, and the over-range bench at ss_cold and ff_rhigh, and writes doc/crossings.rst |
| `make mismatch` | runs the mismatch rows over 50 samples at ss_cold and ff_hot and writes doc/mismatch.rst |
| `make solver-check` | trims the transistors at tt, ss_cold and ff_hot, reads the neighbouring codes, and writes doc/solver.rst |
| `make yield` | draws 1000 parts from the block benches' mismatch sigmas, trims each through the model, and writes doc/yield.rst |
| `make plots RUN="..."` | writes the datasheet's plots into doc/ from the whole run in build/signoff/bazvi, naming that run |
| `make results RUN="..."` | writes the results tables of this README and doc/datasheet.rst from the same run's reports |

`.ci/run` installs what the checks use, runs `make test`, draws the three blocks, runs
`signoff run` whole on each configuration in `signoff/` (`bazvi.toml`, `bazvi_mirror.toml`,
`bazvi_gain.toml` and `bazvi_dac.toml`), and prints `signoff/pending`. The converter's whole
run named above took 17 min 2 s with `-j 8` (920 s for the rows, 102 s for its four planted
faults), and each block configuration well under a minute; .ci/run took 18 min 3 s in all.
The run at bd25c59, before the type-2 loop, took 10 min 15 s, so the sign-off grew by 6.8 min.
That growth was not split bench by bench. Two parts of it are known: overdrive_recovery adds a
100 us transient at each corner, and the model bench, whose loop fit now carries the zero and
whose blocks hold the integrator and the redrawn mirror, took 247 s at tt at 7a8fd6d against
159 s at bd25c59, each run once beside the same records on this machine. The crossings,
mismatch, solver and yield records take minutes to tens of minutes, so they stay out of CI; each records its commit and its run time, and
fails when what it checks is missed.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file: `bazvi_bias`, `bazvi_amp`, `bazvi_mirror`, `bazvi_gain`, `bazvi_dac`, `bazvi_mux`, and the top cell `bazvi`; the mirror, gain and DAC netlists and the amplifier's class-AB reference units are written by `scripts/gen_mirror.py`, `scripts/gen_gain.py` and `scripts/gen_dac.py` (`make netlists`), the rest is hand-written |
| `layout/` | `bazvi_mirror.py`, `bazvi_gain.py` and `bazvi_dac.py`, the klayout.db scripts that draw each block from its netlist's size table, and `parts.py`, the pieces they share |
| `benches/` | one bench for each row; `trimmed.py` serves the rows that need a trimmed part, `model.py` fits the model from block runs and holds it against the transistors, `solver_check.py` serves `make solver-check` |
| `benches/blocks/` | block benches, run with `signoff sim signoff/bazvi.toml blk_NAME --corner tt`; `mirror_copy.sp`, `gain_x.sp` and `dac_x.sp` serve the drawn blocks' rows |
| `bazvi/` | trim solver, behavioural model, measurements, trimmed-part bench driver |
| `scripts/` | netlist writers, the layout pictures, the area table, the crossings, mismatch, solver and yield records, the plots and the results tables |
| `signoff/` | the four sign-off configurations, their locked limits and the pending list |
| `doc/` | the datasheet, design review, design failures, the records, and the plots |
