#!/usr/bin/env python3
"""Datasheet plots

Writes eight PNGs into doc/ from the run folders of one sign-off run, either the folder that
`signoff run signoff/bazvi.toml` leaves (build/signoff/bazvi) or one that
`signoff sim signoff/bazvi.toml ... --out DIR` leaves. Both hold spec/<bench>/<case>/.

| PNG | Bench | File in each case folder | What it shows |
|---|---|---|---|
| doc/transfer.png | inl | sweep.txt | trimmed IOUT against VIN, and its deviation from the least-squares line |
| doc/tracking.png | transfer | sine.txt | 25 kHz residue after fitting gain, offset and delay, against VIN |
| doc/settling.png | settle | settle_gt0.txt | the 1.0 to 1.1 V step at GT = 0, the slowest at most corners |
| doc/loop.png | stability | loop_gt*_vin*.txt, run.log | loop gain and phase of each corner's lowest-margin case |
| doc/bode.png | stability | loop_gt*_vin*.txt, run.log | loop gain at idle and at full scale, tt and ff_rhigh, with the integrator's zero |
| doc/noise.png | noise | noise_spectrum.txt, run.log | output noise current density |
| doc/wake.png | wake | wake_1v0.txt, wake_2v0.txt, post.log | IOUT after PD falls: held power-down, 0.5 us pulse |
| doc/channel.png | channel | channel.txt, post.log | IOUT after SEL0 rises (VIN0 to VIN1) and falls (back to VIN0) |

Every case folder of a corner is plotted; mismatch samples are left out. A missing bench,
case or file, or data that disagrees with the figure its bench printed, stops the script
with exit 1 before any PNG is written. --only names the PNGs to write, for a run folder that
holds some of the benches alone, as `signoff sim signoff/bazvi.toml wake channel` leaves.

    python3 scripts/plots.py [RUN_FOLDER] --run "signoff run signoff/bazvi.toml at COMMIT" [--only wake,channel]
"""

import argparse
import contextlib
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Set the text sizes of every plot
plt.rcParams.update({"axes.titlesize": 9, "axes.labelsize": 8})
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bazvi import measure  # noqa: E402

CORNER_ORDER = ["tt", "ss_cold", "ff_hot", "ss_rlow", "ff_rhigh"]
VARIANT = re.compile(r"_(temp|vdd|sample)_([^_]+)")
SIZE = (6, 3.5)
DPI = 100

# Fit the sine as benches/trimmed.py does
FREQUENCY = 25e3
CENTRE = 1.5
LEAST_GAIN = 100e-6

# Cut the settling step as benches/settle.py does
STEP_CODE = "gt0"
STEP_NAME = "up_1v0"
STEP_EDGE = 20e-6
STEP_WINDOW = (-1e-6, 20e-6)
STEP_SHOWN = (-0.5e-6, 5e-6)
STEP_TOLERANCE = 0.005

# Cut the wake-up windows as benches/wake.py does: PD fall and window end
WAKE_LEVELS = ("1v0", "2v0")
WAKE_SEQUENCES = {"held": (15e-6, 85e-6), "pulse": (85.55e-6, 160e-6)}
WAKE_SPAN = 5e-6
WAKE_SHOWN = (-2e-6, 40e-6)

# Cut the channel changes as benches/channel.py does: SEL0 edge and window end
CHANNEL_EDGES = {"up": (5e-6, 35e-6), "down": (35e-6, 65e-6)}
CHANNEL_SPAN = 2e-6
CHANNEL_SHOWN = (-1e-6, 8e-6)
RECOVERY_BAND = 1e-6
RECOVERY_LEAD = 1e-6

LOAD_OHM = 5e3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED_AGREEMENT = 1e-4
PM_AGREEMENT_DEG = 0.1
BODE_CORNERS = ("tt", "ff_rhigh")
NOISE_AGREEMENT = 0.02


class PlotError(RuntimeError):
    """A needed file is missing or its data cannot give the plot."""


def corner_rank(corner):
    return CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)


