# Bazvi

Bazvi is a class-AB voltage-to-current converter on SKY130 5 V devices. It turns a 1.0 to 2.0 V
sensor voltage into -100 to +100 uA for a current-mode ADC sampling at 50 kHz, from a 3.0 to
3.6 V supply over 0 to 70 C. Only the push-pull pair that drives the trimmed resistor carries
signal current, so the converter idles at about 33 uA where a class-A design of the same job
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
capacitance is left at X and IOUT lags VIN by about 0.4 us.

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

It sets GT from the span against 200 uA, sets z from the midpoint, moves GT by one step where
that brings the span nearer, and repeats the zero correction with the DAC step it measured until
the midpoint is within half a step. It refuses missing, duplicated or non-finite readings,
swapped input labels, a span outside 150 to 270 uA, a code outside its range, and a part whose
midpoint does not settle within four corrections. `bazvi.trim.trim(read)` runs the same loop on
a function that reads a part.

## Results

Every figure below is from the schematic (no block is drawn yet) with junction areas and
estimated wire loads, after one trim at 27 C and 3.3 V where the row asks for it. None comes
from the model, which is not built yet. Each comes from the whole sign-off run
`signoff run signoff/bazvi.toml -j 8` at commit 0e892a7 on 2026-12-25, which took 1 min 59 s on
8 cores (13 CPU-minutes). The table gives the worst value over the corners tt, ss_cold and
ff_hot and over the temperatures, supplies and mismatch samples that each row names.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| full_scale | max 2 % | 0.8 % | ss_cold temp=27 vdd=3.0 | schematic | met |
| full_scale_mismatch | max 2 % | 0.724 % | tt temp=27 sample 9 | schematic | met |
| zero_scale | max 2 uA | 0.0011 uA | ff_hot temp=70 | schematic | met |
| zero_scale_mismatch | max 2 uA | 0.366 uA | tt temp=70 sample 1 | schematic | met |
| zero_scale_dac_corners | max 2 uA | 0.445 uA | ff_hot temp=27 sample 1 | schematic | met |
| inl | max 1 uA | 0.105 uA | ss_cold | schematic | met |
| settling | max 10 us | 4.31 us | ss_cold | schematic | met |
| phase_margin | min 55 deg | 68.9 deg | tt | schematic | met |
| noise | max 50 nA | 5.31 nA | ss_cold temp=70 | schematic | met |
| quiescent | max 60 uA | 33.4 uA | tt | schematic | met |
| function_typical | max 4 uA | 2.73 uA | tt | schematic | met |
| function | max 8 uA | 3.7 uA | ss_cold | schematic | met |
| startup | max 50 us | 5.9 us | ss_cold | schematic | met |
| model_agreement | max 0.5 % | no figure | - | - | not measured |
| full_scale_temperature | max 3 % | 3.02 % | ss_cold temp=70 | schematic | missed (stretch) |
| zero_drift | max 0.5 uA | 0.00037 uA | ff_hot | schematic | met (stretch) |
| zero_untrimmed | no limit | -0.00057 uA | tt | schematic | measured (stretch) |
| zero_untrimmed_mean | no limit | 0.0885 uA | tt, mean of 20 samples | schematic | measured (stretch) |
| zero_untrimmed_sigma | no limit | 0.335 uA | tt, sigma of 20 samples | schematic | measured (stretch) |
| mirror_area | no limit | no figure | - | - | not measured (stretch) |

zero_drift is measured on the nominal part, where the zero code stays 0, so it shows only the
drift that no DAC current adds; the mismatch rows at 0 and 70 C show the trimmed parts. The
full-scale temperature stretch row is missed by 0.02 % at ss_cold and 70 C: res_high_po rises
about 2.4 % from 27 to 70 C and no gain compensation is built yet. zero_scale_dac_corners is
the project's own row (see doc/design_review.rst, case Z1). The noise bench also prints the gain
resistors' own share, about 1.3 nA at ss_cold, and checks that no device lowers the .noise total.

Only `SIGNOFF PASS` is signed off. The run ends `SIGNOFF OPEN`, because the parts listed in
`signoff/pending` are not built yet: the behavioural model and its agreement row, the drawn and
extracted output mirror, the model and layout faults, and the runs at the crossings.

## Using it

You need the project's sign-off command `signoff`, ngspice, the SKY130 kit under `$PDK_ROOT`,
and Python 3 with numpy and pytest (`requirements.txt`).

| Command | What it does |
|---|---|
| `make demo` | trims a typical part and prints its full-scale and zero-scale errors and its 25 kHz tracking error, through `signoff sim` |
| `make test` | installs pytest if needed and runs the project's tests (trim solver, measurements, generated and copied netlists) |
| `make signoff` | runs the whole sign-off |
| `make blocks` | runs every block bench at the typical corner |

`.ci/run` installs what the checks use, runs `make test`, runs `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file: `bazvi_bias`, `bazvi_amp`, `bazvi_mirror`, `bazvi_gain`, `bazvi_dac`, and the top cell `bazvi`; the mirror and gain netlists are written by `scripts/gen_mirror.py` and `scripts/gen_gain.py` (`make netlists`), the rest are hand-written |
| `benches/` | one bench for each row; `trimmed.py` serves the rows that need a trimmed part |
| `benches/blocks/` | block benches, run with `signoff sim signoff/bazvi.toml blk_NAME --corner tt` |
| `bazvi/` | trim solver, measurements, trimmed-part bench driver |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design review table, design failures |
