"""Yield record tests"""

import dataclasses
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from bazvi import model as bm  # noqa: E402
from bazvi.trim import GT_RANGE, Z_RANGE  # noqa: E402
from crossings import RecordError  # noqa: E402


def load_script():
    """scripts/yield.py under another name, since yield is a Python keyword."""
    spec = importlib.util.spec_from_file_location("yield_record", ROOT / "scripts" / "yield.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


record = load_script()

TEMPS = (0.0, 27.0, 70.0)
MIRROR_UA = np.array([0.25, 0.75, 5.0, 7.5]) * 1e-6
MIRROR_VOUT = np.array([1.15, 2.15])
LSB = 25e-9


# Synthetic model

def synthetic(temps=TEMPS, ratio=20.0):
    """An ideal converter: R(GT) = 82 k + GT 1.4 k, 25 nA a DAC code, no amplifier error, flat mirrors."""
    codes = np.array(list(GT_RANGE), dtype=float)
    resistance = np.array([(82e3 + 1.4e3 * codes) * (1 + 0.5e-3 * (temp - 27)) for temp in temps])
    gain = bm.GainString(np.array(temps), resistance, resistance.copy())
    levels = np.array([1.0, 1.5, 2.0])
    sink = np.array([[[code * LSB] * levels.size for code in Z_RANGE] for _ in temps])
    dac = bm.ZeroDac(np.array(temps), levels, sink)
    vin = np.array([1.0, 1.5, 2.0])
    amplifier = bm.Amplifier(np.array(temps), vin, np.zeros((len(temps), vin.size)))
    class_ab = bm.ClassAB(np.array([-10e-6, 0.0, 10e-6]), np.array([0.05e-6, 0.75e-6, 0.05e-6]),
                          np.array([0.05e-6, 0.75e-6, 0.05e-6]))
    table = np.full((MIRROR_UA.size, MIRROR_VOUT.size), ratio)
    mirror = bm.Mirror(MIRROR_UA, MIRROR_VOUT, table, table.copy())
    return bm.Model(27.0 if 27.0 in temps else temps[0], gain, dac, amplifier, class_ab, mirror)


def standard(count, seed):
    """count normal values with mean 0 and sample standard deviation 1 exactly."""
    values = np.random.default_rng(seed).standard_normal(count)
    return (values - values.mean()) / values.std(ddof=1)


def zero_draw(**changes):
    return dataclasses.replace(record.Draw(0.0, 0.0, 0.0, np.zeros(len(GT_RANGE)), 0.0, 0.0), **changes)


def flat_spread(**changes):
    """A spread with flat mirror profiles, for applying draws by hand."""
    ones = np.ones((MIRROR_UA.size, MIRROR_VOUT.size))
    spread = record.Spread(20, {"p": (0.002, ones), "n": (0.002, ones)}, 1e-3, "segment", np.full(6, 30.0),
                           np.array([82e3 + 1.4e3 * code for code in GT_RANGE]), 0.05, 1e-12)
    return dataclasses.replace(spread, **changes)


# Sigma extraction

def made_up_samples(count=24, temp=27.0):
    """Samples of the synthetic model at one temperature with known deviations of each part."""
    base = synthetic((temp,))
    known = {"mirror_p": 0.003, "mirror_n": 0.005, "offset": 1.2e-3, "dac_scale": 0.07, "dac_zero": 0.4e-12}
    terms = np.array([90.0, 9.0, 12.0, 17.0, 24.0, 34.0])
    normal = {name: standard(count, index) for index, name in enumerate([*known, *range(6)])}
    # Let the mirror deviation fall with current, as the samples do
    profile = np.array([3.0, 2.4, 1.0, 0.8])[:, None] * np.ones(MIRROR_VOUT.size)
    samples = []
    for index in range(count):
        mirror = dataclasses.replace(
            base.mirror,
            ratio_p=base.mirror.ratio_p * (1 + known["mirror_p"] * normal["mirror_p"][index] * profile),
            ratio_n=base.mirror.ratio_n * (1 + known["mirror_n"] * normal["mirror_n"][index] * profile))
        amplifier = dataclasses.replace(base.amplifier,
                                        error=base.amplifier.error + known["offset"] * normal["offset"][index])
        sink = base.dac.sink * (1 + known["dac_scale"] * normal["dac_scale"][index]) \
            + known["dac_zero"] * normal["dac_zero"][index]
        deviation = record.SEGMENT_MATRIX @ (terms * np.array([normal[term][index] for term in range(6)]))
        gain = dataclasses.replace(base.gain, r_low=base.gain.r_low + deviation, r_high=base.gain.r_high + deviation)
        samples.append(dataclasses.replace(base, mirror=mirror, amplifier=amplifier, gain=gain,
                                           dac=dataclasses.replace(base.dac, sink=sink)))
    return samples, known, terms, profile


def test_sigmas_of_made_up_samples():
    samples, known, terms, profile = made_up_samples()
    spread, per_sample = record.deviations(samples, 27.0)
    assert spread.count == len(samples)
    assert spread.mirror["p"][0] == pytest.approx(known["mirror_p"], rel=2e-2)
    assert spread.mirror["n"][0] == pytest.approx(known["mirror_n"], rel=2e-2)
    assert spread.mirror["p"][1] == pytest.approx(profile, rel=2e-2)
    assert spread.offset == pytest.approx(known["offset"], rel=1e-6)
    assert spread.dac_scale == pytest.approx(known["dac_scale"], rel=2e-2)
    assert spread.dac_zero == pytest.approx(known["dac_zero"], rel=1e-3)
    assert spread.gain_form == "segment"
    assert spread.gain_sigmas == pytest.approx(terms, rel=1e-6)
    assert spread.notes["gain"]["residue"] < 1e-6
    assert set(per_sample) == {"mirror_p", "mirror_n", "offset", "gain", "dac_scale", "dac_zero"}


def test_mirror_profile_leaves_less_than_a_flat_scale():
    samples, *_ = made_up_samples()
    _, _, residue, residue_flat = record.mirror_spread(samples, "p")
    assert residue < 1e-4 * residue_flat


def test_gain_without_segment_structure_is_drawn_per_code():
    samples, *_ = made_up_samples()
    noise = np.random.default_rng(5).standard_normal((len(samples), len(GT_RANGE))) * 1e-3
    scrambled = [dataclasses.replace(one, gain=dataclasses.replace(one.gain, r_low=one.gain.r_low * (1 + row),
                                                                   r_high=one.gain.r_high * (1 + row)))
                 for one, row in zip(samples, noise)]
    form, terms, _, notes = record.gain_spread(scrambled, 27.0)
    assert notes["residue"] > record.SEGMENT_RESIDUE * notes["spread"]
    assert form == "code"
    assert terms.shape == (len(samples), len(GT_RANGE))


def test_one_sample_gives_no_sigma():
    samples, *_ = made_up_samples(count=2)
    with pytest.raises(RecordError, match="2 or more"):
        record.deviations(samples[:1], 27.0)


# Applying a draw

def test_offset_moves_mid_scale_by_the_string_current():
    nominal = synthetic()
    moved = record.apply(nominal, flat_spread(), zero_draw(offset=2e-3))
    for temp in TEMPS:
        resistance = nominal.gain.resistance(13, bm.VREF, temp) + bm.R_SOURCE
        change = moved.middle(13, 0, temp) - nominal.middle(13, 0, temp)
        assert change == pytest.approx(20 * 2e-3 / resistance, rel=1e-6)


def test_mirror_scale_moves_its_own_half():
    nominal = synthetic()
    moved = record.apply(nominal, flat_spread(), zero_draw(mirror_p=0.01))
    high = nominal.iout(bm.VIN_HIGH, 13, 0)
    i_p, _ = nominal.class_ab.halves(nominal.push_current(bm.VIN_HIGH, 13, 0))
    assert moved.iout(bm.VIN_HIGH, 13, 0) - high == pytest.approx(0.01 * 20 * i_p, rel=1e-6)
    # Move the low end by the PMOS half's idle share alone, since the NMOS half drives it
    low_change = moved.iout(bm.VIN_LOW, 13, 0) - nominal.iout(bm.VIN_LOW, 13, 0)
    i_p_low, _ = nominal.class_ab.halves(nominal.push_current(bm.VIN_LOW, 13, 0))
    assert low_change == pytest.approx(0.01 * 20 * i_p_low, rel=1e-6)


def test_gain_deviation_scales_its_code_alone():
    nominal = synthetic()
    gain = np.zeros(len(GT_RANGE))
    gain[12] = 0.01
    moved = record.apply(nominal, flat_spread(), zero_draw(gain=gain))
    for temp in TEMPS:
        assert moved.gain.resistance(12, bm.VREF, temp) == pytest.approx(1.01 * nominal.gain.resistance(12, bm.VREF, temp))
        assert moved.gain.resistance(13, bm.VREF, temp) == pytest.approx(nominal.gain.resistance(13, bm.VREF, temp))


def test_dac_scale_and_zero_move_the_code_current():
    nominal = synthetic()
    moved = record.apply(nominal, flat_spread(), zero_draw(dac_scale=0.1, dac_zero=2e-12))
    for temp in TEMPS:
        assert moved.dac.current(4, bm.VREF, temp) == pytest.approx(4 * LSB * 1.1 + 2e-12, rel=1e-9)
        assert moved.dac.current(0, bm.VREF, temp) == pytest.approx(2e-12, rel=1e-9)
        assert moved.dac.step(temp) == pytest.approx(1.1 * nominal.dac.step(temp), rel=1e-9)


def test_segment_draw_gives_each_code_its_segments():
    spread = flat_spread(gain_sigmas=np.array([0.0, 0.0, 0.0, 0.0, 0.0, 50.0]))
    draw = record.draw_parts(spread, 1, 3)[0]
    # Move only the codes whose segment 4 is open, by the same number of ohms
    ohms = draw.gain * spread.gain_reference
    assert np.allclose(ohms[:16], 0)
    assert np.allclose(ohms[16:], ohms[16])


# Draws

def test_draws_repeat_with_the_seed():
    spread = flat_spread()
    first, again, other = (record.draw_parts(spread, 50, seed) for seed in (11, 11, 12))
    for one, two in zip(first, again):
        assert one.mirror_p == two.mirror_p and one.offset == two.offset and np.array_equal(one.gain, two.gain)
    assert any(one.offset != two.offset for one, two in zip(first, other))


def test_draws_spread_by_the_sigmas():
    spread = flat_spread()
    draws = record.draw_parts(spread, 4000, 1)
    assert np.std([draw.offset for draw in draws]) == pytest.approx(spread.offset, rel=0.05)
    assert np.std([draw.dac_scale for draw in draws]) == pytest.approx(spread.dac_scale, rel=0.05)
    assert np.std([draw.mirror_n for draw in draws]) == pytest.approx(spread.mirror["n"][0], rel=0.05)


# Trims and rows

ROW_FULL = {"name": "full_scale", "figure": "fullscale.fs_error_pct", "max": 2, "unit": "%", "at": {"temp": 27}}
ROW_ZERO = {"name": "zero_scale", "figure": "zeroscale.zs_error_ua", "max": 2, "unit": "uA",
            "at": {"temp": [0, 27, 70]}}


def needs(*rows):
    return {key for row in rows for key in record.row_keys(row, 27.0)}


def test_a_good_part_is_trimmed_and_judged():
    part = record.evaluate(1, synthetic(), zero_draw(), needs(ROW_FULL, ROW_ZERO), 27.0)
    assert not part.refused
    assert part.gt in GT_RANGE and part.zt in Z_RANGE
    assert set(part.figures) == {("fs_error_pct", 27.0), ("zs_error_ua", 0.0), ("zs_error_ua", 27.0),
                                 ("zs_error_ua", 70.0)}
    results = record.judge_rows([ROW_FULL, ROW_ZERO], [part], "tt", 27.0, "tt")
    assert [(result.met, result.missed, result.refused) for result in results] == [(1, 0, 0), (1, 0, 0)]


def test_a_refused_trim_is_counted_as_refused():
    # Halve both mirrors, so that the span at the nominal codes falls below 150 uA
    nominal = synthetic()
    good = record.evaluate(1, nominal, zero_draw(), needs(ROW_FULL), 27.0)
    bad = record.evaluate(2, record.apply(nominal, flat_spread(), zero_draw(mirror_p=-0.5, mirror_n=-0.5)),
                          zero_draw(mirror_p=-0.5, mirror_n=-0.5), needs(ROW_FULL), 27.0)
    assert "refused by the solver" in bad.refused and bad.gt is None and not bad.figures
    results = record.judge_rows([ROW_FULL], [good, bad], "tt", 27.0, "tt")
    assert (results[0].met, results[0].missed, results[0].refused) == (1, 0, 1)
    assert record.part_margin(bad, results) == -np.inf
    assert record.part_margin(good, results) > 0


def test_a_row_held_elsewhere_is_not_binding_here():
    row = dict(ROW_FULL, corners=["ss_cold"], reason="elsewhere")
    assert not record.held_at(row, "tt", "tt")
    assert record.held_at(dict(ROW_FULL, samples=10), "tt", "tt")
    assert not record.held_at(dict(ROW_FULL, samples=10), "ff_hot", "tt")


def test_every_row_is_evaluated_or_has_a_reason():
    with pytest.raises(RecordError, match="neither"):
        record.split_rows({"new_row": {"name": "new_row", "figure": "other.value", "max": 1}})
    evaluated, skipped = record.split_rows(record.load_rows(record.CONFIG))
    assert {row["name"] for row in evaluated} >= {"full_scale", "zero_scale", "inl", "zero_drift"}
    assert "settling" in {row["name"] for row, _ in skipped}


# Model files and runs

def write_model(path, fitted):
    path.mkdir(parents=True, exist_ok=True)
    (path / "model.json").write_text(json.dumps(bm.to_dict(fitted)))


def test_a_model_file_reads_back(tmp_path):
    write_model(tmp_path, synthetic())
    fitted = record.read_model(tmp_path / "model.json")
    assert record.check_temps(fitted, 27.0, TEMPS, tmp_path) is fitted


@pytest.mark.parametrize("text", [None, "", "{", "[1, 2]", '{"temp": 27}', "garbled r_low"])
def test_missing_or_garbled_model_fails(tmp_path, text):
    path = tmp_path / "model.json"
    if text == "garbled r_low":
        data = bm.to_dict(synthetic())
        data["gain"]["r_low"] = [["x"] * 32] * 3
        text = json.dumps(data)
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError):
        record.read_model(path)


