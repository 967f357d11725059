"""Post scripts of the recovery benches on synthetic records"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
STEP = 20e-9


def write_columns(path, time, *columns):
    # Write time before each vector, as wrdata does
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]))


def post(bench, folder):
    """Run a bench's post script on the folder; returns its exit code and printed figures."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def settle(time, edge, begin, end, tau):
    """begin until the edge, then an exponential to end."""
    return end + (begin - end) * np.exp(-np.clip(time - edge, 0, None) / tau)


# Overdrive


def overdrive_case(folder, final=-100e-6, tau=1e-6, sel_edge=105e-6):
    """Running at -100 uA on channel 1, +300 uA under overdrive from 5 us, back from 105 us."""
    time = np.arange(0, 145e-6 + STEP / 2, STEP)
    iout = np.where(time < 5e-6, -100e-6, settle(time, 5e-6, -100e-6, 300e-6, 0.5e-6))
    after = time >= 105e-6
    iout[after] = settle(time[after], 105e-6, 300e-6, final, tau)
    sel0 = np.where((time > 5.025e-6) & (time < sel_edge + 25e-9), 0.0, 3.3)
    write_columns(folder / "overdrive.txt", time, iout, sel0)


def test_overdrive_known_answer(tmp_path):
    # 400 uA back to -100 uA with tau = 1 us: the 1 uA band is entered at ln(400) us
    overdrive_case(tmp_path)
    code, figures, _ = post("overdrive", tmp_path)
    assert code == 0
    assert figures["recover_us"] == pytest.approx(math.log(400), rel=2e-3)
    assert figures["iout_run_ua"] == pytest.approx(-100) and figures["iout_overdrive_ua"] == pytest.approx(300)
    assert figures["peak_dev_ua"] == pytest.approx(400, rel=1e-3)


@pytest.mark.parametrize("final", [300e-6, -90e-6, -30e-6])
def test_overdrive_stuck_or_wrong_level_reads_the_window(tmp_path, final):
    # Stuck under overdrive, or settled 10 uA or 70 uA away from the running level
    overdrive_case(tmp_path, final=final)
    code, figures, error = post("overdrive", tmp_path)
    assert code == 0 and figures["recover_us"] == pytest.approx(40) and "lower bound" in error


def test_overdrive_missing_or_misplaced_record_fails(tmp_path):
    code, figures, _ = post("overdrive", tmp_path)
    assert code != 0 and "recover_us" not in figures
    overdrive_case(tmp_path, sel_edge=95e-6)
    code, figures, _ = post("overdrive", tmp_path)
    assert code != 0 and "recover_us" not in figures


# Wake-up


def wake_case(folder, dead_after_pulse=False):
    """Held wake-up from 15 us and a pulse at 85.05 to 85.55 us, tau 1 us, with the running references."""
    time = np.arange(0, 160e-6 + STEP / 2, STEP)
    for name, level in (("1v0", -100e-6), ("2v0", 100e-6)):
        iout = np.where(time < 15e-6, 0.0, settle(time, 15e-6, 0.0, level, 1e-6))
        iout[time >= 85.05e-6] = 0.0
        if not dead_after_pulse:
            pulse = time >= 85.55e-6
            iout[pulse] = settle(time[pulse], 85.55e-6, 0.0, level, 1e-6)
        write_columns(folder / f"wake_{name}.txt", time, iout)
        run = np.arange(0, 4e-6 + STEP / 2, STEP)
        write_columns(folder / f"wake_run_{name}.txt", run, np.full_like(run, level))


def test_wake_known_answer_and_dead_after_a_pulse(tmp_path):
    wake_case(tmp_path)
    code, figures, _ = post("wake", tmp_path)
    assert code == 0 and figures["wake_us"] == pytest.approx(math.log(100), rel=2e-3)
    # IOUT at 0 after the pulse reads the pulse window, 74.45 us
    wake_case(tmp_path, dead_after_pulse=True)
    code, figures, _ = post("wake", tmp_path)
    assert code == 0 and figures["wake_pulse_us"] == pytest.approx(74.45) and figures["wake_us"] == figures[
        "wake_pulse_us"]


