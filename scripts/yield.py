#!/usr/bin/env python3
"""Trimmed yield over mismatch draws"""

import argparse
import concurrent.futures
import dataclasses
import datetime
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi import measure, model as bm  # noqa: E402
from bazvi.trim import GT_RANGE, TrimRefused, Z_RANGE, trim  # noqa: E402
from crossings import (RecordError, corner_table, escape, list_table, literal, parse_summary,  # noqa: E402
                       provenance, provenance_words)
from mismatch import load_rows, margin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bazvi.toml"
LIMITS = "signoff/bazvi.limits.toml"
OUTPUT = "doc/yield.rst"
CORNERS = ("tt", "ss_cold", "ff_hot")
NOMINAL_BENCH = "model"
SAMPLE_BENCH = "modelblocks"
TRANSISTOR_BENCH = "zeroraw"
TRANSISTOR_FIGURE = "zs_raw_ua"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SAMPLES = 20
PARTS = 1000
SEED = 20261225
MOST_CORES = 3
RUN_MINUTES = 120
WORST = 5

# Trim and model conditions
TRIM_TEMP = 27
MODEL_TEMPS = (0, 27, 70)
NOMINAL_CODES = bm.NOMINAL
CHECK_GRID = np.linspace(bm.VIN_LOW, bm.VIN_HIGH, 21)
# Full-scale push-pull current, 100 uA / 20, where the mirror profile is normalised
FULL_SCALE_PUSH = 5e-6

# Segment form of the gain string: R(GT) = base and closed switches + the open segments
SEGMENT_BITS = 5
SEGMENT_MATRIX = np.array([[1.0] + [float((code >> bit) & 1) for bit in range(SEGMENT_BITS)] for code in GT_RANGE])
SEGMENT_NAMES = ["base and closed switches"] + [f"segment {bit} ({2 ** bit} R_U)" for bit in range(SEGMENT_BITS)]
# Take the segment form when it leaves less than this share of the rms deviation unexplained
SEGMENT_RESIDUE = 0.25

# Figures that the model evaluates, by the row's figure
QUANTITIES = {
    "fullscale.fs_error_pct": "full-scale error",
    "zeroscale.zs_error_ua": "abs(IOUT) at 1.5 V",
    "zeroscale.i_mid_ua": "signed IOUT at 1.5 V",
    "inl.inl_ua": "INL over 41 points",
    "zerodrift.drift_ua": "largest change of IOUT at 1.5 V",
}

# Rows that the model cannot evaluate, and why
NOT_EVALUATED = {
    "settling": "the model's loop is fitted for small signals on the nominal and has no large-signal slewing, so "
                "it gives no step response of the loop that a settling row could hold",
    "settling_hot_low_r": "as settling, and the crossing ss_rlow at 70 C is not modelled here",
    "phase_margin": "the model has no open loop",
    "phase_margin_hot_low_r": "as phase_margin, and the crossing ss_rlow at 70 C is not modelled here",
    "noise": "the sample fits hold no noise densities, so every part would carry the nominal's noise",
    "quiescent": "the model holds no supply current",
    "function_typical": "the sample fits hold no loop lag, so every part would carry the nominal's lag and differ "
                        "from the nominal only in its static transfer, which full_scale and inl hold here",
    "function": "as function_typical",
    "startup": "the model has no start-up",
    "model_agreement": "it compares the nominal model with the transistors, not a part; the nominal run prints it "
                       "(table of runs)",
    "tracking_25k": "as function_typical",
    "thd_25k": "as function_typical",
    "zero_untrimmed": "reported without a limit; the population check gives the untrimmed mid-scale IOUT",
    "zero_untrimmed_mean": "as zero_untrimmed",
    "zero_untrimmed_sigma": "as zero_untrimmed",
    "mirror_area": "a size of the layout, not a figure of a part",
    "quiescent_corners": "as quiescent",
    "wake_up": "the model has no power-down or wake-up",
    "wake_up_mismatch": "as wake_up",
    "powerdown_current": "as quiescent, and the model has no power-down",
    "powerdown_output": "the model has no power-down",
    "channel_switch": "the model has no multiplexer and no step response of the loop",
    "overdrive_recovery": "the model has no multiplexer and no large-signal recovery of the loop",
    "channel_crosstalk": "the model has no multiplexer",
    "channel_select": "the model has no multiplexer",
    "amp_headroom": "the model holds no device operating points",
    "gain_trim_dnl": "the draws move the string's segment terms, but the record judges the trimmed transfer, not "
                     "each step; the row holds the steps of the extracted string",
    "zero_trim_dnl": "the draws move only the DAC's scale, which leaves its steps in proportion; the row holds the "
                     "steps of the extracted DAC",
    "gain_area": "as mirror_area",
    "dac_area": "as mirror_area",
}


# Model files

def read_model(path):
    """The model in a run's model.json; RecordError where the file is missing or garbled."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: no model ({error.strerror or error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    try:
        return bm.from_dict(data)
    except (bm.ModelError, TypeError, ValueError, KeyError, AttributeError) as error:
        raise RecordError(f"{path}: not a model ({error})") from None


def check_temps(fitted, corner_temp, temps, path):
    """Refuse a model read at other temperatures than the run should have used."""
    if abs(fitted.temp - corner_temp) > 1e-9:
        raise RecordError(f"{path}: fitted at {fitted.temp:g} C, not the corner's {corner_temp:g} C")
    for name in ("gain", "dac", "amplifier"):
        found = tuple(float(temp) for temp in getattr(fitted, name).temps)
        if len(found) != len(temps) or not np.allclose(found, temps):
            raise RecordError(f"{path}: the {name} table holds {found} C, {tuple(temps)} expected")
    return fitted


def sample_folders(folder, corner, count):
    """Each sample's run folder, by signoff's seed 1 to count, and folders of other seeds."""
    base = Path(folder) / "spec" / SAMPLE_BENCH
    found = {}
    for path in sorted(base.glob(f"{corner}_sample_*")) if base.is_dir() else []:
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match:
            found[int(match[1])] = path
    expected = {seed: base / f"{corner}_sample_{seed}" for seed in range(1, count + 1)}
    return expected, sorted(set(found) - set(expected))


def transistor_figure(log):
    """The untrimmed IOUT at 1.5 V in uA that one transistor run printed; RecordError where it did not."""
    try:
        found = re.findall(rf"(?m)^{TRANSISTOR_FIGURE}\s*=\s*({NUMBER})\s*$", Path(log).read_text())
    except OSError as error:
        raise RecordError(f"{log}: no log ({error.strerror or error})") from None
    if len(found) != 1 or not math.isfinite(float(found[0])):
        raise RecordError(f"{log}: {len(found)} values of {TRANSISTOR_FIGURE}, one expected")
    return float(found[0])


def transistor_values(folder, corner, count):
    """({seed: untrimmed IOUT at 1.5 V in uA}, [(seed, fault)], nominal) of the transistor runs, from their logs."""
    values, faults, nominal = {}, [], None
    base = Path(folder) / "spec" / TRANSISTOR_BENCH
    for seed in range(0, count + 1):
        try:
            value = transistor_figure(base / (f"{corner}_sample_{seed}" if seed else corner) / "run.log")
        except RecordError as error:
            faults.append((f"seed {seed}" if seed else "the nominal run", str(error)))
            continue
        if seed:
            values[seed] = value
        else:
            nominal = value
    return values, faults, nominal


def load_samples(folder, corner, count, corner_temp):
    """([(seed, model)], [(seed, fault)]) of a sample run; a sample without a readable model is a fault."""
    expected, others = sample_folders(folder, corner, count)
    models, faults = [], [(seed, "a run folder of a seed that was not asked for") for seed in others]
    for seed, path in expected.items():
        try:
            log = (path / "command.log").read_text() if (path / "command.log").is_file() else ""
            if "model failed" in log:
                raise RecordError(re.search(r"model failed: .*", log)[0])
            models.append((seed, check_temps(read_model(path / "model.json"), corner_temp, (corner_temp,), path)))
        except RecordError as error:
            faults.append((seed, str(error)))
    return models, faults


# Mismatch spreads

@dataclasses.dataclass(frozen=True)
class Spread:
    """Mismatch sigmas of the model's parts at one corner, from the fitted samples about their mean."""

    count: int
    mirror: dict             # half: (sigma at the full-scale current, profile over the mirror table)
    offset: float            # V
    gain_form: str           # "segment" or "code"
    gain_sigmas: np.ndarray  # ohms for each segment term, or relative for each code
    gain_reference: np.ndarray  # samples' mean R(GT) at V(X) = 1.5 V, ohms
    dac_scale: float         # relative
    dac_zero: float          # A
    notes: dict = dataclasses.field(default_factory=dict)


def sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1)) if values.size > 1 else 0.0


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2))) if values.size else 0.0


def mirror_spread(samples, half):
    """Scale of one half's ratio in each sample and its profile over the table (1 at the full-scale current).

    Returns (scales, profile, residue with the profile, residue of a flat scale), all relative.
    """
    tables = np.array([getattr(fitted.mirror, f"ratio_{half}") for fitted in samples])
    deviation = tables / tables.mean(axis=0) - 1
    flat = deviation.reshape(len(samples), -1)
    grid = samples[0].mirror
    reference = (int(np.argmin(np.abs(grid.current - FULL_SCALE_PUSH))),
                 int(np.argmin(np.abs(grid.vout - bm.LOAD_VOLT))))
    index = np.ravel_multi_index(reference, tables.shape[1:])
    # Take the profile from the first singular vector of the deviations
    _, _, vectors = np.linalg.svd(flat, full_matrices=False)
    profile = vectors[0]
    if not np.any(flat) or abs(profile[index]) < 1e-3 * np.max(np.abs(profile)):
        profile = np.ones(flat.shape[1])
    profile = profile / profile[index]
    scales = flat @ profile / (profile @ profile)
    residue = rms(flat - np.outer(scales, profile))
    residue_flat = rms(flat - flat.mean(axis=1, keepdims=True))
    return scales, profile.reshape(tables.shape[1:]), residue, residue_flat


def offset_spread(samples, temp):
    """Shift of V(X) - VIN at 1.5 V in each sample about the mean, and the rms of the rest of the error curve."""
    curves = np.array([[fitted.amplifier.x(vin, temp) - vin for vin in CHECK_GRID] for fitted in samples])
    middle = int(np.argmin(np.abs(CHECK_GRID - bm.VREF)))
    deviation = curves - curves.mean(axis=0)
    shifts = deviation[:, middle]
    return shifts, rms(deviation - shifts[:, None])


def gain_spread(samples, temp):
    """Deviation of R(GT) at V(X) = 1.5 V in each sample, as segment terms or per code.

    Returns (form, terms, reference, notes), terms in ohms for the segment form and relative per code otherwise.
    """
    resistances = np.array([[fitted.gain.resistance(code, bm.VREF, temp) for code in GT_RANGE] for fitted in samples])
    reference = resistances.mean(axis=0)
    deviation = resistances - reference
    # Fit the base with its closed switches and each binary segment to every sample
    terms, *_ = np.linalg.lstsq(SEGMENT_MATRIX, deviation.T, rcond=None)
    notes = {"residue": rms(deviation.T - SEGMENT_MATRIX @ terms), "spread": rms(deviation),
             "code_sigmas": np.std(deviation / reference, axis=0, ddof=1)}
    if notes["residue"] <= SEGMENT_RESIDUE * notes["spread"]:
        return "segment", terms.T, reference, notes
    return "code", deviation / reference, reference, notes


def dac_spread(samples, temp):
    """Relative scale of the DAC table and shift of its zero-code current at X = 1.5 V in each sample.

    Returns (scales, zero shifts in A, rms relative residue of the codes about a common scale).
    """
    zero = np.array([fitted.dac.current(0, bm.VREF, temp) for fitted in samples])
    steps = np.array([fitted.dac.step(temp) for fitted in samples])
    scales = steps / steps.mean() - 1
    codes = [code for code in Z_RANGE if code != 0]
    table = np.array([[fitted.dac.current(code, bm.VREF, temp) for code in codes] for fitted in samples]) - zero[:, None]
    relative = table / table.mean(axis=0) - 1
    return scales, zero - zero.mean(), rms(relative - scales[:, None])


def deviations(samples, temp):
    """Every sample's deviations, and the spread that they give."""
    if len(samples) < 2:
        raise RecordError(f"{len(samples)} usable sample{'s' * (len(samples) != 1)}: a sigma needs 2 or more")
    grids = {(tuple(fitted.mirror.current), tuple(fitted.mirror.vout)) for fitted in samples}
    if len(grids) != 1:
        raise RecordError("the samples' mirror tables are on different grids")
    mirror, notes = {}, {}
    per_sample = {}
    for half in "pn":
        scales, profile, residue, residue_flat = mirror_spread(samples, half)
        mirror[half] = (sigma(scales), profile)
        per_sample[f"mirror_{half}"] = scales
        notes[f"mirror_{half}"] = {"residue": residue, "residue_flat": residue_flat, "profile": profile}
    shifts, residue = offset_spread(samples, temp)
    per_sample["offset"] = shifts
    notes["offset"] = {"residue": residue}
    form, terms, reference, notes["gain"] = gain_spread(samples, temp)
    per_sample["gain"] = terms[:, 0] if form == "segment" else terms.mean(axis=1)
    scales, zero, residue = dac_spread(samples, temp)
    per_sample["dac_scale"], per_sample["dac_zero"] = scales, zero
    notes["dac"] = {"residue": residue}
    spread_of = Spread(len(samples), mirror, sigma(shifts), form, np.std(terms, axis=0, ddof=1), reference,
                       sigma(scales), sigma(zero), notes)
    return spread_of, per_sample


def largest_correlation(per_sample):
    """(first, second, r) of the two deviations that correlate most across the samples, or None."""
    names = [name for name, values in per_sample.items() if sigma(values) > 0]
    best = None
    for first_index, first in enumerate(names):
        for second in names[first_index + 1:]:
            value = float(np.corrcoef(per_sample[first], per_sample[second])[0, 1])
            if best is None or abs(value) > abs(best[2]):
                best = (first, second, value)
    return best


