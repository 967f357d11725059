"""Datasheet plots of the mode benches"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

pytest.importorskip("matplotlib")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402

STEP = 20e-9


def settle(time, start, begin, end, delay, tau):
    """A level that holds begin until start + delay, then settles exponentially to end."""
    moving = np.clip(time - start - delay, 0, None)
    return end + (begin - end) * np.exp(-moving / tau)


def write_wave(path, time, iout):
    # Write two columns, as wrdata does for one vector
    np.savetxt(path, np.column_stack([time, iout]))


def post(bench, folder):
    """Run a bench's post script on the folder and keep what it printed, as signoff does."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    (folder / "post.log").write_text(done.stdout)


def wake_case(folder, slow):
    """Both wake-up records: PD falls at 15 us, and again after a pulse at 85.55 us."""
    folder.mkdir(parents=True)
    time = np.arange(0, 160e-6 + STEP / 2, STEP)
    for name, level in (("1v0", -100e-6), ("2v0", 100e-6)):
        iout = np.where(time < 15e-6, 0.0, settle(time, 15e-6, 0.0, level, 2e-6 * slow, 1e-6 * slow))
        pulse = time >= 85.1e-6
        iout[pulse] = settle(time[pulse], 85.55e-6, 0.0, level, 3e-6 * slow, 1e-6 * slow)
        write_wave(folder / f"wake_{name}.txt", time, iout)
        # Run at the same level from the operating point, the reference
        run = np.arange(0, 4e-6 + STEP / 2, STEP)
        write_wave(folder / f"wake_run_{name}.txt", run, np.full_like(run, level))
    post("wake", folder)


def channel_case(folder, slow):
    """SEL0 rises at 5 us from -100 to +100 uA and falls at 35 us back."""
    folder.mkdir(parents=True)
    time = np.arange(0, 65e-6 + STEP / 2, STEP)
    iout = settle(time, 5e-6, -100e-6, 100e-6, 0.1e-6, 0.5e-6 * slow)
    back = time >= 35e-6
    iout[back] = settle(time[back], 35e-6, 100e-6, -100e-6, 0.1e-6, 0.5e-6 * slow)
    write_wave(folder / "channel.txt", time, iout)
    # Run on channel 1 from the operating point, the reference
    run = np.arange(0, 4e-6 + STEP / 2, STEP)
    write_wave(folder / "channel_run_ch1.txt", run, np.full_like(run, 100e-6))
    post("channel", folder)


@pytest.fixture
def run(tmp_path):
    """A run folder with the wake and channel benches at two corners and a mismatch sample to leave out."""
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("")
    for corner, slow in (("tt", 1.0), ("ss_cold", 1.5)):
        wake_case(spec / "wake" / corner, slow)
        channel_case(spec / "channel" / corner, slow)
    # Leave the sample's folder empty, so that reading it would fail
    (spec / "wake" / "tt_sample_1").mkdir()
    return tmp_path / "run"


def test_wake_and_channel_plots_agree_with_their_benches(run, tmp_path):
    into = tmp_path / "doc"
    assert plots.main([str(run), "--run", "test", "--into", str(into), "--only", "wake,channel"]) == 0
    assert sorted(path.name for path in into.iterdir()) == ["channel.png", "wake.png"]
    # Check the slower corner's figures against its settling
    data = plots.wake_data(run / "spec")
    assert [case.corner for case, _, _ in data] == ["tt", "ss_cold"]
    assert data[1][2]["pulse"] > data[0][2]["pulse"] > 3.0


def test_a_printed_figure_that_disagrees_stops_the_plots(run, tmp_path):
    log = run / "spec" / "channel" / "ss_cold" / "post.log"
    lines = [line if not line.startswith("switch_us") else "switch_us = 9.99" for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")
    into = tmp_path / "doc"
    assert plots.main([str(run), "--run", "test", "--into", str(into), "--only", "wake,channel"]) == 1
    assert not into.exists()


def test_a_missing_file_or_bench_stops_the_plots(run, tmp_path):
    into = tmp_path / "doc"
    # Stop on the older benches that this run lacks, by default
    assert plots.main([str(run), "--run", "test", "--into", str(into)]) == 1
    (run / "spec" / "wake" / "tt" / "wake_2v0.txt").unlink()
    assert plots.main([str(run), "--run", "test", "--into", str(into), "--only", "wake"]) == 1
    assert not into.exists()


def test_only_refuses_an_unknown_plot(run):
    with pytest.raises(SystemExit):
        plots.main([str(run), "--run", "test", "--only", "wake,startup"])