def test_a_model_at_another_temperature_fails(tmp_path):
    fitted = synthetic((0.0,))
    with pytest.raises(RecordError, match="not the corner's"):
        record.check_temps(fitted, 27.0, (27.0,), tmp_path)
    with pytest.raises(RecordError, match="expected"):
        record.check_temps(synthetic((0.0, 27.0)), 27.0, TEMPS, tmp_path)


def test_a_sample_without_a_model_is_a_fault(tmp_path):
    base = tmp_path / "spec" / record.SAMPLE_BENCH
    for seed in (1, 3):
        write_model(base / f"tt_sample_{seed}", synthetic((27.0,)))
    (base / "tt_sample_4").mkdir()
    models, faults = record.load_samples(tmp_path, "tt", 3, 27.0)
    assert [seed for seed, _ in models] == [1, 3]
    assert sorted(seed for seed, _ in faults) == [2, 4]
    assert any("no model" in fault for _, fault in faults)


def test_run_faults_from_signoff_output():
    run = record.Run("tt", "nominal", "model", ["signoff"], Path("x"), returncode=1)
    record.read_run(run, "model tt: ngspice: singular matrix; see run.log\nNot a sign-off.")
    assert "singular matrix" in run.fault

    run = record.Run("tt", "nominal", "model", ["signoff"], Path("x"), returncode=1)
    record.read_run(run, "model tt: gain_agreement_pct=0.7, trim_gt=12\n"
                         "row model_agreement, missed: 0.7 % (at most 0.5) at tt\n")
    assert not run.fault and run.verdicts[0][:2] == ("model_agreement", "missed")
    assert run.figures["trim_gt"] == (12.0, 12.0)

    run = record.Run("tt", "samples", "modelblocks", ["signoff"], Path("x"), returncode=1)
    record.read_run(run, "modelblocks tt mismatch: idle_p_ua=0.7..0.8(sigma 0.01)\n")
    assert "exited with 1" in run.fault

    run = record.Run("tt", "samples", "modelblocks", ["signoff"], Path("x"), returncode=0)
    record.read_run(run, "Not a sign-off.\n")
    assert "no summary line" in run.fault