def idle_correlation(samples, temp):
    """(r, sigma of each term, sigma of their sum) of the offset's and the mirror halves' parts of the untrimmed
    mid-scale IOUT over the samples, in A.

    At VIN = 1.5 V and the nominal codes, the offset adds N V_os / (R + R_S) and the halves add
    (N_P - N_N) I_idle, so a correlation between the two shows in the samples' untrimmed spread.
    """
    offset, mirror = [], []
    gt, zt = NOMINAL_CODES
    for fitted in samples:
        i_x = fitted.push_current(bm.VREF, gt, zt, temp)
        offset.append(fitted.output(i_x) - fitted.output(0.0))
        mirror.append(fitted.output(0.0))
    offset, mirror = np.array(offset), np.array(mirror)
    if sigma(offset) == 0 or sigma(mirror) == 0:
        return None
    return float(np.corrcoef(offset, mirror)[0, 1]), sigma(offset), sigma(mirror), sigma(offset + mirror)


def mean_shift(samples, nominal, spread, temp):
    """Samples' mean against the nominal model at the corner's temperature, in sigmas of each part."""
    mirror = {}
    for half in "pn":
        ratio = np.mean([fitted.mirror.ratio(half, FULL_SCALE_PUSH, bm.LOAD_VOLT) for fitted in samples])
        mirror[half] = ratio / nominal.mirror.ratio(half, FULL_SCALE_PUSH, bm.LOAD_VOLT) - 1
    offset = (np.mean([fitted.amplifier.x(bm.VREF, temp) for fitted in samples]) - nominal.amplifier.x(bm.VREF, temp))
    gt = NOMINAL_CODES[0]
    gain = spread.gain_reference[gt] / nominal.gain.resistance(gt, bm.VREF, temp) - 1
    step = np.mean([fitted.dac.step(temp) for fitted in samples]) / nominal.dac.step(temp) - 1
    zero = np.mean([fitted.dac.current(0, bm.VREF, temp) for fitted in samples]) - nominal.dac.current(0, bm.VREF, temp)
    code_sigma = spread.notes["gain"]["code_sigmas"][gt]
    return {"mirror_p": (mirror["p"], spread.mirror["p"][0]), "mirror_n": (mirror["n"], spread.mirror["n"][0]),
            "offset": (offset, spread.offset), "gain": (gain, code_sigma), "dac_scale": (step, spread.dac_scale),
            "dac_zero": (zero, spread.dac_zero)}


# Draws

@dataclasses.dataclass(frozen=True)
class Draw:
    """One part's deviations from the nominal model."""

    mirror_p: float    # relative, at the full-scale current
    mirror_n: float
    offset: float      # V, at V(X)
    gain: np.ndarray   # relative deviation of R(GT) for each code
    dac_scale: float   # relative
    dac_zero: float    # A


def draw_parts(spread, count, seed):
    """count draws from independent normal deviations with the spread's sigmas, reproducible by seed."""
    terms = spread.gain_sigmas.size
    normal = np.random.default_rng(seed).standard_normal((count, 5 + terms))
    draws = []
    for row in normal:
        gain_terms = row[5:] * spread.gain_sigmas
        if spread.gain_form == "segment":
            gain = SEGMENT_MATRIX @ gain_terms / spread.gain_reference
        else:
            gain = gain_terms
        draws.append(Draw(row[0] * spread.mirror["p"][0], row[1] * spread.mirror["n"][0], row[2] * spread.offset,
                          gain, row[3] * spread.dac_scale, row[4] * spread.dac_zero))
    return draws


def apply(nominal, spread, draw):
    """The nominal model with one draw's deviations, the same at every temperature."""
    mirror = nominal.mirror
    for half, value in (("p", draw.mirror_p), ("n", draw.mirror_n)):
        profile = spread.mirror[half][1]
        table = getattr(mirror, f"ratio_{half}")
        if profile.shape != table.shape:
            raise RecordError(f"the samples' mirror table has shape {profile.shape}, the nominal's {table.shape}")
        mirror = dataclasses.replace(mirror, **{f"ratio_{half}": table * (1 + value * profile)})
    scale = 1 + np.asarray(draw.gain)[None, :]
    gain = dataclasses.replace(nominal.gain, r_low=nominal.gain.r_low * scale, r_high=nominal.gain.r_high * scale)
    amplifier = dataclasses.replace(nominal.amplifier, error=nominal.amplifier.error + draw.offset)
    sink = nominal.dac.sink
    zero = sink[:, [0 - Z_RANGE.start], :]
    dac = dataclasses.replace(nominal.dac, sink=sink + draw.dac_scale * (sink - zero) + draw.dac_zero)
    return dataclasses.replace(nominal, gain=gain, dac=dac, amplifier=amplifier, mirror=mirror)


# Parts

@dataclasses.dataclass
class Part:
    """One drawn part, its codes or the solver's refusal, and its figures."""

    number: int
    draw: Draw = None
    gt: int = None
    zt: int = None
    refused: str = ""
    figures: dict = dataclasses.field(default_factory=dict)   # (quantity, temp): value
    check: dict = dataclasses.field(default_factory=dict)     # trimmed at the corner's temperature


def trim_at(part_model, temp):
    """The production trim through the model at one temperature; returns Step or raises TrimRefused."""
    return trim(lambda gt, zt, vin: part_model.iout(vin, gt, zt, temp=temp))


def figures_of(part_model, gt, zt, needs):
    """The figures that the rows need at these codes, as {(quantity, temp): value}."""
    middles, found = {}, {}

    def middle(temp):
        if temp not in middles:
            middles[temp] = part_model.middle(gt, zt, temp)
        return middles[temp]

    for quantity, temp in sorted(needs, key=str):
        if quantity == "fs_error_pct":
            found[(quantity, temp)] = part_model.full_scale_error(gt, zt, temp) * 100
        elif quantity == "zs_error_ua":
            found[(quantity, temp)] = abs(middle(temp)) * 1e6
        elif quantity == "i_mid_ua":
            found[(quantity, temp)] = middle(temp) * 1e6
        elif quantity == "inl_ua":
            found[(quantity, temp)] = part_model.inl(gt, zt, temp) * 1e6
        elif quantity == "drift_ua":
            reference = middle(TRIM_TEMP)
            found[(quantity, temp)] = max(abs(middle(other) - reference) for other in (0, 70)) * 1e6
        else:
            raise RecordError(f"the model has no figure {quantity}")
    return found


def check_figures(part_model, temp):
    """Untrimmed and trimmed figures at one temperature, trimmed there too, for the population check."""
    found = {}
    try:
        found["untrimmed_ua"] = part_model.middle(*NOMINAL_CODES, temp) * 1e6
        step = trim_at(part_model, temp)
        found["mid_ua"] = part_model.middle(step.gt, step.zt, temp) * 1e6
        found["fs_error_pct"] = part_model.full_scale_error(step.gt, step.zt, temp) * 100
        found["inl_ua"] = part_model.inl(step.gt, step.zt, temp) * 1e6
    except (TrimRefused, bm.ModelError, measure.MeasureError) as error:
        found["refused"] = str(error)
    return found


