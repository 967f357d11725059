"""Solver check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import solver_check  # noqa: E402
from crossings import RecordError  # noqa: E402

bench = solver_check.bench


# Grids of readings

def reading(span, middle, zs=0.001):
    return {"span_ua": span, "mid_ua": middle, "fs_pct": abs(span / 2 - 100), "zs_ua": zs}


def grid_around(gt, zt, spans, steps=0.5, offset=0.0):
    """A 3x3 grid whose span depends on GT alone and whose midpoint rises by steps with ZT."""
    return {(one_gt, one_zt): reading(spans[one_gt - gt + 1], offset + (one_zt - zt) * steps)
            for one_gt in (gt - 1, gt, gt + 1) for one_zt in (zt - 1, zt, zt + 1)}


def test_code_names():
    assert bench.code_name(14, 0) == "g14_z0"
    assert bench.code_name(14, -1) == "g14_zm1"
    assert bench.code_name(0, 15) == "g0_z15"


def test_neighbours_stay_in_range():
    assert bench.neighbours(0, range(0, 32)) == [0, 1]
    assert bench.neighbours(31, range(0, 32)) == [30, 31]
    assert bench.neighbours(-15, range(-15, 16)) == [-15, -14]
    assert bench.neighbours(5, range(0, 32)) == [4, 5, 6]


def test_code_figures_known_answer():
    figures = bench.code_figures(-101e-6, 0.2e-6, 100.5e-6)
    assert figures["span_ua"] == pytest.approx(201.5)
    assert figures["mid_ua"] == pytest.approx(-0.25)
    assert figures["fs_pct"] == pytest.approx(1.0)
    assert figures["zs_ua"] == pytest.approx(0.2)


def test_best_agrees_with_a_good_trim():
    grid = grid_around(12, 0, spans=(205.2, 202.2, 199.5), offset=-0.006)
    assert bench.pick_best(grid, 12, 0) == (12, 0)


def test_best_gain_is_the_span_nearest_the_target():
    grid = grid_around(12, 0, spans=(205.2, 202.9, 201.2))
    assert bench.pick_best(grid, 12, 0) == (13, 0)


def test_best_zero_is_picked_at_the_best_gain():
    grid = grid_around(12, 3, spans=(205.0, 203.0, 201.1), offset=0.1)
    grid[(13, 2)]["mid_ua"] = -0.05
    grid[(12, 2)]["mid_ua"] = -0.4
    assert bench.pick_best(grid, 12, 3) == (13, 2)


def test_best_tie_keeps_the_solver_code():
    grid = grid_around(12, 0, spans=(200.0, 202.0, 199.0), offset=0.25)
    grid[(12, -1)]["mid_ua"] = -0.25
    assert bench.pick_best(grid, 12, 0) == (12, 0)


def test_best_at_the_range_ends():
    grid = {(gt, zt): reading(span, 0.5 * (zt + 15) - 0.2) for gt, span in ((30, 203.0), (31, 200.6)) for zt in (-15, -14)}
    assert bench.pick_best(grid, 31, -15) == (31, -15)


def test_best_refuses_a_missing_reading():
    grid = grid_around(12, 0, spans=(205.2, 202.2, 199.5))
    del grid[(13, 0)]
    with pytest.raises(ValueError, match="GT = 13, ZT = 0"):
        bench.pick_best(grid, 12, 0)


# Printed output of the bench

def printed(grid, solver, best=None, **changes):
    """What the bench prints for a grid, with its own progress lines among the figures."""
    best = best or bench.pick_best(grid, *solver)
    lines = ["solvercheck: trimming at 27 C and 3.3 V, then reading the neighbouring codes there",
             "read GT = 13, ZT = 0: -99.737 uA at 1.0 V, 99.725 uA at 2.0 V",
             f"trimmed to GT = {solver[0]}, ZT = {solver[1]} after 2 pairs of readings"]
    figures = {f"{bench.code_name(*code)}_{key}": values[key] for code, values in grid.items() for key in bench.CODE_FIGURES}
    figures |= {"solver_gt": solver[0], "solver_zt": solver[1], "best_gt": best[0], "best_zt": best[1],
                "solver_is_best": int(solver == best), "solver_fs_error_pct": grid[solver]["fs_pct"],
                "solver_zs_error_ua": grid[solver]["zs_ua"], "best_fs_error_pct": grid[best]["fs_pct"],
                "best_zs_error_ua": grid[best]["zs_ua"]}
    figures |= changes
    lines += [f"{name} = {value:.6g}" for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


GRID = grid_around(12, 0, spans=(205.184, 202.225, 199.462), offset=-0.00626)


def test_figures_known_answer():
    figures = solver_check.parse_figures(printed(GRID, (12, 0)))
    assert figures["solver_gt"] == 12 and figures["best_zt"] == 0
    assert figures["g11_zm1_span_ua"] == pytest.approx(205.184)
    assert figures["g12_z0_mid_ua"] == pytest.approx(-0.00626)
    assert len(figures) == 9 * 4 + 9


def test_check_known_answer():
    check = solver_check.read_check(solver_check.parse_figures(printed(GRID, (12, 0))))
    assert check["solver"] == (12, 0) and check["best"] == (12, 0) and check["agree"]
    assert sorted(check["grid"]) == [(gt, zt) for gt in (11, 12, 13) for zt in (-1, 0, 1)]
    assert check["errors"]["solver_fs_error_pct"] == pytest.approx(GRID[(12, 0)]["fs_pct"], rel=1e-5)


def test_check_of_a_solver_that_misses():
    grid = grid_around(12, 0, spans=(205.2, 202.9, 201.2))
    check = solver_check.read_check(solver_check.parse_figures(printed(grid, (12, 0))))
    assert check["best"] == (13, 0) and not check["agree"]


@pytest.mark.parametrize("line", ["solver_gt = nan", "solver_gt = inf", "solver_gt = 1.2.3", "solver_gt = twelve",
                                  "solver_gt ="])
def test_garbled_figure_fails(line):
    with pytest.raises(RecordError, match="cannot read"):
        solver_check.parse_figures(printed(GRID, (12, 0)) + line + "\n")


def test_repeated_figure_fails():
    with pytest.raises(RecordError, match="twice"):
        solver_check.parse_figures("best_gt = 12\nbest_gt = 12\n")


@pytest.mark.parametrize("name", ["solver_gt", "best_zt", "solver_is_best", "best_zs_error_ua", "g13_z1_span_ua",
                                  "g11_zm1_zs_ua"])
def test_missing_figure_fails(name):
    with pytest.raises(RecordError, match="no figure"):
        solver_check.read_check(solver_check.parse_figures(printed(GRID, (12, 0), **{name: None})))


def test_empty_output_fails():
    with pytest.raises(RecordError, match="no figure"):
        solver_check.read_check(solver_check.parse_figures(""))


@pytest.mark.parametrize("changes, words", [
    ({"best_gt": 13}, "grid gives"),
    ({"solver_is_best": 0}, "solver_is_best"),
    ({"solver_fs_error_pct": 0.1}, "differs"),
    ({"solver_gt": 12.5}, "no code"),
    ({"solver_zt": 16}, "no code"),
    ({"g14_z0_span_ua": 197.0}, "no code around"),
])
def test_inconsistent_output_fails(changes, words):
    with pytest.raises(RecordError, match=words):
        solver_check.read_check(solver_check.parse_figures(printed(GRID, (12, 0), **changes)))


def test_summary_line_must_match_the_log():
    figures = solver_check.parse_figures(printed(GRID, (12, 0)))
    solver_check.check_summary("solvercheck tt: g11_zm1_span_ua=205.18, solver_gt=12 and 43 more\n", figures)
    with pytest.raises(RecordError, match="bench's log"):
        solver_check.check_summary("solvercheck tt: g11_zm1_span_ua=205.5\n", figures)
    with pytest.raises(RecordError):
        solver_check.check_summary("Not a sign-off.\n", figures)


# Runs through a stand-in for signoff

def fake_signoff(monkeypatch, tmp_path, stdout, returncode=0, log=None):
    def run(command, **_):
        folder = Path(command[command.index("--out") + 1])
        corner = command[command.index("--corner") + 1]
        if log is not None:
            (folder / "spec" / "solvercheck" / corner).mkdir(parents=True)
            (folder / "spec" / "solvercheck" / corner / "command.log").write_text(log)
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    monkeypatch.setattr(solver_check.subprocess, "run", run)


def test_run_reads_the_log(monkeypatch, tmp_path):
    stdout = "solvercheck tt: g11_zm1_span_ua=205.18 and 44 more\nNot a sign-off. Schematic of bazvi_bias; runs in x\n"
    fake_signoff(monkeypatch, tmp_path, stdout, log=printed(GRID, (12, 0)))
    result = solver_check.run_corner("tt", tmp_path)
    assert not result["fault"] and result["check"]["agree"] and result["pairs"] == 2
    assert result["netlists"] == "Schematic of bazvi_bias"


def test_failed_run_keeps_its_reason(monkeypatch, tmp_path):
    stdout = "solvercheck ss_cold: the command of bench solvercheck exited with 1: solvercheck failed: span 300 uA\n"
    fake_signoff(monkeypatch, tmp_path, stdout, returncode=1, log="solvercheck failed: span 300 uA\n")
    result = solver_check.run_corner("ss_cold", tmp_path)
    assert result["check"] is None and "span 300 uA" in result["fault"]


def test_missing_log_fails(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, tmp_path, "solvercheck tt: solver_gt=12\n")
    result = solver_check.run_corner("tt", tmp_path)
    assert result["check"] is None and "cannot read the bench's log" in result["fault"]


def test_missing_trim_line_fails(monkeypatch, tmp_path):
    log = "\n".join(line for line in printed(GRID, (12, 0)).splitlines() if not line.startswith("trimmed"))
    fake_signoff(monkeypatch, tmp_path, "solvercheck tt: solver_gt=12\n", log=log)
    result = solver_check.run_corner("tt", tmp_path)
    assert result["check"] is None and "trimmed to" in result["fault"]


# The record

def test_record_lists_a_failed_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(solver_check, "short_commit", lambda commit: commit[:7])
    fake_signoff(monkeypatch, tmp_path, "solvercheck tt: solver_gt=12\n", log=printed(GRID, (12, 0)))
    good = solver_check.run_corner("tt", tmp_path / "a")
    fake_signoff(monkeypatch, tmp_path, "solvercheck ff_hot: the command exited with 1: ngspice failed\n", returncode=1)
    bad = solver_check.run_corner("ff_hot", tmp_path / "b")
    state = {"commit": "0123456789abcdef", "dirty": True, "date": "2027-01-01", "digest": "d"}
    text = solver_check.render([good, bad], "make solver-check", 60, 2, state, state)
    assert "``0123456``, with uncommitted changes" in text
    assert "1 of 2 corners failed" in text and "The run failed: the command exited with 1: ngspice failed" in text
    assert "* - ff_hot\n     - failed" in text
    assert "solver, best" in text