def test_plain_and_sample_summary_lines_are_read_apart():
    run = record.Run("tt", "transistors", "zeroraw", ["signoff"], Path("x"), returncode=0)
    record.read_run(run, "zeroraw tt: zs_raw_ua=-0.0007\nzeroraw tt mismatch: zs_raw_ua=-0.4..0.5(sigma 0.2)\n"
                         "row zero_untrimmed_sigma, measured: 0.2 uA (no limit) at tt, sigma of 20 samples\n")
    assert not run.fault
    run = record.Run("tt", "transistors", "zeroraw", ["signoff"], Path("x"), returncode=1)
    record.read_run(run, "zeroraw tt: zs_raw_ua=-0.0007\nzeroraw tt mismatch: 2 of 20 runs failed: ngspice: "
                         "singular matrix; see x\n")
    assert "singular matrix" in run.fault


def test_transistor_figures_from_the_logs(tmp_path):
    base = tmp_path / "spec" / record.TRANSISTOR_BENCH
    for name, text in (("tt", "zs_raw_ua = -7.0e-04\n"), ("tt_sample_1", "noise\nzs_raw_ua = 2.5e-01\n"),
                       ("tt_sample_2", "zs_raw_ua = nan\n"), ("tt_sample_4", "zs_raw_ua = 1\nzs_raw_ua = 2\n")):
        (base / name).mkdir(parents=True)
        (base / name / "run.log").write_text(text)
    values, faults, nominal = record.transistor_values(tmp_path, "tt", 4)
    assert values == {1: 0.25} and nominal == -7e-4
    assert [label for label, _ in faults] == ["seed 2", "seed 3", "seed 4"]