def evaluate(number, part_model, draw, needs, corner_temp):
    """Trim one part at 27 C through the model and read the figures at its codes; a refusal is kept."""
    part = Part(number, draw)
    try:
        step = trim_at(part_model, TRIM_TEMP)
        part.gt, part.zt = step.gt, step.zt
        part.figures = figures_of(part_model, step.gt, step.zt, needs)
    except TrimRefused as error:
        part.refused = f"refused by the solver: {error}"
    except (bm.ModelError, measure.MeasureError) as error:
        part.refused = f"the model cannot read the part: {error}"
    part.check = check_figures(part_model, corner_temp)
    return part


# Rows

@dataclasses.dataclass
class RowResult:
    """One row at one corner: its figures over the parts."""

    row: dict
    held: bool
    keys: list
    met: int = 0
    missed: int = 0
    refused: int = 0
    worst: float = None
    worst_part: int = None
    statistic: tuple = None   # (mean - 3 sigma, mean + 3 sigma) for a 3sigma row


def row_keys(row, corner_temp):
    """(quantity, temp) pairs that one row needs at a corner."""
    quantity = row["figure"].rpartition(".")[2]
    temps = row.get("at", {}).get("temp", corner_temp)
    temps = temps if isinstance(temps, list) else [temps]
    return [(quantity, float(temp)) for temp in temps]


def typical_corner(corners):
    """The corner that signoff gives a sample row without corners: typical process, typical resistors."""
    for name, entry in corners.items():
        if entry.get("process") == "tt" and "res" not in entry and "cap" not in entry:
            return name
    raise RecordError(f"{LIMITS} has no typical corner")


def held_at(row, corner, typical):
    if row.get("corners"):
        return corner in row["corners"]
    return corner == typical if row.get("samples") else True


def split_rows(rows):
    """(evaluated, not evaluated) rows; a row that is in neither table is an error, never a skip."""
    evaluated, skipped = [], []
    for name, row in rows.items():
        if row.get("figure") in QUANTITIES and row.get("statistic", "worst") in ("worst", "3sigma"):
            evaluated.append(row)
        elif name in NOT_EVALUATED:
            skipped.append((row, NOT_EVALUATED[name]))
        else:
            raise RecordError(f"the row {name} is neither evaluated by the model nor listed with a reason")
    return evaluated, skipped


def part_value(row, part, keys):
    """The worst of a row's figures on one part."""
    values = [part.figures[key] for key in keys]
    return min(values, key=lambda value: margin(value, row.get("min"), row.get("max")))


def judge_rows(rows, parts, corner, corner_temp, typical):
    """Each row's count of parts that meet, miss or were refused, and its worst part."""
    results = []
    for row in rows:
        keys = row_keys(row, corner_temp)
        result = RowResult(row, held_at(row, corner, typical), keys)
        trimmed = [part for part in parts if not part.refused]
        result.refused = len(parts) - len(trimmed)
        if row.get("statistic", "worst") == "3sigma":
            values = np.array([part_value(row, part, keys) for part in trimmed])
            if values.size > 1:
                mean, spread = float(values.mean()), sigma(values)
                result.statistic = (mean - 3 * spread, mean + 3 * spread)
                result.worst = max(result.statistic, key=abs)
            results.append(result)
            continue
        for part in trimmed:
            value = part_value(row, part, keys)
            if margin(value, row.get("min"), row.get("max")) >= 0:
                result.met += 1
            else:
                result.missed += 1
            if result.worst is None or margin(value, row.get("min"), row.get("max")) < margin(
                    result.worst, row.get("min"), row.get("max")):
                result.worst, result.worst_part = value, part.number
        results.append(result)
    return results


def part_margin(part, results):
    """Least margin of a part over the binding rows held here, as a share of each limit; refused is -inf."""
    if part.refused:
        return -math.inf
    shares = []
    for result in results:
        row = result.row
        if row.get("stretch") or not result.held or row.get("statistic", "worst") != "worst":
            continue
        limit = row.get("max", row.get("min"))
        shares.append(margin(part_value(row, part, result.keys), row.get("min"), row.get("max")) / abs(limit))
    return min(shares, default=math.inf)


def missed_rows(part, results):
    """Names of the rows held here that a trimmed part misses, stretch ones marked."""
    names = []
    for result in results:
        row = result.row
        if not result.held or row.get("statistic", "worst") != "worst" or part.refused:
            continue
        if margin(part_value(row, part, result.keys), row.get("min"), row.get("max")) < 0:
            names.append(row["name"] + " (stretch)" * bool(row.get("stretch")))
    return names


# Runs

@dataclasses.dataclass
class Run:
    """One signoff sim run and what it left."""

    corner: str
    kind: str
    bench: str
    command: list
    folder: Path
    seconds: float = 0.0
    returncode: int = None
    fault: str = ""
    verdicts: list = dataclasses.field(default_factory=list)
    figures: dict = dataclasses.field(default_factory=dict)


def make_runs(corners, samples, work):
    """The nominal whole fit, the untrimmed transistor samples and the sample fits of each corner, longest first."""
    runs = []
    for kind, bench, count in (("nominal", NOMINAL_BENCH, 0), ("transistors", TRANSISTOR_BENCH, samples),
                               ("samples", SAMPLE_BENCH, samples)):
        for corner in corners:
            folder = Path(work) / corner / kind
            command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(count), "-j", "1",
                       "--out", str(folder)]
            runs.append(Run(corner, kind, bench, command, ROOT / folder))
    return runs


def read_run(run, text):
    """The fault of a finished run from signoff's summary line, or from an exit that no missed row explains."""
    run.verdicts = re.findall(r"(?m)^row (\w+), ([^:]*): (.*)$", text)
    # Read each summary line alone, since a run of samples and a plain run print one each
    lines = [line for line in text.splitlines() if line.startswith(run.bench + " ")]
    if not lines:
        run.fault = f"signoff printed no summary line for {run.bench}"
    for line in lines:
        try:
            run.figures |= parse_summary(line, run.bench)
        except RecordError as error:
            run.fault = str(error) or "no figures"
    missed = [name for name, status, _ in run.verdicts if status.split()[0] not in ("met", "measured")]
    if run.returncode != 0 and not run.fault and not missed:
        last = [line for line in text.splitlines() if line.strip()]
        run.fault = f"signoff sim exited with {run.returncode}: {last[-1] if last else 'no output'}"
    return run