class Case:
    """One case folder of a bench: a corner, perhaps at another temperature or supply."""

    def __init__(self, folder):
        self.folder = folder
        variants = dict(VARIANT.findall(folder.name))
        self.corner = VARIANT.split(folder.name)[0]
        self.temp = variants.get("temp")
        self.vdd = variants.get("vdd")
        self.sample = variants.get("sample")
        words = [self.corner]
        if self.temp is not None:
            words.append(f"{self.temp} C")
        if self.vdd is not None:
            words.append(f"{self.vdd} V")
        self.label = ", ".join(words)

    def key(self):
        return corner_rank(self.corner), self.corner, float(self.temp or -1e3), float(self.vdd or 0)

    def file(self, name):
        path = self.folder / name
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        return path


def spec_folder(run):
    """The folder holding <bench>/<case>/: run/spec, or run itself when given the spec folder."""
    for folder in (run / "spec", run):
        if (folder / "values.csv").is_file() or (folder / "inl").is_dir():
            return folder
    raise PlotError(f"no spec/ folder in {run}: give the folder that `signoff run` or `signoff sim --out` wrote")


def cases(spec, bench):
    """The bench's case folders without mismatch samples, in corner order."""
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the run did not include the {bench} bench")
    found = [Case(path) for path in folder.iterdir() if path.is_dir()]
    found = sorted((case for case in found if case.sample is None), key=Case.key)
    if not found:
        raise PlotError(f"{folder} holds no case folder of a corner (mismatch samples are left out)")
    return found


def printed(path, name):
    """Every value that a log printed as "name = number", in order."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    values = [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)]
    if not values:
        raise PlotError(f"{path} printed no {name}")
    return values


@contextlib.contextmanager
def reading(case):
    """Name the case folder in a measurement's refusal."""
    try:
        yield
    except measure.MeasureError as error:
        raise PlotError(f"{case.folder}: {error}") from None


def agree(path, name, value):
    """Refuse data whose figure differs from the one its bench printed."""
    figure = printed(path, name)[-1]
    if not math.isclose(value, figure, rel_tol=PRINTED_AGREEMENT):
        raise PlotError(f"the data in {path.parent} give {name} = {value:.6g}, the bench printed {figure:.6g}")


# Data

def transfer_data(spec):
    """Per case: VIN, IOUT and INL in V and uA, and the largest |INL|."""
    data = []
    for case in cases(spec, "inl"):
        with reading(case):
            columns = measure.read_columns(case.file("sweep.txt"), ["iout"])
            vin, iout = columns["time"], columns["iout"]
            # Subtract the least-squares line
            slope, offset = np.polyfit(vin, iout, 1)
            worst = measure.inl(vin, iout) * 1e6
            agree(case.file("command.log"), "inl_ua", worst)
            data.append((case, vin, iout * 1e6, (iout - slope * vin - offset) * 1e6, worst))
    return data


def tracking_fit(time, vin, iout, period=1 / FREQUENCY, points=4096):
    """The residue of measure.tracking_residue's fit on its own grid.

    Returns (VIN at t - d, residue, peak, delay), with the peak checked against the function's own.
    """
    peak, gain, offset, delay = measure.tracking_residue(time, vin, iout, period, CENTRE, LEAST_GAIN)
    # Rebuild the grid over the whole periods after the first
    count = int(np.floor((time[-1] - time[0]) / period - 1 + 1e-6))
    grid = time[0] + period + np.arange(points) * (count * period / points)
    drive = np.interp(grid - delay, time, vin)
    residue = np.interp(grid, time, iout) - gain * (drive - CENTRE) - offset
    if not math.isclose(np.max(np.abs(residue)), peak, rel_tol=1e-6):
        raise PlotError(f"the rebuilt residue peaks at {np.max(np.abs(residue)):.6g} A, "
                        f"measure.tracking_residue at {peak:.6g} A")
    return drive, residue, peak, delay


def tracking_data(spec):
    """Per case: VIN at t - d, residue in uA, peak residue in uA and delay in us."""
    data = []
    for case in cases(spec, "transfer"):
        with reading(case):
            columns = measure.read_columns(case.file("sine.txt"), ["vin", "iout"])
            drive, residue, peak, delay = tracking_fit(columns["time"], columns["vin"], columns["iout"])
            agree(case.file("command.log"), "track_residue_ua", peak * 1e6)
            data.append((case, drive, residue * 1e6, peak * 1e6, delay * 1e6))
    return data


