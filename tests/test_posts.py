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


# Channel change


def channel_case(folder, stuck_after_up=None):
    """Channel 0 at -100 uA, SEL0 up at 5 us onto channel 1 (+100 uA) and back at 35 us, tau 1 us.

    stuck_after_up holds IOUT at that level from the first edge on, as a converter that does not follow.
    """
    time = np.arange(0, 65e-6 + STEP / 2, STEP)
    iout = np.where(time < 5e-6, -100e-6, settle(time, 5e-6, -100e-6, 100e-6, 1e-6))
    back = time >= 35e-6
    iout[back] = settle(time[back], 35e-6, 100e-6, -100e-6, 1e-6)
    if stuck_after_up is not None:
        iout[time > 5e-6 + STEP] = stuck_after_up
    write_columns(folder / "channel.txt", time, iout)
    run = np.arange(0, 4e-6 + STEP / 2, STEP)
    write_columns(folder / "channel_run_ch1.txt", run, np.full_like(run, 100e-6))


def test_channel_known_answer(tmp_path):
    # 200 uA changes with tau = 1 us enter the 1 uA band at ln(200) us
    channel_case(tmp_path)
    code, figures, _ = post("channel", tmp_path)
    assert code == 0 and figures["switch_us"] == pytest.approx(math.log(200), rel=2e-3)
    assert figures["iout_ch0_ua"] == pytest.approx(-100) and figures["iout_ch1_ua"] == pytest.approx(100)


@pytest.mark.parametrize("stuck", [0.0, -100e-6])
def test_channel_dead_or_unmoved_reads_the_window(tmp_path, stuck):
    # IOUT at 0, or left at channel 0's level, never reaches channel 1's: the 30 us window
    channel_case(tmp_path, stuck_after_up=stuck)
    code, figures, error = post("channel", tmp_path)
    assert code == 0 and figures["switch_up_us"] == pytest.approx(30, abs=0.05) and "lower bound" in error


# Mode sequences


def modes_case(folder, dead_wake=False, sel_twice_level=0.0, pd_twice_level=100e-6):
    """The three mode sequences with tau = 1 us (0.5 us for the last select), and the VIN1 and VIN2 references.

    IOUT is -100 uA on VIN0 = 1.0 V, +100 uA at 2.0 V and 0 at 1.5 V, and 0 while PD is high.
    """
    time = np.arange(0, 165e-6 + STEP / 2, STEP)
    pd = np.zeros_like(time)
    for rise, fall in ((5e-6, 25e-6), (75e-6, 75.55e-6), (78.55e-6, 79.1e-6)):
        pd[(time > rise + 25e-9) & (time < fall + 25e-9)] = 3.3
    sel0 = np.where(((time > 15.025e-6) & (time < 65.025e-6)) | ((time > 130.025e-6) & (time < 131.025e-6)), 3.3, 0.0)
    sel1 = np.where(time > 131.025e-6, 3.3, 0.0)
    vin0 = np.where((time > 65e-6) & (time < 120e-6), 2.0, 1.0)
    steps = [(0.0, -100e-6, 0.3e-6), (5e-6, 0.0, 0.1e-6), (25e-6, 0.0 if dead_wake else 100e-6, 1e-6),
             (75e-6, 0.0, 0.1e-6), (75.55e-6, pd_twice_level, 1e-6), (78.55e-6, 0.0, 0.1e-6),
             (79.1e-6, pd_twice_level, 1e-6), (120e-6, -100e-6, 1e-6), (130e-6, 100e-6, 1e-6),
             (131e-6, sel_twice_level, 0.5e-6)]
    iout = np.zeros_like(time)
    for edge, current, tau in steps:
        after = time >= edge
        iout[after] = settle(time[after], edge, np.interp(edge, time, iout), current, tau)
    # Hold the level before the repeated power-down where the sequence expects it
    iout[(time >= 65e-6) & (time < 75e-6)] = pd_twice_level
    write_columns(folder / "modes.txt", time, iout, pd, sel0, sel1, vin0)
    run = np.arange(0, 4e-6 + STEP / 2, STEP)
    write_columns(folder / "modes_run_vin1.txt", run, np.full_like(run, 100e-6))
    write_columns(folder / "modes_run_vin2.txt", run, np.zeros_like(run))


def test_modes_known_answer(tmp_path):
    modes_case(tmp_path)
    code, figures, _ = post("modes", tmp_path)
    assert code == 0
    assert figures["sel_in_pd_wake_us"] == pytest.approx(math.log(100), rel=2e-3)
    assert figures["pd_twice_wake_us"] == pytest.approx(math.log(100), rel=2e-3)
    assert figures["sel_in_pd_running_ua"] == pytest.approx(100) and figures["sel_twice_running_ua"] == pytest.approx(0)


def test_modes_dead_or_wrong_level_reads_the_window(tmp_path):
    # A converter that stays at 0 after the first wake-up reads its 40 us window
    modes_case(tmp_path, dead_wake=True)
    code, figures, error = post("modes", tmp_path)
    assert code == 0 and figures["sel_in_pd_wake_us"] == pytest.approx(40, abs=0.05) and "lower bound" in error
    # A last select that settles 10 uA from VIN2's running value reads its 34 us window
    modes_case(tmp_path, sel_twice_level=10e-6)
    code, figures, error = post("modes", tmp_path)
    assert code == 0 and figures["sel_twice_switch_us"] == pytest.approx(34, abs=0.05) and "lower bound" in error


def test_modes_missing_reference_fails(tmp_path):
    modes_case(tmp_path)
    (tmp_path / "modes_run_vin2.txt").unlink()
    code, figures, _ = post("modes", tmp_path)
    assert code != 0 and "sel_twice_switch_us" not in figures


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
