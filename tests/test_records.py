"""Crossing and mismatch record tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402
import mismatch  # noqa: E402
from crossings import Criterion, RecordError  # noqa: E402


@pytest.fixture(autouse=True)
def progress(request, capsys):
    with capsys.disabled():
        print(f"\nrecords: {request.node.name}", flush=True)
    yield


# Summary lines of signoff sim

GAIN_LINE = ("blk_gain ss_cold temp=70.0 vdd=3.6: r_gt0_k=94.922, r_gt31_k=144.57, monotonic=1, "
             "ron_max_ohm=51.745, r_u_k=1.6017, vcn=1.4593..1.4601, ugf=2.2568e+05..7.369e+05(sigma 3e4), tset=none")


def test_summary_known_answer():
    figures = crossings.parse_summary("noise before\n" + GAIN_LINE + "\nNot a sign-off. Schematic of bazvi_gain", "blk_gain")
    assert figures["r_gt0_k"] == (94.922, 94.922)
    assert figures["ron_max_ohm"] == (51.745, 51.745)
    assert figures["vcn"] == (1.4593, 1.4601)
    assert figures["ugf"] == (2.2568e5, 7.369e5)
    assert figures["tset"] is None
    assert len(figures) == 8


def test_summary_keeps_the_count_of_unlisted_figures():
    figures = crossings.parse_summary("blk_amp tt: a=1, b=-2e-3 and 4 more", "blk_amp")
    assert figures["a"] == (1.0, 1.0) and figures["b"] == (-0.002, -0.002)
    assert "4 figures" in figures["..."]


def test_summary_of_a_crashed_run_fails_with_its_fault():
    with pytest.raises(RecordError, match="ngspice: singular matrix"):
        crossings.parse_summary("blk_gain tt: ngspice: singular matrix; see run.log", "blk_gain")


@pytest.mark.parametrize("text", ["", "SIGNOFF ERROR: at.temp takes numbers", "blk_gain tt:",
                                  "blk_gain tt: a=1\nblk_gain ff_hot: a=2", "blk_gain tt: a=1, b=1.2.3",
                                  "blk_gain tt: a=1, b=x..y"])
def test_summary_missing_or_garbled_fails(text):
    with pytest.raises(RecordError):
        crossings.parse_summary(text, "blk_gain")


def test_value_not_finite_is_no_value():
    assert crossings.parse_value("nan") is None
    assert crossings.parse_value("inf") is None
    assert crossings.parse_value("-0.5") == (-0.5, -0.5)


# Criteria

def test_criterion_bounds_on_both_sides():
    window = Criterion("b", ("x",), low=0.7, high=1.5)
    assert window.holds((0.7, 1.5))
    assert not window.holds((0.69, 1.0))
    assert not window.holds((1.0, 1.51))
    assert Criterion("b", ("x",), low=0.1).holds((0.1, 0.1))
    assert not Criterion("b", ("x",), high=50).holds((50.1, 50.1))


def test_judge_by_name_and_pattern(monkeypatch):
    monkeypatch.setattr(crossings, "CRITERIA", [Criterion("m", ("p_unit_margin", "*_margin"), low=0.1, unit="V")])
    judged = crossings.judge("m", {"p_unit_margin": (0.2, 0.2), "n_cascode_margin": (0.05, 0.05), "p_unit_ua": (6.0, 6.0)})
    verdicts = {name: passed for _, name, _, passed, _ in judged}
    assert verdicts == {"p_unit_margin": True, "n_cascode_margin": False}


def test_judge_fails_an_absent_or_empty_figure(monkeypatch):
    monkeypatch.setattr(crossings, "CRITERIA", [Criterion("m", ("p_unit_margin", "*_margin"), low=0.1)])
    judged = crossings.judge("m", {"other": (1.0, 1.0)})
    assert [(name, passed, note) for _, name, _, passed, note in judged] == [
        ("p_unit_margin", False, "not printed"), ("*_margin", False, "not printed")]
    judged = crossings.judge("m", {"p_unit_margin": None})
    assert [(name, passed, note) for _, name, _, passed, note in judged] == [("p_unit_margin", False, "no value")]


def test_switch_ratio_known_answer_and_missing_input():
    figures = {"ron_max_ohm": (61.0, 61.0), "r_u_k": (1.22, 1.22)}
    crossings.add_derived("blk_gain", figures)
    assert figures["ron_per_r_u"][0] == pytest.approx(0.05)
    figures = {"ron_max_ohm": (61.0, 61.0), "r_u_k": None}
    crossings.add_derived("blk_gain", figures)
    assert figures["ron_per_r_u"] is None


# Crossing table

def test_listed_crossings_are_new_and_known():
    corners = crossings.corner_table(crossings.LIMITS)
    crossings.check_crossings(corners)
    assert len(crossings.CROSSINGS) == 16
    assert {name for name, *_ in crossings.CROSSINGS} == set(corners)


def test_every_block_bench_is_run_or_listed(monkeypatch):
    crossings.check_benches(crossings.CONFIG)
    with monkeypatch.context() as patch:
        patch.delitem(crossings.NOT_RUN, "blk_amp_loop")
        with pytest.raises(RecordError, match="blk_amp_loop"):
            crossings.check_benches(crossings.CONFIG)
    monkeypatch.setitem(crossings.NOT_RUN, "blk_gone", "absent")
    with pytest.raises(RecordError, match="blk_gone"):
        crossings.check_benches(crossings.CONFIG)


def test_held_or_unknown_crossing_is_refused(monkeypatch):
    corners = {"tt": {"temp": 27, "vdd": 3.3}, "ss_cold": {"temp": 0, "vdd": 3.0}}
    for table in ([("ss_cold", 0, 3.0, "held")], [("sf", 0, 3.0, "unknown")], [("tt", 0, 3.0, "a"), ("tt", 0, 3.0, "b")]):
        monkeypatch.setattr(crossings, "CROSSINGS", table)
        with pytest.raises(RecordError):
            crossings.check_crossings(corners)


# Large-signal recovery

def large_run(corner, **figures):
    run = crossings.Run("overrange", corner, 0, 3.6, figures={name: (value, value) for name, value in figures.items()},
                        held=True)
    run.judged = crossings.judge("overrange", run.figures)
    return run


def test_large_signal_return_that_never_settles_fails():
    good = large_run("ss_cold", back_from_2v1_us=4.9, back_from_0v9_us=4.1, step_us=4.9)
    # A return held at a wrong level reads its whole 30 us window
    dead = large_run("ff_rhigh", back_from_2v1_us=30.0, back_from_0v9_us=4.1, step_us=4.9)
    assert not good.failed and dead.failed
    text = "\n".join(crossings.large_signal([good, dead]))
    assert "30 FAIL" in text and "ff_rhigh" in text
    assert "met every criterion" in text and "fails 1" in text


def test_large_signal_missing_figure_fails():
    assert large_run("ss_cold", back_from_2v1_us=4.9, step_us=4.9).failed


def test_large_signal_without_runs_says_so():
    assert "holds no run" in "\n".join(crossings.large_signal([]))


# Places in values.csv

def test_place_known_answer():
    assert mismatch.parse_where("ff_hot temp=0.0 sample 3") == ("ff_hot", {"temp": 0.0}, 3)
    assert mismatch.parse_where("ss_cold temp=27.0 vdd=3.6 sample 12") == ("ss_cold", {"temp": 27.0, "vdd": 3.6}, 12)
    assert mismatch.parse_where("tt sample 1") == ("tt", {}, 1)


@pytest.mark.parametrize("text", ["ff_hot temp=0.0", "ff_hot temp=cold sample 3", "", "ss_cold, 3sigma of 3 samples"])
def test_garbled_place_fails(text):
    with pytest.raises(RecordError):
        mismatch.parse_where(text)


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_values_known_answer(tmp_path):
    path = write_values(tmp_path, ["zero_scale,ss_cold temp=0.0,0.001,uA,schematic",
                                   "zero_scale_mismatch,ss_cold temp=0.0 sample 2,0.07,uA,schematic",
                                   "zero_scale_mismatch,ss_cold temp=0.0 sample 1,0.35,uA,schematic",
                                   "zero_scale_mismatch,ss_cold temp=70.0 sample 1,nan,uA,schematic"])
    found = mismatch.read_values(path, "zero_scale_mismatch")
    assert found == {("ss_cold", (("temp", 0.0),)): {1: 0.35, 2: 0.07}, ("ss_cold", (("temp", 70.0),)): {1: "nan"}}


def test_values_garbled_or_missing_fail(tmp_path):
    with pytest.raises(RecordError):
        mismatch.read_values(write_values(tmp_path, ["zero_scale_mismatch,ss_cold temp=0.0 sample 1,0.3,uA,schematic",
                                                     "zero_scale_mismatch,ss_cold temp=0.0 sample 1,0.4,uA,schematic"]),
                             "zero_scale_mismatch")
    (tmp_path / "short.csv").write_text("row,value\nzero_scale_mismatch,0.3\n")
    with pytest.raises(RecordError):
        mismatch.read_values(tmp_path / "short.csv", "zero_scale_mismatch")
    with pytest.raises(OSError):
        mismatch.read_values(tmp_path / "absent.csv", "zero_scale_mismatch")


# Population statistics

def test_population_known_answer():
    found = mismatch.population({1: 1.0, 2: 3.0, 3: 2.0}, 3, None, 2.5)
    assert found["worst"] == 3.0 and found["worst_sample"] == 2
    assert found["mean"] == pytest.approx(2.0)
    assert found["sigma"] == pytest.approx(1.0)
    assert found["failing"] == [(2, 3.0, "beyond the limit")]


def test_population_worst_in_both_orders_and_sides():
    assert mismatch.population({1: 3.0, 2: 1.0}, 2, None, 5)["worst_sample"] == 1
    assert mismatch.population({1: 1.0, 2: 3.0}, 2, None, 5)["worst_sample"] == 2
    assert mismatch.population({1: 3.0, 2: 1.0}, 2, 0.5, None)["worst_sample"] == 2
    assert mismatch.population({1: 1.0, 2: 3.0}, 2, 0.5, None)["worst_sample"] == 1


def test_population_fails_missing_and_garbled_samples():
    found = mismatch.population({1: 0.5, 3: "nan", 7: 0.2}, 3, None, 2)
    assert [(sample, note) for sample, _, note in found["failing"]] == [
        (2, "no figure"), (3, "not a number: nan"), (7, "not a sample of this run")]
    assert found["count"] == 2
    empty = mismatch.population({}, 2, None, 2)
    assert empty["worst"] is None and empty["sigma"] is None and len(empty["failing"]) == 2


def test_margin_each_side():
    assert mismatch.margin(1.5, None, 2) == pytest.approx(0.5)
    assert mismatch.margin(1.5, 2, None) == pytest.approx(-0.5)
    assert mismatch.margin(1.5, 1.0, 1.6) == pytest.approx(0.1)


# Rows

def test_rows_found_through_the_include():
    rows = mismatch.load_rows(mismatch.CONFIG)
    for name in mismatch.ROWS:
        assert rows[name]["samples"] >= 2
    assert mismatch.conditions({"at": {"temp": [0, 70]}}) == {"temp": [0.0, 70.0]}
    assert mismatch.conditions({"at": {"temp": 27}}) == {"temp": [27.0]}
    assert mismatch.conditions({}) == {}


# Provenance

def test_record_says_when_the_circuit_moved():
    start = {"commit": "a" * 40, "dirty": False, "date": "2026-01-01", "digest": "1"}
    quiet = crossings.provenance_words("make crossings", "scripts/crossings.py", start, dict(start))
    assert "a" * 40 in quiet and "clean work tree" in quiet and "changed while it ran" not in quiet
    moved = crossings.provenance_words("make crossings", "scripts/crossings.py", start, start | {"digest": "2", "commit": "b" * 40})
    assert "changed while it ran" in moved and "b" * 40 in moved
    assert "uncommitted changes" in crossings.provenance_words("x", "y", start | {"dirty": True}, start | {"dirty": True})


# IB_AMP at the hot low-resistor crossing

def bias_run(corner, temp, vdd, value, held=False):
    return crossings.Run("blk_bias", corner, temp, vdd, figures={"i_amp_ua": (value, value)}, held=held)


def test_bias_hot_low_r_inside_window():
    runs = [bias_run("ss_rlow", 70, 3.0, 1.84), bias_run("ss_rlow", 70, 3.6, 1.80), bias_run("ss_cold", 0, 3.0, 1.22, True)]
    text = " ".join(crossings.bias_hot_low_r(runs))
    assert "1.84 uA at ss_rlow 70 C 3.0 V" in text and "inside the window" in text
    assert "1.22 uA (ss_cold 0 C 3.0 V (held))" in text and "1.84 uA (ss_rlow 70 C 3.0 V)" in text


def test_bias_hot_low_r_outside_window():
    text = " ".join(crossings.bias_hot_low_r([bias_run("ss_rlow", 70, 3.0, 2.33)]))
    assert "outside the window" in text


def test_bias_hot_low_r_without_figure():
    run = crossings.Run("blk_bias", "ss_rlow", 70, 3.0, fault="ngspice: singular matrix")
    assert "cannot say" in " ".join(crossings.bias_hot_low_r([run]))