def test_wake_missing_reference_fails(tmp_path):
    wake_case(tmp_path)
    (tmp_path / "wake_run_2v0.txt").unlink()
    code, figures, _ = post("wake", tmp_path)
    assert code != 0 and "wake_us" not in figures


# Over-range


def overrange_case(folder, dead_after_step=False, back_from_0v9_level=0.0):
    """The over-range sequence with known time constants, and the 2.0 V running reference.

    IOUT runs at 0 at 1.5 V, follows the ideal 200 uA/V elsewhere, and settles after the returns
    with tau = 1 us (from 2.1 V), 0.5 us (from 0.9 V) and 0.8 us (the full-scale step).
    """
    time = np.arange(0, 170e-6 + STEP / 2, STEP)
    steps = [(0.0, 1.5, 0.0, 0.3e-6), (10e-6, 2.1, 120e-6, 0.3e-6), (30e-6, 1.5, 0.0, 1e-6),
             (60e-6, 0.9, -120e-6, 0.3e-6), (80e-6, 1.5, back_from_0v9_level, 0.5e-6),
             (110e-6, 1.0, -100e-6, 0.3e-6), (140e-6, 2.0, 0.0 if dead_after_step else 100e-6, 0.8e-6)]
    vin, iout = np.empty_like(time), np.zeros_like(time)
    for edge, level, current, tau in steps:
        after = time >= edge
        vin[after] = level
        iout[after] = settle(time[after], edge, np.interp(edge, time, iout), current, tau)
    write_columns(folder / "overrange.txt", time, iout, vin)
    run = np.arange(0, 4e-6 + STEP / 2, STEP)
    write_columns(folder / "overrange_run_2v0.txt", run, np.full_like(run, 100e-6))


def test_overrange_known_answer(tmp_path):
    # Each return enters the 1 uA band at tau ln(deviation / 1 uA)
    overrange_case(tmp_path)
    code, figures, _ = post("overrange", tmp_path)
    assert code == 0
    assert figures["back_from_2v1_us"] == pytest.approx(math.log(120), rel=2e-3)
    assert figures["back_from_0v9_us"] == pytest.approx(0.5 * math.log(120), rel=2e-3)
    assert figures["step_us"] == pytest.approx(0.8 * math.log(200), rel=2e-3)
    assert figures["peak_back_from_2v1_ua"] == pytest.approx(120, rel=1e-3)
    assert figures["peak_step_ua"] == pytest.approx(200, rel=1e-3)
    assert figures["overshoot_step_ua"] == pytest.approx(0, abs=1e-6)
    assert figures["iout_run_1v5_ua"] == pytest.approx(0, abs=1e-6)
    assert figures["iout_run_2v0_ua"] == pytest.approx(100)


def test_overrange_dead_or_wrong_level_reads_the_window(tmp_path):
    # IOUT stuck at 0 after the step reads the 30 us window
    overrange_case(tmp_path, dead_after_step=True)
    code, figures, error = post("overrange", tmp_path)
    assert code == 0 and figures["step_us"] == pytest.approx(30) and "lower bound" in error
    assert figures["back_from_2v1_us"] == pytest.approx(math.log(120), rel=2e-3)
    # A return settled 5 uA from the level before the first excursion reads its window too
    overrange_case(tmp_path, back_from_0v9_level=5e-6)
    code, figures, error = post("overrange", tmp_path)
    assert code == 0 and figures["back_from_0v9_us"] == pytest.approx(30) and "lower bound" in error


def test_overrange_missing_record_fails(tmp_path):
    code, figures, _ = post("overrange", tmp_path)
    assert code != 0 and "step_us" not in figures
    # A missing 2.0 V reference fails as well
    overrange_case(tmp_path)
    (tmp_path / "overrange_run_2v0.txt").unlink()
    code, figures, _ = post("overrange", tmp_path)
    assert code != 0 and "step_us" not in figures