def settling_data(spec):
    """Per case: time from the edge in us, IOUT change in uA, error in % of the step, settling time in us."""
    data = []
    for case in cases(spec, "settle"):
        with reading(case):
            columns = measure.read_columns(case.file(f"settle_{STEP_CODE}.txt"), ["iout"])
            time, iout = columns["time"], columns["iout"]
            # Cut the step's window and measure it
            window = (time >= STEP_EDGE + STEP_WINDOW[0]) & (time < STEP_EDGE + STEP_WINDOW[1])
            time, iout = time[window], iout[window]
            settled = measure.settling_time(time, iout, STEP_EDGE, STEP_TOLERANCE)
            agree(case.file("post.log"), f"settle_{STEP_CODE}_{STEP_NAME}_us", settled * 1e6)
            # Scale the error to the step's final change
            initial = float(np.interp(STEP_EDGE, time, iout))
            change = iout[-1] - initial
            shown = time <= STEP_EDGE + STEP_SHOWN[1]
            data.append((case, (time[shown] - STEP_EDGE) * 1e6, (iout[shown] - initial) * 1e6,
                         (iout[shown] - iout[-1]) / abs(change) * 100, settled * 1e6))
    return data


def crossover(frequency, magnitude, phase):
    """UGF and phase there as the deck's measures find them: first fall through 1, linear interpolation."""
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise measure.MeasureError("the loop gain never falls through 1")
    low = falling[0]
    share = (magnitude[low] - 1) / (magnitude[low] - magnitude[low + 1])
    ugf = frequency[low] + share * (frequency[low + 1] - frequency[low])
    return ugf, float(np.interp(ugf, frequency, phase))


def loop_data(spec):
    """Per case: the lowest-margin loop as (case, label, frequency, gain in dB, phase, PM, UGF)."""
    data = []
    for case in cases(spec, "stability"):
        with reading(case):
            log = case.file("run.log")
            text = log.read_text()
            # Read what the deck printed for each code and level
            found = re.findall(rf"(?m)^case gt_all_ones=(\d) vin=(\S+)\s*\npm = ({NUMBER})\s*$", text)
            if not found:
                raise PlotError(f"{log} printed no case with its pm")
            loops = []
            for code, level, pm_printed in found:
                columns = measure.read_columns(case.file(f"loop_gt{code}_vin{level}.txt"), ["mag", "phase"])
                frequency, magnitude, phase = columns["time"], columns["mag"], columns["phase"]
                ugf, phase_at = crossover(frequency, magnitude, phase)
                pm = 180 + phase_at
                if abs(pm - float(pm_printed)) > PM_AGREEMENT_DEG:
                    raise PlotError(f"{case.folder}: the written loop gives {pm:.3f} deg at GT all {code}, "
                                    f"VIN {level} V, the deck printed {float(pm_printed):.3f} deg")
                # Name the code as a number
                gt = 31 if code == "1" else 0
                loops.append((pm, f"GT {gt}, VIN {level} V", frequency, 20 * np.log10(magnitude), phase, ugf))
            # Keep the case that sets the row
            pm, label, frequency, gain_db, phase, ugf = min(loops, key=lambda loop: loop[0])
            if not math.isclose(pm, printed(log, "pm_deg")[-1], abs_tol=PM_AGREEMENT_DEG):
                raise PlotError(f"{log}: the lowest margin written is {pm:.3f} deg, pm_deg differs")
            data.append((case, label, frequency, gain_db, phase, pm, ugf))
    return data