def test_runs_use_one_core_each_and_their_own_folders():
    runs = record.make_runs(("tt", "ff_hot"), 20, "build/signoff/work/yield")
    assert [run.kind for run in runs] == ["nominal", "nominal", "transistors", "transistors", "samples", "samples"]
    for run in runs:
        assert run.command[run.command.index("-j") + 1] == "1"
        assert run.command[run.command.index("--out") + 1] == f"build/signoff/work/yield/{run.corner}/{run.kind}"
    assert record.samples_asked(runs[4]) == 20 and record.samples_asked(runs[0]) == 0


def test_options_cap_the_cores():
    parser = record.argparse.ArgumentParser()
    assert record.yield_options(parser, []).jobs == record.MOST_CORES
    with pytest.raises(SystemExit):
        record.yield_options(record.argparse.ArgumentParser(), ["-j", "4"])
    with pytest.raises(SystemExit):
        record.yield_options(record.argparse.ArgumentParser(), ["--samples", "1"])


def test_a_failed_corner_stays_in_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "OUTPUT", str(tmp_path / "yield.rst"))
    runs = record.make_runs(("tt",), 2, tmp_path / "work")
    runs[0].fault = "no end after 120 min"
    corner = record.Corner("tt", 27.0, 3.3, runs[0], runs[1], fault="tt/nominal: no model (No such file)")
    options = record.argparse.Namespace(command="test", parts=10, samples=2, seed=1, jobs=1)
    start = record.provenance(record.OUTPUT)
    record.write_record([corner], runs, options, [], 1.0, 1.0, start, "abc1234")
    text = (tmp_path / "yield.rst").read_text()
    assert "no end after 120 min" in text
    assert "tt: not evaluated: tt/nominal: no model" in text


def test_a_run_keeps_its_output(tmp_path):
    run = record.Run("tt", "nominal", "model", ["sh", "-c", "echo 'model tt: a=1'"], tmp_path)
    record.start_run(run)
    assert not run.fault and run.returncode == 0 and run.figures == {"a": (1.0, 1.0)}
    assert "model tt: a=1" in (tmp_path / "sim.log").read_text()


def test_a_run_without_an_end_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "RUN_MINUTES", 0.01)
    run = record.Run("tt", "nominal", "model", ["sh", "-c", "sleep 30"], tmp_path)
    record.start_run(run)
    assert run.fault == "no end after 0.01 min" and run.seconds < 10