def start_run(run):
    """Run one signoff sim to its end, keeping its output in the run folder."""
    print(f"yield: {run.kind} at {run.corner}: {' '.join(run.command)}", flush=True)
    start = time.monotonic()
    try:
        # Start each run in its own process group, so that a time-out ends its simulators too
        process = subprocess.Popen(run.command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
        try:
            text, _ = process.communicate(timeout=RUN_MINUTES * 60)
            run.returncode = process.returncode
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            text, _ = process.communicate()
            run.fault = f"no end after {RUN_MINUTES} min"
    except OSError as error:
        text, run.fault = "", f"signoff could not start: {error}"
    run.seconds = time.monotonic() - start
    if run.folder.is_dir():
        (run.folder / "sim.log").write_text(text)
    if not run.fault:
        read_run(run, text)
    state = f"failed: {run.fault}" if run.fault else "ran"
    print(f"yield: {run.kind} at {run.corner} {state} in {run.seconds / 60:.1f} min", flush=True)
    return run


# Corners

@dataclasses.dataclass
class Corner:
    """Everything found at one corner."""

    name: str
    temp: float
    vdd: float
    nominal_run: Run
    sample_run: Run
    transistor_run: Run = None
    fault: str = ""
    transistors: dict = dataclasses.field(default_factory=dict)
    nominal_transistor: float = None
    transistor_faults: list = dataclasses.field(default_factory=list)
    samples: list = dataclasses.field(default_factory=list)
    sample_faults: list = dataclasses.field(default_factory=list)
    spread: Spread = None
    correlation: tuple = None
    idle: tuple = None
    shift: dict = None
    nominal_part: Part = None
    parts: list = dataclasses.field(default_factory=list)
    sample_checks: list = dataclasses.field(default_factory=list)
    results: list = dataclasses.field(default_factory=list)
    seconds: float = 0.0


def study(corner, rows, typical, parts, seed):
    """Spreads, draws, trims and row counts at one corner; a fault stops the corner and is kept."""
    start = time.monotonic()
    if corner.transistor_run is not None:
        corner.transistors, corner.transistor_faults, corner.nominal_transistor = transistor_values(
            corner.transistor_run.folder, corner.name, samples_asked(corner.transistor_run))
    try:
        corner.samples, corner.sample_faults = load_samples(corner.sample_run.folder, corner.name,
                                                            samples_asked(corner.sample_run), corner.temp)
        nominal = check_temps(read_model(corner.nominal_run.folder / "spec" / NOMINAL_BENCH / corner.name / "model.json"),
                              corner.temp, MODEL_TEMPS, corner.nominal_run.folder)
        fitted = [model for _, model in corner.samples]
        corner.spread, per_sample = deviations(fitted, corner.temp)
        corner.correlation = largest_correlation(per_sample)
        corner.idle = idle_correlation(fitted, corner.temp)
        corner.shift = mean_shift(fitted, nominal, corner.spread, corner.temp)

        # Trim the nominal part and every drawn one
        needs = {key for row in rows for key in row_keys(row, corner.temp)}
        zero = Draw(0.0, 0.0, 0.0, np.zeros(len(GT_RANGE)), 0.0, 0.0)
        corner.nominal_part = evaluate(0, nominal, zero, needs, corner.temp)
        for number, draw in enumerate(draw_parts(corner.spread, parts, seed), 1):
            corner.parts.append(evaluate(number, apply(nominal, corner.spread, draw), draw, needs, corner.temp))
        corner.sample_checks = [(seed_of, check_figures(model, corner.temp)) for seed_of, model in corner.samples]
        corner.results = judge_rows(rows, corner.parts, corner.name, corner.temp, typical)
    except RecordError as error:
        corner.fault = str(error)
    except Exception as error:  # noqa: BLE001
        # Keep an analysis crash as the corner's fault, so that the simulations' record is still written
        corner.fault = f"the analysis failed: {type(error).__name__}: {error}"
    corner.seconds = time.monotonic() - start
    return corner


def samples_asked(run):
    return int(run.command[run.command.index("--samples") + 1])


# Record

def number(value, digits=4):
    return "none" if value is None or (isinstance(value, float) and not math.isfinite(value)) else f"{value:.{digits}g}"


def signed(value, digits=3):
    return f"{value:+.{digits}g}"


def share(count, total):
    return f"{count} ({100 * count / total:.1f} %)" if total else "none"


def limit_words(row):
    parts = [f"at least {row['min']:g}"] if "min" in row else []
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def where_words(row, corner):
    """The temperatures and supply at which the model reads a row's figure."""
    temps = sorted({temp for _, temp in row_keys(row, corner.temp)})
    words = f"{QUANTITIES[row['figure']]} at " + ", ".join(f"{temp:g}" for temp in temps) + " C"
    if row["figure"] == "zerodrift.drift_ua":
        words = f"{QUANTITIES[row['figure']]} from 27 C to 0 or 70 C"
    words += f", {corner.vdd:g} V"
    if "vdd" in row.get("at", {}):
        words += " (the row asks for " + ", ".join(f"{vdd:g}" for vdd in row["at"]["vdd"]) + " V)"
    return words


def draw_words(draw, gt):
    gain = f"R({gt}) {signed(draw.gain[gt] * 100)} %" if gt is not None else \
        f"R(13) {signed(draw.gain[NOMINAL_CODES[0]] * 100)} %"
    return (f"mirror P {signed(draw.mirror_p * 100)} %, N {signed(draw.mirror_n * 100)} %; offset "
            f"{signed(draw.offset * 1e3)} mV; {gain}; DAC step {signed(draw.dac_scale * 100)} %, zero "
            f"{signed(draw.dac_zero * 1e12)} pA")


def figure_words(part, corner):
    if part.refused:
        return escape(part.refused)
    keys = sorted(part.figures, key=lambda key: (key[0], key[1]))
    words = []
    for quantity, temp in keys:
        name, unit = {"fs_error_pct": ("full scale", "%"), "zs_error_ua": ("zero scale", "uA"),
                      "i_mid_ua": ("IOUT(1.5 V)", "uA"), "inl_ua": ("INL", "uA"),
                      "drift_ua": ("drift", "uA")}[quantity]
        place = "" if quantity == "drift_ua" else f" at {temp:g} C"
        words.append(f"{name}{place} {number(part.figures[(quantity, temp)], 3)} {unit}")
    return "; ".join(words)


def codes_words(part):
    return "refused" if part.refused else f"GT {part.gt}, ZT {part.zt:+d}"


def run_words(run):
    if run.fault:
        return "failed: " + escape(run.fault)
    words = "ran"
    if run.verdicts:
        words += "; " + "; ".join(escape(f"row {name}, {status}: {text}") for name, status, text in run.verdicts)
    return words


def spread_rows(corner):
    """Lines of the spread table of one corner."""
    spread, notes, shift = corner.spread, corner.spread.notes, corner.shift
    count = spread.count

    def mean_words(key, scale, unit):
        value, one = shift[key]
        return f"{signed(value * scale)} {unit}" + (f" ({value / one:+.2f} sigma)" if one else "")

    rows = []
    for half, name in (("p", "PMOS"), ("n", "NMOS")):
        profile = notes[f"mirror_{half}"]["profile"]
        currents = corner.samples[0][1].mirror.current
        along = ", ".join(f"{profile[index].mean():.2f} at {currents[index] * 1e6:g} uA" for index in range(len(currents)))
        rows.append([f"mirror {name} half, N = I(IOUT) / I(push-pull)",
                     f"one scale a sample, with the profile over the push-pull current taken from the samples' first "
                     f"singular vector, 1 at 5 uA: {along}",
                     f"{spread.mirror[half][0] * 100:.3f} % at 5 uA",
                     f"{notes[f'mirror_{half}']['residue'] * 100:.3f} % (a flat scale leaves "
                     f"{notes[f'mirror_{half}']['residue_flat'] * 100:.3f} %)",
                     mean_words(f"mirror_{half}", 100, "%")])
    rows.append(["amplifier offset, V(X) - VIN", "shift at VIN = 1.5 V, added to the whole error curve",
                 f"{spread.offset * 1e3:.3f} mV", f"{notes['offset']['residue'] * 1e3:.4f} mV",
                 mean_words("offset", 1e3, "mV")])
    code_sigmas = notes["gain"]["code_sigmas"]
    if spread.gain_form == "segment":
        segments = np.linalg.lstsq(SEGMENT_MATRIX, spread.gain_reference, rcond=None)[0]
        terms = "; ".join(f"{name} {sig:.1f} ohm ({100 * sig / abs(value):.3f} %)"
                          for name, sig, value in zip(SEGMENT_NAMES, spread.gain_sigmas, segments))
        how = ("deviation of R(GT) at V(X) = 1.5 V fitted in each sample as the base with its closed switches plus "
               "each open binary segment (32 codes, 6 terms), drawn term by term: " + terms)
    else:
        how = "relative deviation of R(GT) at V(X) = 1.5 V, drawn code by code"
    rows.append([f"gain string R(GT), {spread.gain_form} form", how,
                 f"{code_sigmas.min() * 100:.3f} to {code_sigmas.max() * 100:.3f} % over the codes",
                 f"{notes['gain']['residue']:.3g} ohm of {notes['gain']['spread']:.3g} ohm rms",
                 mean_words("gain", 100, "%") + " at GT 13"])
    rows.append(["DAC step", "relative scale of (I_Z(z) - I_Z(0)) over the table, from the mean step at X = 1.5 V",
                 f"{spread.dac_scale * 100:.2f} %", f"{notes['dac']['residue'] * 100:.2f} % of each code's current",
                 mean_words("dac_scale", 100, "%")])
    rows.append(["DAC zero-code current", "shift of I_Z(0) at X = 1.5 V, added at every code",
                 f"{spread.dac_zero * 1e12:.3f} pA", "none", mean_words("dac_zero", 1e12, "pA")])
    return [[escape(cell) for cell in row] for row in rows], count


def mean_sigma(values, unit):
    values = np.asarray(values, dtype=float)
    return f"{number(float(values.mean()), 3)} / {number(sigma(values), 3)} {unit}" if values.size > 1 else "none"


def population_rows(corner):
    """Mean and sigma of the transistor samples, the fitted samples and the drawn parts, at the corner's temperature."""
    rows = []
    for key, words, unit in (("untrimmed_ua", "IOUT at 1.5 V, GT 13, z 0 (untrimmed)", "uA"),
                             ("mid_ua", "IOUT at 1.5 V, trimmed", "uA"),
                             ("fs_error_pct", "full-scale error, trimmed", "%"),
                             ("inl_ua", "INL, trimmed", "uA")):
        cells = [escape(words), mean_sigma(list(corner.transistors.values()), unit) if key == "untrimmed_ua" else "not run"]
        for checks in ([check for _, check in corner.sample_checks], [part.check for part in corner.parts]):
            cells.append(mean_sigma([check[key] for check in checks if key in check], unit))
        rows.append(cells)
    refused = [sum("refused" in check for check in checks) for checks in
               ([check for _, check in corner.sample_checks], [part.check for part in corner.parts])]
    rows.append(["refused by the solver", "not run", str(refused[0]), str(refused[1])])
    return rows


def seed_difference(corner):
    """(correlation, rms difference in uA, count) of the fitted and the transistor untrimmed IOUT, seed by seed."""
    fitted = {seed: check["untrimmed_ua"] for seed, check in corner.sample_checks if "untrimmed_ua" in check}
    seeds = sorted(set(fitted) & set(corner.transistors))
    if len(seeds) < 3:
        return None, None, len(seeds)
    first, second = np.array([fitted[seed] for seed in seeds]), np.array([corner.transistors[seed] for seed in seeds])
    return float(np.corrcoef(first, second)[0, 1]), rms(first - second), len(seeds)


def population_words(corner):
    """How the drawn parts' untrimmed spread compares with the transistors', and what would explain it."""
    transistors = sigma(list(corner.transistors.values()))
    drawn = sigma([part.check["untrimmed_ua"] for part in corner.parts if "untrimmed_ua" in part.check])
    if len(corner.transistors) < 2 or not transistors:
        return ""
    words = f"At {corner.name} the drawn parts' untrimmed IOUT spreads {drawn / transistors:.2f} times as much as " \
            "the transistors'."
    value, difference, count = seed_difference(corner)
    if count >= 3:
        words += (f" Seed by seed, the fitted samples and the transistors correlate with r = {value:+.2f} "
                  f"({difference:.3f} uA rms apart over {count} seeds).")
    if corner.idle:
        fitted, offset, mirror, _ = corner.idle
        offset, mirror = offset * 1e6, mirror * 1e6
        needed = (transistors ** 2 - offset ** 2 - mirror ** 2) / (2 * offset * mirror)
        words += (f" With the fitted spreads of the offset's part ({offset:.3f} uA) and the mirror halves' part "
                  f"({mirror:.3f} uA), the transistors' spread needs the two to correlate with r = {needed:+.2f}"
                  + (" (beyond -1, so the fitted spreads are too large)" if needed < -1 else "")
                  + f", where the fitted samples give {fitted:+.2f}.")
    return words


def write_record(corners, runs, options, rows_skipped, seconds, sim_seconds, start, short):
    end = provenance(OUTPUT)
    start = dict(start, commit=short)
    lines = [f".. Generated by scripts/yield.py ({options.command}); do not edit.", "",
             "Trimmed yield over mismatch", "===========================", "",
             "Bazvi turns VIN into IOUT = 20 ((V(X) - VREF) / R(GT) + z x 25 nA), and you trim each part once at "
             "27 C with the production solver in ``bazvi/trim.py``. This record estimates the share of parts that "
             f"meet each row after that trim. At each of the corners {', '.join(CORNERS)} it draws "
             f"{options.parts} parts from the mismatch sigmas that the block benches measure on fixed-seed samples, "
             "trims each through the behavioural model ``bazvi/model.py``, and evaluates every row that the model can "
             "evaluate at the codes the solver programs.", "",
             provenance_words(options.command, "scripts/yield.py", start, end)
             + f" It took {seconds / 60:.1f} min, of which the simulations took {sim_seconds / 60:.1f} min on at most "
             f"{options.jobs} core{'s' * (options.jobs != 1)}, with one core for each signoff sim run.", ""]

    # Show how to run it
    lines += ["Running it", "----------", "",
              "You run ``make yield`` (``python3 scripts/yield.py``) from the project's root. It takes about half an "
              "hour on three cores, writes this file, and exits non-zero when a simulation, a model file or a corner "
              "fails, or when the circuit's files change while it runs; the yields themselves never fail it.", ""]
    lines += list_table("Options", ["Option", "Default", "What it sets"], [
        ["``-j``", str(MOST_CORES), f"cores, one for each signoff sim run, at most {MOST_CORES}"],
        ["``--samples``", str(SAMPLES), "mismatch samples fitted at each corner"],
        ["``--parts``", str(PARTS), "parts drawn at each corner"],
        ["``--seed``", str(SEED), "seed of the draws"],
        ["``--work``", "build/signoff/work/yield", "folder of the runs, one for each corner and kind"],
        ["``--command``", "make yield", "the command named above"]])

    # Describe the method
    lines += ["How it is made", "--------------", "",
              f"1. ``signoff sim {CONFIG} {NOMINAL_BENCH} --corner C --samples 0`` fits the whole model of corner C at "
              "0, 27 and 70 C, at the corner's supply, and compares it with the transistors "
              "(``benches/model.py``).",
              f"2. ``signoff sim {CONFIG} {SAMPLE_BENCH} --corner C --samples {options.samples}`` fits the static "
              f"transfer alone to each of {options.samples} mismatch samples (signoff's seeds 1 to "
              f"{options.samples}) at the corner's temperature.",
              "3. The script measures the sigma of each model part about the samples' mean (next section), and draws "
              f"{options.parts} parts with ``numpy.random.default_rng({options.seed})``: independent normal "
              "deviations, applied to the nominal whole model of the corner at every temperature. The same seed "
              "serves each corner, so part k has the same standard normal draws at every corner.",
              "4. It trims each part with ``bazvi.trim.trim`` on read(GT, z, VIN) = IOUT of the part at 27 C, and "
              "reads the rows' figures at the trimmed codes. A part that the solver refuses meets no row and is "
              "listed by number.",
              f"5. ``signoff sim {CONFIG} {TRANSISTOR_BENCH} --corner C --samples {options.samples}`` reads the "
              "untrimmed IOUT at 1.5 V of the whole converter on the transistors, nominal and at the same seeds, "
              "to check the drawn population against (population check).", "",
              "Note that the model holds its blocks at the corner's supply (tt 3.3 V, ss_cold 3.0 V, ff_hot 3.6 V), "
              "so each part is trimmed at 27 C on that supply, not at 3.3 V as in production, and full_scale is read "
              "on that supply alone, not at 3.0 and 3.6 V. Note also that each deviation is measured at the corner's "
              "temperature and applied unchanged at 0, 27 and 70 C, so the yield does not see how mismatch itself "
              "moves with temperature (an offset that drifts, for one), which the zero_drift and zero_scale rows at "
              "other temperatures would feel. The class-AB split of the idle current is kept at the nominal's: it "
              "moves IOUT only through the difference of the two mirror halves, a second-order term.", "",
              f"Each sigma is the sample standard deviation over the usable samples (at most {options.samples}), so "
              f"it is itself uncertain by about {100 / math.sqrt(2 * (options.samples - 1)):.0f} % (one sigma).", ""]

    # List the runs
    lines += ["Runs", "----", ""]
    table = []
    for run in runs:
        table.append([run.corner, literal(" ".join(run.command)), f"{run.seconds / 60:.1f} min", run_words(run)])
    lines += list_table("signoff sim runs", ["Corner", "Command", "Time", "Result"], table)
    agreement = []
    for corner in corners:
        figures = corner.nominal_run.figures
        cells = [corner.name]
        for name, unit in (("gain_agreement_pct", "%"), ("model_fs_error_pct", "%"), ("transistor_fs_error_pct", "%"),
                           ("model_i_mid_ua", "uA"), ("transistor_i_mid_ua", "uA"), ("trim_gt", ""), ("trim_zt", "")):
            value = figures.get(name)
            cells.append(f"{number(value[0], 4)} {unit}".strip() if value else "none")
        agreement.append(cells)
    lines += list_table("The nominal model against the transistors, from each nominal run (trimmed at 27 C and "
                        "3.3 V on the transistors)",
                        ["Corner", "Gain agreement", "Model full-scale error", "Transistor full-scale error",
                         "Model IOUT(1.5 V)", "Transistor IOUT(1.5 V)", "GT", "ZT"], agreement)

    # Give the spreads
    lines += ["Sigmas", "------", "",
              "Each part of the model varies as below. The residue is what the drawn form leaves unexplained in the "
              "samples (rms); the last column is the samples' mean against the nominal model, which the draws "
              "leave out, since they are centred on the nominal.", ""]
    for corner in corners:
        if corner.spread is None:
            lines += [f"{corner.name}: no sigmas, since the corner failed: {escape(corner.fault)}", ""]
            continue
        table, count = spread_rows(corner)
        lines += list_table(f"Sigmas at {corner.name}, {corner.temp:g} C and {corner.vdd:g} V, from {count} samples",
                            ["Part", "How it is measured and drawn", "Sigma", "Residue", "Samples' mean - nominal"],
                            table)
        if corner.correlation:
            first, second, value = corner.correlation
            lines += [f"The two deviations that correlate most over the {count} samples are {escape(first)} and "
                      f"{escape(second)}, r = {value:+.2f}; the draws take every part as independent.", ""]
        if corner.idle:
            value, offset, mirror, both = corner.idle
            lines += [f"In the fitted samples, the untrimmed mid-scale IOUT that the offset gives (sigma "
                      f"{offset * 1e6:.3f} uA) and the one that the mirror halves give at idle (sigma {mirror * 1e6:.3f} "
                      f"uA) correlate with r = {value:+.2f}, so together they spread by {both * 1e6:.3f} uA.", ""]
        if corner.sample_faults:
            lines += [f"{len(corner.sample_faults)} sample{'s' * (len(corner.sample_faults) != 1)} gave no model: "
                      + "; ".join(f"seed {seed}: {escape(fault)}" for seed, fault in corner.sample_faults) + ".", ""]

    # Give the yields
    lines += ["Yield", "-----", "",
              "Each row counts the parts whose figure meets its limit at every temperature it names. A refused part "
              "meets no row. Worst is the worst figure over the trimmed parts, with the part's number. The last line "
              "counts the parts that meet every binding row held at that corner.", ""]
    for corner in corners:
        if corner.fault:
            lines += [f"{corner.name}: not evaluated: {escape(corner.fault)}", ""]
            continue
        total = len(corner.parts)
        table = []
        for result in corner.results:
            row = result.row
            kind = "stretch" if row.get("stretch") else "binding"
            held = "yes" if result.held else "no"
            if result.statistic is not None:
                low, high = result.statistic
                table.append([literal(row["name"]), kind, held, escape(where_words(row, corner)),
                              escape(limit_words(row)) + " (3 sigma)", f"mean - 3 sigma {low:.3f}, mean + 3 sigma "
                              f"{high:.3f}", "population", share(result.refused, total), number(result.worst, 3)])
                continue
            table.append([literal(row["name"]), kind, held, escape(where_words(row, corner)), escape(limit_words(row)),
                          share(result.met, total), share(result.missed, total), share(result.refused, total),
                          f"{number(result.worst, 3)} (part {result.worst_part})" if result.worst_part else "none"])
        every = sum(part_margin(part, corner.results) >= 0 for part in corner.parts)
        refused = sum(bool(part.refused) for part in corner.parts)
        table.append(["every binding row held here", "binding", "yes", "", "", share(every, total),
                      share(total - every - refused, total), share(refused, total), ""])
        lines += list_table(f"Rows at {corner.name} over {total} parts",
                            ["Row", "Kind", "Held at this corner", "Read", "Limit", "Met", "Missed", "Refused",
                             "Worst"], table)
        nominal = corner.nominal_part
        lines += [f"The nominal part at {corner.name} trims to {codes_words(nominal)}: {figure_words(nominal, corner)}.",
                  ""]

    # Check the draws against the transistors and the samples
    lines += ["Population check", "----------------", "",
              "You can hold the drawn parts against the transistors and against the fitted samples here. The "
              f"transistor column is the whole converter at signoff's seeds 1 to {options.samples} "
              f"(``{TRANSISTOR_BENCH}``), read untrimmed at the corner. The fitted samples and the drawn parts are "
              "trimmed here at the corner's own temperature, since the sample fits hold no other, and read there. "
              "Each cell is mean / sigma.", "",
              "Note that ngspice draws a sample's mismatch in the order in which a deck lists its devices (two decks "
              "of res_high_po strips with one sample's header gave the first strip of each the same value, whatever "
              "its name). Each block deck of a sample therefore gives a device another draw than the converter's "
              "deck does, so a fitted sample is not the transistor part of the same seed. Each block's own spread "
              "is unaffected, but the draws, which take the blocks as independent, lose any correlation that the "
              "converter holds between its blocks. The trim cancels the untrimmed IOUT to within half a DAC step "
              "whatever its spread, so the rows judged after the trim feel such a loss mainly through the zero code "
              "that the solver picks.", ""]
    for corner in corners:
        if corner.fault:
            continue
        lines += list_table(f"Populations at {corner.name}, {corner.temp:g} C",
                            ["Figure", f"{len(corner.transistors)} transistor samples",
                             f"{len(corner.sample_checks)} fitted samples", f"{len(corner.parts)} drawn parts"],
                            population_rows(corner))
        lines += [population_words(corner), ""] if population_words(corner) else []
        if corner.transistor_faults:
            lines += [f"{len(corner.transistor_faults)} transistor sample"
                      f"{'s' * (len(corner.transistor_faults) != 1)} gave no figure: "
                      + "; ".join(f"{label}: {escape(fault)}" for label, fault in corner.transistor_faults) + ".", ""]

    # List the worst parts
    lines += ["Worst parts", "-----------", "",
              f"The {WORST} trimmed parts with the least margin over the binding rows held at each corner, as a share "
              "of each limit. Draws are each part's deviations from the nominal model; R is given at the trimmed "
              "code.", ""]
    for corner in corners:
        if corner.fault:
            continue
        trimmed = sorted((part for part in corner.parts if not part.refused),
                         key=lambda part: (part_margin(part, corner.results), part.number))[:WORST]
        table = [[str(part.number), f"{100 * part_margin(part, corner.results):.1f} %", escape(draw_words(part.draw, part.gt)),
                  codes_words(part), figure_words(part, corner)] for part in trimmed]
        lines += list_table(f"Worst parts at {corner.name}", ["Part", "Least margin", "Draws", "Codes", "Figures"],
                            table)

    # List every refused part and every missed row
    lines += ["Refused parts and missed rows", "-----------------------------", ""]
    for corner in corners:
        if corner.fault:
            continue
        table = []
        for part in corner.parts:
            missed = missed_rows(part, corner.results)
            if part.refused or missed:
                table.append([str(part.number), escape(draw_words(part.draw, part.gt)), codes_words(part),
                              escape(", ".join(missed)) if missed else "refused", figure_words(part, corner)])
        if table:
            lines += list_table(f"Every part at {corner.name} that the solver refused or that misses a row held there",
                                ["Part", "Draws", "Codes", "Rows missed", "Figures"], table)
        else:
            lines += [f"At {corner.name} the solver trimmed every part, and every part meets every row held there.",
                      ""]

    # List the rows left out
    lines += ["Rows not evaluated", "------------------", ""]
    table = [[literal(row["name"]), "stretch" if row.get("stretch") else "binding", escape(reason)]
             for row, reason in rows_skipped]
    lines += list_table("Rows that the model cannot evaluate", ["Row", "Kind", "Reason"], table)
    (ROOT / OUTPUT).write_text("\n".join(lines).rstrip() + "\n")
    return end["digest"] != start["digest"]


# Options

def yield_options(parser, arguments):
    """The records' options (cores, run folder, command), with this record's cap of cores, and its own."""
    parser.add_argument("-j", "--jobs", type=int, default=MOST_CORES,
                        help=f"cores, one for each signoff sim run, at most {MOST_CORES}")
    parser.add_argument("--work", default="build/signoff/work/yield", help="folder for signoff's runs")
    parser.add_argument("--command", default="make yield", help="the command to name in the record")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples fitted at each corner")
    parser.add_argument("--parts", type=int, default=PARTS, help="parts drawn at each corner")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the parts' draws")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= MOST_CORES:
        parser.error(f"--jobs takes 1 to {MOST_CORES}")
    if options.samples < 2:
        parser.error("--samples takes 2 or more")
    if options.parts < 1:
        parser.error("--parts takes 1 or more")
    return options


def short_commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git cannot name the commit: {error}") from None


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw mismatch parts, trim them through the model, and write "
                                                 "doc/yield.rst.")
    options = yield_options(parser, arguments)
    work = Path(options.work)

    # Read the rows and corners
    rows, corners_found = load_rows(CONFIG), corner_table(LIMITS)
    if missing := [name for name in CORNERS if name not in corners_found]:
        raise RecordError(f"{LIMITS} has no corner {', '.join(missing)}")
    evaluated, skipped = split_rows(rows)
    order = list(load_rows(LIMITS))
    evaluated.sort(key=lambda row: (bool(row.get("stretch")), order.index(row["name"]) if row["name"] in order else len(order)))
    typical = typical_corner(corners_found)

    # Run the fits, one core for each run
    before, commit = provenance(OUTPUT), short_commit()
    start = time.monotonic()
    print(f"yield: {datetime.datetime.now():%H:%M} start, {options.samples} samples a corner, {options.jobs} "
          f"core{'s' * (options.jobs != 1)}, in {work}", flush=True)
    runs = make_runs(CORNERS, options.samples, work)
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        runs = list(pool.map(start_run, runs))
    sim_seconds = time.monotonic() - start

    # Study each corner
    by_kind = {(run.corner, run.kind): run for run in runs}
    corners = []
    for name in CORNERS:
        entry = corners_found[name]
        corner = Corner(name, float(entry["temp"]), float(entry["vdd"]), by_kind[(name, "nominal")],
                        by_kind[(name, "samples")], by_kind[(name, "transistors")])
        study(corner, evaluated, typical, options.parts, options.seed)
        state = f"failed: {corner.fault}" if corner.fault else \
            f"{sum(part_margin(part, corner.results) >= 0 for part in corner.parts)} of {len(corner.parts)} parts meet " \
            "every binding row held there"
        print(f"yield: {name}: {state} ({corner.seconds:.0f} s)", flush=True)
        corners.append(corner)
    seconds = time.monotonic() - start

    # Write the record
    moved = write_record(corners, runs, options, skipped, seconds, sim_seconds, before, commit)
    failed = [run for run in runs if run.fault] + [corner for corner in corners
                                                   if corner.fault or corner.sample_faults or corner.transistor_faults]
    print(f"yield: wrote {OUTPUT} in {seconds / 60:.1f} min; {len(failed)} failed run{'s' * (len(failed) != 1)} or "
          "corner" + "s" * (len(failed) != 1), flush=True)
    if moved:
        print("yield: the circuit files changed during the run, so the record mixes versions", flush=True)
    return 1 if failed or moved else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        print(f"yield: {error}", flush=True)
        sys.exit(1)