def bode_data(spec):
    """At tt and ff_rhigh: the idle loop (GT 0, VIN 1.5 V) and the lowest-margin full-scale loop.

    Rows are (case, label, frequency, gain in dB, phase, PM, UGF, fz), fz being the deck's zero.
    """
    data = []
    found = {case.corner: case for case in cases(spec, "stability") if case.corner in BODE_CORNERS and case.temp is None and case.vdd is None}
    missing = [corner for corner in BODE_CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{spec / 'stability'} has no case at {', '.join(missing)}")
    for corner in BODE_CORNERS:
        case = found[corner]
        with reading(case):
            fz = printed(case.file("run.log"), "fz_khz")
            loops = {}
            for code in ("0", "1"):
                for level in ("1.0", "1.5", "2.0"):
                    columns = measure.read_columns(case.file(f"loop_gt{code}_vin{level}.txt"), ["mag", "phase"])
                    frequency, magnitude, phase = columns["time"], columns["mag"], columns["phase"]
                    ugf, phase_at = crossover(frequency, magnitude, phase)
                    loops[code, level] = (180 + phase_at, frequency, 20 * np.log10(magnitude), phase, ugf)
            # Take the idle loop at GT 0 and the full-scale loop with least margin
            idle = loops["0", "1.5"]
            full_key = min((key for key in loops if key[1] != "1.5"), key=lambda key: loops[key][0])
            full = loops[full_key]
            gt = 31 if full_key[0] == "1" else 0
            data.append((case, "idle, GT 0, VIN 1.5 V", *idle[1:4], idle[0], idle[4], fz[0]))
            data.append((case, f"full scale, GT {gt}, VIN {full_key[1]} V", *full[1:4], full[0], full[4], None))
    return data


def noise_data(spec):
    """Per case: frequency, output noise density in pA/sqrt(Hz) and the printed total in nA."""
    data = []
    for case in cases(spec, "noise"):
        with reading(case):
            columns = measure.read_columns(case.file("noise_spectrum.txt"), ["onoise"])
            # Turn volts across the load into amperes
            frequency, density = columns["time"], columns["onoise"] / LOAD_OHM
            total_na = printed(case.file("run.log"), "noise_na")[-1]
            # Check the spectrum against the deck's own integral
            integral_na = math.sqrt(np.trapezoid(density ** 2, frequency)) * 1e9
            if not math.isclose(integral_na, total_na, rel_tol=NOISE_AGREEMENT):
                raise PlotError(f"{case.folder}: the written spectrum integrates to {integral_na:.4g} nA, "
                                f"the deck printed {total_na:.4g} nA")
            data.append((case, frequency, density * 1e12, total_na))
    return data


def recovery(time, iout, edge, stop, span):
    """Recovery after a pin edge as the mode benches take it, the window's length when not settled.

    Returns (time from the edge, IOUT) over the window, and the recovery time, all in s and A.
    """
    window = (time >= edge - RECOVERY_LEAD) & (time <= stop)
    try:
        settled = measure.recovery_time(time[window], iout[window], edge, RECOVERY_BAND, span)
    except measure.NotStarted as late:
        settled = late.bound
    return time[window] - edge, iout[window], settled


def wake_data(spec):
    """Per case: per sequence, (level, time from the PD fall in us, IOUT in uA, wake-up in us), and the worst."""
    data = []
    for case in cases(spec, "wake"):
        with reading(case):
            log = case.file("post.log")
            traces = {sequence: [] for sequence in WAKE_SEQUENCES}
            for level in WAKE_LEVELS:
                columns = measure.read_columns(case.file(f"wake_{level}.txt"), ["iout"])
                for sequence, (edge, stop) in WAKE_SEQUENCES.items():
                    time, iout, woken = recovery(columns["time"], columns["iout"], edge, stop, WAKE_SPAN)
                    agree(log, f"wake_{sequence}_{level}_us", woken * 1e6)
                    traces[sequence].append((level, time * 1e6, iout * 1e6, woken * 1e6))
            worst = {sequence: max(trace[3] for trace in found) for sequence, found in traces.items()}
            for sequence, value in worst.items():
                agree(log, f"wake_{sequence}_us", value)
            data.append((case, traces, worst))
    return data


def channel_data(spec):
    """Per case: per SEL0 edge, (time from the edge in us, IOUT in uA, switch time in us), and the worst."""
    data = []
    for case in cases(spec, "channel"):
        with reading(case):
            log = case.file("post.log")
            columns = measure.read_columns(case.file("channel.txt"), ["iout"])
            traces = {}
            for name, (edge, stop) in CHANNEL_EDGES.items():
                time, iout, switched = recovery(columns["time"], columns["iout"], edge, stop, CHANNEL_SPAN)
                agree(log, f"switch_{name}_us", switched * 1e6)
                traces[name] = (time * 1e6, iout * 1e6, switched * 1e6)
            worst = max(trace[2] for trace in traces.values())
            agree(log, "switch_us", worst)
            data.append((case, traces, worst))
    return data


# Drawing

def styles(*sets):
    """One colour per corner and one line style per variant of it, the same in every plot."""
    found = {row[0].label: row[0] for data in sets for row in data}
    corners = sorted({case.corner for case in found.values()}, key=lambda corner: (corner_rank(corner), corner))
    palette = plt.get_cmap("tab10").colors
    dashes = ["-", "--", ":", "-."]
    style = {}
    for index, corner in enumerate(corners):
        variants = sorted((case for case in found.values() if case.corner == corner), key=Case.key)
        for order, case in enumerate(variants):
            style[case.label] = {"color": palette[index % len(palette)], "linestyle": dashes[order % len(dashes)]}
    return style


def figure(rows=1, columns=1, **options):
    """A small figure with light grids."""
    fig, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    for axis in np.atleast_1d(axes).flat:
        axis.grid(True, color="0.88", linewidth=0.6)
        axis.tick_params(labelsize=8)
    return fig, axes


def footer_size(footer, largest=6.5, least=5.0, step=0.1):
    """The font size that keeps the footer on one line; refuses text too long to read.

    Shrinks the size by steps and measures again, since the renderer widens text in whole pixels.
    """
    fig = plt.figure(figsize=SIZE, dpi=DPI)
    text = fig.text(0.01, 0.012, footer, fontsize=largest)
    renderer = fig.canvas.get_renderer()
    room = 0.98 * fig.bbox.width
    size = largest
    for _ in range(round((largest - least) / step) + 1):
        text.set_fontsize(size)
        if text.get_window_extent(renderer).width <= room:
            plt.close(fig)
            return size
        size = round(size - step, 6)
    plt.close(fig)
    raise PlotError(f"the footer is too long for one line: {footer!r}")


def finish(fig, path, footer):
    """Add the footer and write the PNG."""
    fig.text(0.01, 0.012, footer, fontsize=footer_size(footer), color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_transfer(data, style, path, footer):
    fig, (left, right) = figure(1, 2)
    for case, vin, iout, deviation, worst in data:
        left.plot(vin, iout, **style[case.label], linewidth=1.2, label=case.label)
        right.plot(vin, deviation, **style[case.label], linewidth=1.2, marker=".", markersize=3,
                   label=f"{case.label}: {worst:.4f} uA")
    left.set(xlabel="VIN (V)", ylabel="IOUT (uA)", title="Transfer, trimmed")
    right.set(xlabel="VIN (V)", ylabel="INL (uA)", title="INL from the least-squares line")
    right.axhline(0, color="0.5", linewidth=0.6)
    left.legend(fontsize=7, loc="upper left")
    right.legend(fontsize=6.5, loc="best", title="largest |INL|", title_fontsize=6.5)
    finish(fig, path, footer)


def plot_tracking(data, style, path, footer):
    fig, axis = figure()
    for case, drive, residue, peak, delay in data:
        axis.plot(drive, residue, **style[case.label], linewidth=1.0,
                  label=f"{case.label}: peak {peak:.2f} uA, delay {delay:.3f} us")
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_xlabel("VIN at t - delay (V)", fontsize=8)
    axis.set_ylabel("IOUT residue (uA)", fontsize=8)
    axis.set_title("25 kHz full-scale sine, residue after fitting gain, offset and delay", fontsize=9)
    axis.legend(fontsize=7, loc="best")
    finish(fig, path, footer)


def plot_settling(data, style, path, footer):
    fig, (left, right) = figure(1, 2)
    for case, time, change, error, settled in data:
        left.plot(time, change, **style[case.label], linewidth=1.1, label=case.label)
        right.plot(time, error, **style[case.label], linewidth=1.1, label=f"{case.label}: {settled:.2f} us")
        right.plot([settled], [np.interp(settled, time, error)], "o", color=style[case.label]["color"], markersize=3.5)
    # Shade the settling band
    band = STEP_TOLERANCE * 100
    right.axhspan(-band, band, color="0.85", zorder=0)
    right.set_ylim(-6 * band, 6 * band)
    left.set(xlabel="Time after the VIN edge (us)", ylabel="IOUT change (uA)", title="VIN 1.0 to 1.1 V, GT = 0")
    right.set(xlabel="Time after the VIN edge (us)", ylabel="IOUT - final (% of step)",
              title=f"Zoomed; grey: +/-{band:g} % band")
    for axis in (left, right):
        axis.set_xlim(STEP_SHOWN[0] * 1e6, STEP_SHOWN[1] * 1e6)
    left.legend(fontsize=7, loc="lower right")
    right.legend(fontsize=6.5, loc="upper right", title="settled after", title_fontsize=6.5)
    finish(fig, path, footer)


def plot_loop(data, style, path, footer):
    fig, (top, bottom) = figure(2, 1, sharex=True)
    # Draw each corner's lowest-margin case, dotted at crossover
    for case, label, frequency, gain_db, phase, pm, ugf in data:
        top.semilogx(frequency, gain_db, **style[case.label], linewidth=1.1,
                     label=f"{case.label}, {label}: PM {pm:.1f} deg at {ugf / 1e6:.2f} MHz")
        bottom.semilogx(frequency, phase, **style[case.label], linewidth=1.1)
        bottom.plot([ugf], [pm - 180], "o", color=style[case.label]["color"], markersize=3.5)
    label_loop(top, bottom, "Loop gain, lowest-margin case of each corner (dots: crossover)", 6.5)
    finish(fig, path, footer)


def label_loop(top, bottom, title, legend_size):
    """Axes, title and legend of a loop-gain plot; the legend goes where the phase leaves room."""
    top.axhline(0, color="0.5", linewidth=0.6)
    bottom.axhline(-180, color="0.5", linewidth=0.6)
    top.set_ylabel("Loop gain (dB)", fontsize=8)
    bottom.set_ylabel("Phase (deg)", fontsize=8)
    bottom.set_xlabel("Frequency (Hz)", fontsize=8)
    top.set_title(title, fontsize=9)
    handles, labels = top.get_legend_handles_labels()
    bottom.legend(handles, labels, fontsize=legend_size, loc="lower left")


def plot_bode(data, style, path, footer):
    fig, (top, bottom) = figure(2, 1, sharex=True)
    # Draw idle solid and full scale dashed, each corner in its own colour
    for case, label, frequency, gain_db, phase, pm, ugf, fz in data:
        line = {"color": style[case.label]["color"], "linestyle": "-" if fz is not None else "--"}
        text = f"{case.label}, {label}: PM {pm:.1f} deg at {ugf / 1e6:.2f} MHz"
        if fz is not None:
            text += f", fz {fz:.0f} kHz"
            bottom.axvline(fz * 1e3, color=line["color"], linewidth=0.6, linestyle=":")
        top.semilogx(frequency, gain_db, **line, linewidth=1.1, label=text)
        bottom.semilogx(frequency, phase, **line, linewidth=1.1)
        bottom.plot([ugf], [pm - 180], "o", color=line["color"], markersize=3.5)
    label_loop(top, bottom, "Type-2 loop at idle and full scale (dots: crossover, dotted: fz)", 6)
    finish(fig, path, footer)


def plot_noise(data, style, path, footer):
    fig, axis = figure()
    for case, frequency, density, total in data:
        axis.loglog(frequency, density, **style[case.label], linewidth=1.1,
                    label=f"{case.label}: {total:.2f} nA rms")
    # Label the 2, 3 and 5 minor ticks too, in plain numbers
    axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    minor = ticker.FuncFormatter(lambda value, _: f"{value:g}" if f"{value:g}"[0] in "235" else "")
    axis.yaxis.set_minor_formatter(minor)
    axis.set_xlabel("Frequency (Hz)", fontsize=8)
    axis.set_ylabel("Output noise current (pA/sqrt(Hz))", fontsize=8)
    axis.set_title("Output noise, VIN 1.5 V, GT = 0, z = +15; rms over 10 Hz to 25 kHz", fontsize=9)
    axis.legend(fontsize=7, loc="best")
    finish(fig, path, footer)


def shown_until(shown, times):
    """The right end of a time axis in us: the shown span, or past the slowest mark."""
    return max(shown[1] * 1e6, 1.2 * max(times))


def plot_wake(data, style, path, footer):
    fig, axes = figure(1, 2, sharey=True)
    titles = {"held": "Power-down held since power-up", "pulse": "0.5 us PD pulse while running"}
    for axis, sequence in zip(axes, WAKE_SEQUENCES):
        # Draw both input levels of a corner alike; each settles on its own side of zero
        for case, traces, worst in data:
            for order, (level, time, iout, woken) in enumerate(traces[sequence]):
                label = f"{case.label}: {worst[sequence]:.2f} us" if order == 0 else None
                axis.plot(time, iout, **style[case.label], linewidth=1.0, label=label)
                axis.plot([woken], [np.interp(woken, time, iout)], "o", color=style[case.label]["color"],
                          markersize=3.5)
        axis.axhline(0, color="0.5", linewidth=0.6)
        axis.set_xlim(WAKE_SHOWN[0] * 1e6,
                      shown_until(WAKE_SHOWN, [worst[sequence] for _, _, worst in data]))
        axis.set_xlabel("Time after PD falls (us)", fontsize=8)
        axis.set_title(titles[sequence], fontsize=9)
        axis.legend(fontsize=6, loc="lower right", ncol=2, columnspacing=1.0, handlelength=1.5,
                    title="within 1 uA after", title_fontsize=6)
    axes[0].set_ylabel("IOUT (uA), VIN0 at 1.0 and 2.0 V", fontsize=8)
    finish(fig, path, footer)


def plot_channel(data, style, path, footer):
    fig, axes = figure(1, 2, sharey=True)
    titles = {"up": "SEL 0 to 1: VIN0 1.0 V to VIN1 2.0 V", "down": "SEL 1 to 0: VIN1 2.0 V to VIN0 1.0 V"}
    places = {"up": "lower right", "down": "upper right"}
    for axis, name in zip(axes, CHANNEL_EDGES):
        for case, traces, worst in data:
            time, iout, switched = traces[name]
            axis.plot(time, iout, **style[case.label], linewidth=1.0, label=f"{case.label}: {switched:.2f} us")
            axis.plot([switched], [np.interp(switched, time, iout)], "o", color=style[case.label]["color"],
                      markersize=3.5)
        axis.set_xlim(CHANNEL_SHOWN[0] * 1e6,
                      shown_until(CHANNEL_SHOWN, [traces[name][2] for _, traces, _ in data]))
        axis.set_xlabel("Time after the SEL0 edge (us)", fontsize=8)
        axis.set_title(titles[name], fontsize=9)
        axis.legend(fontsize=6.5, loc=places[name], title="within 1 uA after", title_fontsize=6.5)
    axes[0].set_ylabel("IOUT (uA)", fontsize=8)
    finish(fig, path, footer)


# Name each PNG's bench, reader and drawer, in the order they are written
PLOTS = {
    "transfer": ("inl", transfer_data, plot_transfer),
    "tracking": ("transfer", tracking_data, plot_tracking),
    "settling": ("settle", settling_data, plot_settling),
    "loop": ("stability", loop_data, plot_loop),
    "bode": ("stability", bode_data, plot_bode),
    "noise": ("noise", noise_data, plot_noise),
    "wake": ("wake", wake_data, plot_wake),
    "channel": ("channel", channel_data, plot_channel),
}


def chosen(text):
    """The PNG names that --only lists, comma-separated."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if not names or unknown:
        raise argparse.ArgumentTypeError(f"name PNGs among {', '.join(PLOTS)}; got {text!r}")
    return names


def main(arguments):
    parser = argparse.ArgumentParser(description="Write the datasheet plots from a sign-off run's folders.")
    parser.add_argument("folder", nargs="?", default=ROOT / "build/signoff/bazvi", type=Path,
                        help="run folder, as signoff run or signoff sim --out left it (default build/signoff/bazvi)")
    parser.add_argument("--run", required=True,
                        help='the run the folder holds, for the footer: "signoff run signoff/bazvi.toml at COMMIT"')
    parser.add_argument("--into", default=ROOT / "doc", type=Path, help="folder for the PNGs (default doc)")
    parser.add_argument("--only", type=chosen, default=list(PLOTS),
                        help=f"PNGs to write, comma-separated, among {','.join(PLOTS)} (default all)")
    options = parser.parse_args(arguments)

    # Read every bench and size every footer before drawing, so that a failure leaves no mixed set
    names = [name for name in PLOTS if name in options.only]
    footers = {name: f"From {options.run}; {PLOTS[name][0]} bench" for name in names}
    try:
        for footer in footers.values():
            footer_size(footer)
        spec = spec_folder(options.folder)
        data = {name: PLOTS[name][1](spec) for name in names}
    except (PlotError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # Draw each PNG
    style = styles(*data.values())
    options.into.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = options.into / f"{name}.png"
        PLOTS[name][2](data[name], style, path, footers[name])
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
