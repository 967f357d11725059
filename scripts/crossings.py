#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import concurrent.futures
import dataclasses
import datetime
import fnmatch
import hashlib
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bazvi.toml"
LIMITS = "signoff/bazvi.limits.toml"
OUTPUT = "doc/crossings.rst"
MOST_JOBS = 2

# Files whose change during a run would mix circuits in one record
WATCHED = ("ip", "benches", "bazvi", "signoff", "layout", "build/layout")

# Crossings
# Every corner of the 0 to 70 C and 3.0 to 3.6 V square is run at each process and resistor pair
# that the five corners define, leaving out the one point that a corner already holds. A block
# bench runs in seconds, so the whole square costs less than guessing its worst vertices. Resistors
# move only with a [[corner]] entry, so typical devices are run with typical resistors alone.
CROSSINGS = [
    ("tt", 0, 3.0, "typical, cold at the low supply"),
    ("tt", 0, 3.6, "typical, cold at the high supply"),
    ("tt", 70, 3.0, "typical, hot at the low supply"),
    ("tt", 70, 3.6, "typical, hot at the high supply"),
    ("ss_cold", 0, 3.6, "slow with high resistors, cold at the high supply"),
    ("ss_cold", 70, 3.0, "slow and hot with high resistors, the low supply"),
    ("ss_cold", 70, 3.6, "slow and hot with high resistors, the high supply"),
    ("ff_hot", 0, 3.0, "fast and cold with low resistors, the low supply"),
    ("ff_hot", 0, 3.6, "fast and cold with low resistors, the high supply"),
    ("ff_hot", 70, 3.0, "fast and hot at the low supply, low resistors"),
    ("ss_rlow", 0, 3.6, "slow with low resistors, cold at the high supply"),
    ("ss_rlow", 70, 3.0, "slow and hot with low resistors, the low supply"),
    ("ss_rlow", 70, 3.6, "slow and hot with low resistors, the high supply"),
    ("ff_rhigh", 0, 3.0, "fast and cold with high resistors, the low supply"),
    ("ff_rhigh", 0, 3.6, "fast and cold with high resistors, the high supply"),
    ("ff_rhigh", 70, 3.6, "fast and hot with high resistors, the high supply"),
]

# Benches, the shortest that holds each block's criteria, and whether each runs on the schematics
# The margin benches and the gain bench read devices by name, which an extracted netlist renumbers.
# Extraction adds capacitance only, so the schematic's DC figures stand for the drawn blocks'.
BENCHES = {
    "blk_mirror_margin": ("bazvi_mirror", "prints the headroom of every device in both halves", True),
    "blk_bias": ("bazvi_bias", "the settled currents and cascode biases", False),
    "blk_bias_startup": ("bazvi_bias", "the start-up from 10 us and 1 ms supply ramps", False),
    "blk_amp": ("bazvi_amp", "idle current and offset, shorter than blk_amp_loop", False),
    "blk_dac": ("bazvi_dac", "every zero-scale code at three voltages of X", False),
    "blk_gain": ("bazvi_gain", "R(GT) at every code and the switch Ron, shorter than blk_gain_noise", True),
    "blk_mux": ("bazvi_mux", "every select code at two input levels, with the closed switch's Ron", False),
    "blk_bias_pd": ("bazvi_bias", "the power-down current and outputs, and the wake-up after a held and a short power-down",
                    False),
    "blk_amp_headroom": ("bazvi_amp", "prints the headroom of every signal-path device in the whole converter", True),
    "blk_amp_pd": ("bazvi_amp", "the power-down clamps and current, and the wake from a stand-in bias", False),
}

# Whole-converter benches run at their corners' own points only, each with the corners it runs at
# The over-range bench takes minutes where a block bench takes seconds, so it runs where a slow
# doublet of the type-2 loop shows first: slow and cold with high resistors, fast with high resistors.
LARGE_SIGNAL = {
    "overrange": ("an input 0.1 V past each end of its range for 20 us and back to 1.5 V, then a 1.0 to 2.0 V step",
                  ("ss_cold", "ff_rhigh")),
}

# Block benches left out
NOT_RUN = {
    "blk_amp_loop": "blk_amp is the shorter amplifier bench; the loop is held by the phase_margin and settling rows",
    "blk_gain_noise": "blk_gain is the shorter gain bench; the noise row holds the string's noise at ss_cold",
}

# Figures worked out from printed ones
DERIVED = {
    "ron_per_r_u": ("blk_gain", ("ron_max_ohm", "r_u_k"), lambda ron, unit: ron / (1000 * unit), "ron_max_ohm / (1000 r_u_k)"),
}

# Design values that the windows scale, as the block netlists set them
IB_AMP_UA = 1.5
IDLE_UA = 0.75
IB_DAC_NA = 200
I_LSB_NA = 25

MARGIN_REASON = ("every device of both halves must keep VDSAT + 0.1 V at full-scale current, the headroom "
                 "that the architecture gives the mirror at every corner")
IB_AMP_REASON = (f"IB_AMP ({IB_AMP_UA:g} uA by design) sets every amplifier current, the push-pull idle too, so the "
                 "loop's bandwidth falls and the quiescent current rises with it; 0.7 to 1.5 times the design value "
                 "is about the span of the five corners, where the settling, stability and quiescent rows hold the "
                 "converter (see the held columns)")


@dataclasses.dataclass(frozen=True)
class Criterion:
    bench: str
    figures: tuple
    low: float = None
    high: float = None
    unit: str = ""
    reason: str = ""

    def words(self):
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                return f"= {self.low:.4g}"
            if self.low == -self.high:
                return f"|x| <= {self.high:.4g} {self.unit}".strip()
            return f"{self.low:.4g} to {self.high:.4g} {self.unit}".strip()
        if self.low is not None:
            return f">= {self.low:.4g} {self.unit}".strip()
        return f"<= {self.high:.4g} {self.unit}".strip()

    def holds(self, value):
        least, greatest = value
        return (self.low is None or least >= self.low) and (self.high is None or greatest <= self.high)


# Criteria, one for each figure that decides whether a block works
CRITERIA = [
    Criterion("blk_mirror_margin", ("p_unit_margin", "p_push_margin", "p_cascode_margin", "p_cascode_x_margin",
                                    "n_unit_margin", "n_push_margin", "n_cascode_margin", "n_cascode_x_margin",
                                    "*_margin"), low=0.1, unit="V", reason=MARGIN_REASON),
    Criterion("blk_bias", ("i_amp_ua",), low=0.7 * IB_AMP_UA, high=1.5 * IB_AMP_UA, unit="uA", reason=IB_AMP_REASON),
    Criterion("blk_bias", ("i_dac_na",), low=IB_DAC_NA * 2 / 3, high=2 * IB_DAC_NA, unit="nA",
              reason=f"I_LSB is IB_DAC/8 ({IB_DAC_NA:g} nA by design), so below two thirds of it the +-15 codes "
                     "cover less than two thirds of the designed 7.5 uA at IOUT, and above twice it half a zero-scale "
                     "step exceeds 0.5 uA, which leaves less than the 1.5 uA of the 2 uA limit that mismatch and "
                     "drift need"),
    Criterion("blk_bias", ("i_start_na",), high=1, unit="nA",
              reason="the start-up must be off once the core runs, and 1 nA is 0.1 % of the core current"),
    Criterion("blk_bias", ("i_dac_pp_na",), high=1, unit="nA",
              reason="a ripple on IB_DAC shows that its CTAT loop oscillates; 1 nA is 0.5 % of IB_DAC"),
    Criterion("blk_bias_startup", ("start_10us_us", "start_1ms_us"), high=50, unit="us",
              reason="the bias must settle within the 50 us that the specification gives the whole converter"),
    Criterion("blk_bias_startup", ("i_amp_10us_ua", "i_amp_1ms_ua"), low=0.7 * IB_AMP_UA, high=1.5 * IB_AMP_UA, unit="uA",
              reason="after either ramp IB_AMP must reach the window of blk_bias, not a second operating point"),
    Criterion("blk_bias_pd", ("pd_idd_na",), high=10, unit="nA",
              reason="the bias must draw no more than leakage in power-down; 10 nA is a hundredth of the converter's "
                     "1 uA power-down limit"),
    Criterion("blk_bias_pd", ("wake_held_us", "wake_pulse_us"), high=25, unit="us",
              reason="IB_AMP must be back within half of the 50 us wake-up, which leaves the rest for the amplifier's "
                     "gates to slew and the loop to settle"),
    Criterion("blk_amp", ("i_idle_p", "i_idle_n"), low=0.7 * IDLE_UA, high=2 * IDLE_UA, unit="uA",
              reason=f"the idle loop's unity-gain frequency follows the push-pull gm, which in weak inversion follows "
                     f"the idle current ({IDLE_UA:g} uA a unit by design), so below 0.7 times it settling loses about "
                     "the margin that its budget keeps (6 us of 10 us); at twice it the 21 units of each half add as "
                     "much again to the quiescent current"),
    Criterion("blk_amp", ("dvx_mv_1v0", "dvx_mv_1v5", "dvx_mv_2v0"), low=-1, high=1, unit="mV",
              reason="1 mV across 100 kohm is 0.2 uA at IOUT, a tenth of the zero-scale limit, and 0.2 % of full scale"),
    Criterion("blk_dac", ("dac_err_na",), high=I_LSB_NA / 2, unit="nA",
              reason=f"every code must stay within half of the {I_LSB_NA:g} nA step of its ideal current, so that the zero "
                     "trim reaches every target to within half a step over its whole range"),
    Criterion("blk_dac", ("dac_monotonic",), low=1, high=1,
              reason="the zero trim searches the codes, so the current must rise with every step"),
    Criterion("blk_gain", ("r_gt0_k",), high=100, unit="kohm",
              reason="the lowest code must stay below the 100 kohm target at the crossing's own temperature; the "
                     "trim itself runs at 27 C, where the five corners hold the 4 % reserve"),
    Criterion("blk_gain", ("r_gt31_k",), low=100, unit="kohm",
              reason="the highest code must stay above the 100 kohm target, as for the lowest"),
    Criterion("blk_gain", ("step_max_pct",), high=1.9, unit="%",
              reason="half the largest step and the rest of the full-scale budget (zero step, supply and mirror, "
                     "1.05 %) must fit the 2 % limit"),
    Criterion("blk_gain", ("monotonic",), low=1, high=1,
              reason="the gain trim searches the codes, so R(GT) must rise with every step"),
    Criterion("blk_mux", ("follow_mv",), high=1, unit="mV",
              reason="INP must follow its own input; 1 mV is 0.2 uA at IOUT, and a wrong code misses by 100 mV"),
    Criterion("blk_mux", ("ron_max_kohm",), high=2, unit="kohm",
              reason="the closed switch adds to the sensor's 10 kohm, and at 2 kohm the input pole with the "
                     "amplifier's gate stays above 100 MHz, far beyond the loop"),
    Criterion("blk_mux", ("mux_idd_na",), high=10, unit="nA",
              reason="the decoder is static, so its supply current is leakage; 10 nA is a hundredth of the "
                     "power-down limit"),
    Criterion("blk_amp_headroom", ("*_margin",), low=0.1, unit="V",
              reason="every amplifier device in the signal path must keep VDSAT + 0.1 V at both ends of the input "
                     "range and both ends of the gain trim, the headroom that the architecture gives the amplifier"),
    Criterion("blk_amp_headroom", ("iout_bad_cases",), low=0, high=0,
              reason="an operating point that did not converge would print margins of a dead circuit, so every "
                     "case must give the expected IOUT with X at VIN"),
    Criterion("blk_amp_pd", ("i_amp_pd_na_*", "i_mir_pd_na_*"), high=10, unit="nA",
              reason="the amplifier and the push-pull pair must draw no more than leakage in power-down; 10 nA is a "
                     "hundredth of the converter's 1 uA power-down limit"),
    Criterion("blk_amp_pd", ("wake_us_*",), high=25, unit="us",
              reason="the amplifier must close its loop within half of the 50 us wake-up, which leaves the other "
                     "half to the bias"),
    Criterion("blk_amp_pd", ("dvx_run_mv_*",), low=-1, high=1, unit="mV",
              reason="the loop must hold X at VIN between the wake and the second power-down, as blk_amp's offset"),
    Criterion("overrange", ("back_from_2v1_us", "back_from_0v9_us", "step_us"), high=10, unit="us",
              reason="IOUT must be back within 1 uA of the running value that the same input gives within the 10 us "
                     "that the settling and channel rows give a full-scale change; a return that never reaches that "
                     "level reads its whole window, which fails"),
    Criterion("blk_gain", ("ron_per_r_u",), high=0.05,
              reason="a closed switch must stay below R_U/20, so that its change with the supply stays out of the "
                     "gain budget"),
]


class RecordError(Exception):
    """A record could not be made from what signoff printed."""


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    temp: float
    vdd: float
    figures: dict = dataclasses.field(default_factory=dict)
    held: bool = False
    fault: str = ""
    netlist: str = ""
    seconds: float = 0.0
    judged: list = dataclasses.field(default_factory=list)

    @property
    def failed(self):
        return bool(self.fault) or any(not passed for _, _, _, passed, _ in self.judged)


def parse_value(word):
    """(least, greatest) from a printed value such as 1.5 or 1.2..1.4, or None where signoff printed none."""
    if word == "none":
        return None
    parts = re.sub(r"\(sigma [^)]*\)$", "", word).split("..")
    try:
        if len(parts) > 2:
            raise ValueError
        numbers = [float(part) for part in parts]
    except ValueError:
        raise RecordError(f"cannot read the value {word!r}") from None
    if not all(map(math.isfinite, numbers)):
        return None
    return min(numbers), max(numbers)


def parse_summary(text, bench):
    """Figures of one run from the summary line of `signoff sim`, as {name: (least, greatest) or None}.

    A run that crashed leaves its fault in place of the figures, which raises RecordError with that text.
    """
    lines = [line for line in text.splitlines() if line.startswith(bench + " ")]
    if len(lines) != 1:
        raise RecordError(f"expected one summary line for {bench}, found {len(lines)}")
    label, found, body = lines[0].partition(": ")
    if not found or not body.strip():
        raise RecordError(f"the summary line for {bench} has no figures: {lines[0]!r}")
    tokens = body.split(", ")

    # Take off the count that signoff prints in place of the figures beyond its 30th
    more = re.fullmatch(r"(.*) and (\d+) more", tokens[-1])
    if more:
        tokens[-1] = more[1]
    figures = {}
    for token in tokens:
        match = re.fullmatch(r"(\w+)=(.+)", token)
        if not match:
            raise RecordError(body)
        figures[match[1]] = parse_value(match[2])
    if more:
        figures["..."] = f"{more[2]} figures not listed by signoff"
    return figures


def add_derived(bench, figures):
    for name, (owner, inputs, formula, _) in DERIVED.items():
        if owner != bench:
            continue
        values = [figures.get(one) for one in inputs]
        if all(isinstance(value, tuple) and value[0] == value[1] for value in values):
            figures[name] = (formula(*[value[0] for value in values]),) * 2
        else:
            figures[name] = None


def judge(bench, figures):
    """(criterion, figure, value, passed, note) for each figure that a criterion of this bench names."""
    judged = []
    for criterion in CRITERIA:
        if criterion.bench != bench:
            continue
        names = []
        for pattern in criterion.figures:
            matches = [name for name in figures if fnmatch.fnmatchcase(name, pattern)]
            if not matches:
                judged.append((criterion, pattern, None, False, "not printed"))
            names += [name for name in matches if name not in names]
        for name in names:
            value = figures[name]
            if not isinstance(value, tuple):
                judged.append((criterion, name, None, False, "no value"))
            else:
                judged.append((criterion, name, value, criterion.holds(value), ""))
    return judged


def run_one(bench, corner, temp, vdd, held, work):
    """Run one bench at one crossing, or at its corner's own point where held, and judge what it printed."""
    run = Run(bench, corner, temp, vdd, held=held)
    folder = work / bench / (f"{corner}_held" if held else f"{corner}_{temp:g}C_{vdd:.1f}V")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    if not held:
        command += ["--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}"]
    if bench in BENCHES and BENCHES[bench][2]:
        command.append("--schematic")
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        run.fault = f"signoff could not start: {error}"
        return run
    run.seconds = time.monotonic() - start
    text = done.stdout + done.stderr
    if folder.is_dir():
        (folder / "sim.log").write_text(text)
    source = re.search(r"Not a sign-off\. (.*?); runs in", text)
    run.netlist = source[1] if source else "not stated"
    try:
        run.figures = parse_summary(done.stdout, bench)
    except RecordError as error:
        run.fault = str(error) or "no figures"
    if done.returncode != 0 and not run.fault:
        last = [line for line in text.splitlines() if line.strip()]
        run.fault = f"signoff sim exited with {done.returncode}: {last[-1] if last else 'no output'}"
    add_derived(bench, run.figures)
    run.judged = judge(bench, run.figures) if not run.fault else []
    return run


def circuit_digest():
    """A digest of every file under WATCHED, so that a change during a record shows."""
    digest = hashlib.sha256()
    for top in WATCHED:
        for path in sorted((ROOT / top).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def provenance(generated):
    """Commit, whether the tree differs from it (leaving out the generated file), date and circuit digest."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{generated}"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git cannot name the commit: {error}") from None
    return {"commit": commit, "dirty": bool(status.strip()), "date": datetime.date.today().isoformat(),
            "digest": circuit_digest()}


def provenance_words(command, generator, start, end):
    """The sentence that names how, where and when a record was made, and whether the circuit moved meanwhile."""
    words = (f"This file is generated by ``{command}`` ({generator}) at commit ``{start['commit']}``"
             + (", with uncommitted changes in the work tree," if start["dirty"] else ", from a clean work tree,")
             + f" on {start['date']}.")
    if end["digest"] != start["digest"]:
        words += (f" The files under {', '.join(WATCHED)} changed while it ran (commit ``{end['commit']}`` at the end), "
                  "so its figures may mix two versions of the circuit. Run it again on a quiet tree.")
    return words


def escape(text):
    """Text for an RST table cell; an underscore is escaped only where it would end a reference."""
    return re.sub(r"([\\*`|]|_(?=\W|$))", r"\\\1", str(text))


def literal(text):
    return f"``{text}``" if text else ""


def list_table(title, header, rows, widths=None):
    """An RST list-table."""
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return lines + [""]


def value_words(value):
    if not isinstance(value, tuple):
        return "none"
    least, greatest = value
    return f"{least:.5g}" if least == greatest else f"{least:.5g} to {greatest:.5g}"


def corner_table(limits_path):
    """The [[corner]] entries of the locked limits, by name."""
    with open(ROOT / limits_path, "rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    return {entry["name"]: entry for entry in entries}


def check_crossings(corners):
    """Refuse a listed crossing that names no corner, repeats, or that a corner holds already."""
    seen = set()
    for corner, temp, vdd, _ in CROSSINGS:
        if corner not in corners:
            raise RecordError(f"the crossing {corner} {temp} C {vdd} V names no corner of {LIMITS}")
        held = corners[corner]
        if math.isclose(held["temp"], temp) and math.isclose(held["vdd"], vdd):
            raise RecordError(f"{corner} holds {temp} C and {vdd} V already")
        if (corner, temp, vdd) in seen:
            raise RecordError(f"the crossing {corner} {temp} C {vdd} V is listed twice")
        seen.add((corner, temp, vdd))


def check_benches(config):
    """Refuse a block bench of the configuration that is neither run nor listed as left out, and a listed one that is gone."""
    with open(ROOT / config, "rb") as stream:
        names = {entry.get("name", "") for entry in tomllib.load(stream).get("bench", [])}
    blocks = {name for name in names if name.startswith("blk_")}
    if unlisted := sorted(blocks - set(BENCHES) - set(NOT_RUN)):
        raise RecordError(f"the block benches {', '.join(unlisted)} are neither run nor listed in NOT_RUN")
    if gone := sorted((set(BENCHES) | set(NOT_RUN) | set(LARGE_SIGNAL)) - names):
        raise RecordError(f"{config} has no bench {', '.join(gone)}")


def crossing_name(corner, temp, vdd):
    return f"{corner} {temp:g} C {vdd:.1f} V"


def point_name(run):
    return f"{crossing_name(run.corner, run.temp, run.vdd)}" + " (held)" * run.held


def outcome(run):
    missed = sum(not passed for _, _, _, passed, _ in run.judged)
    return "crashed" if run.fault else f"fails {missed}" if missed else "works"


def bias_hot_low_r(runs):
    """Where IB_AMP stands at ss with low resistors and 70 C, the crossing that signoff/pending once held open."""
    criterion = next(one for one in CRITERIA if one.bench == "blk_bias" and one.figures == ("i_amp_ua",))
    mine = [run for run in runs if run.bench == "blk_bias" and not run.fault]
    hot = [run for run in mine if run.corner == "ss_rlow" and run.temp == 70]
    values = [(run, run.figures.get("i_amp_ua")) for run in mine]
    values = [(run, value) for run, value in values if isinstance(value, tuple)]
    lines = ["IB_AMP at slow devices, low resistors and 70 C", "-----------------------------------------------", ""]
    if not hot or not values:
        return lines + ["blk_bias printed no IB_AMP at ss_rlow and 70 C in this record, so it cannot say where this "
                        "crossing stands.", ""]
    words = "; ".join(f"{value_words(run.figures.get('i_amp_ua'))} uA at {point_name(run)}" for run in hot)
    least = min(values, key=lambda pair: pair[1][0])
    most = max(values, key=lambda pair: pair[1][1])
    within = all(isinstance(run.figures.get("i_amp_ua"), tuple) and criterion.holds(run.figures["i_amp_ua"]) for run in hot)
    pending = (ROOT / "signoff/pending").read_text() if (ROOT / "signoff/pending").is_file() else ""
    listed = any(line.split()[:1] == ["crossing_bias_hot_low_r"] for line in pending.splitlines())
    return lines + [
        "The make crossings record at c0ecee7 read IB_AMP at 2.33 uA at ss with low resistors and 70 C, above the "
        f"{criterion.words()} window, and signoff/pending held that crossing open as ``crossing_bias_hot_low_r``. "
        f"In this record blk_bias prints {words}, "
        + ("inside the window. " if within else "outside the window. ")
        + f"Over every blk_bias run here IB_AMP spans {least[1][0]:.3g} uA ({point_name(least[0])}) to "
        f"{most[1][1]:.3g} uA ({point_name(most[0])}). signoff/pending "
        + ("still lists" if listed else "no longer lists") + " ``crossing_bias_hot_low_r``.", ""]


def figure_rows(bench, runs):
    """One table row for each figure that the runs of a bench printed: its criterion, then its value in each run."""
    rows = []
    for name in dict.fromkeys(name for run in runs for name in run.figures):
        words = [escape(criterion.words()) for criterion in CRITERIA
                 if criterion.bench == bench and any(fnmatch.fnmatchcase(name, one) for one in criterion.figures)]
        cells = [literal(name), "; ".join(dict.fromkeys(words)) or "recorded"]
        for run in runs:
            value = run.figures.get(name, "absent")
            marks = [passed for _, judged_name, _, passed, _ in run.judged if judged_name == name]
            text = value if isinstance(value, str) else value_words(value)
            cells.append(escape(text) + (" FAIL" if False in marks else ""))
        rows.append(cells)
    if any(run.fault for run in runs):
        rows.append(["run fault", "", *[escape(run.fault) for run in runs]])
    return rows


def large_signal(runs):
    """The whole converter's large-signal returns at the corners that LARGE_SIGNAL names, one table a bench."""
    lines = ["Large-signal recovery", "---------------------", ""]
    for bench, (what, corners) in LARGE_SIGNAL.items():
        mine = [run for run in runs if run.bench == bench]
        lines += [f"``{bench}`` runs {escape(what)} on the whole converter, at the own point of "
                  f"{', '.join(corners)}, as ``signoff sim signoff/bazvi.toml {bench} --corner C``. Each return is "
                  "timed to within 1 uA of the running value that the same input gives, so a converter that "
                  "settles at a wrong level fails. "
                  + ("" if mine else "This record holds no run of it. ")
                  + " ".join(f"At {point_name(run)} it {outcome(run).replace('works', 'met every criterion')}."
                             for run in mine), ""]
        if not mine:
            continue
        header = ["Figure", "Criterion", *[point_name(run) for run in mine]]
        lines += list_table(f"{bench} at its corners", header, figure_rows(bench, mine))
    return lines


def write_record(runs, corners, command, seconds, jobs, start):
    end = provenance(OUTPUT)
    large = [run for run in runs if run.bench in LARGE_SIGNAL]
    runs = [run for run in runs if run.bench not in LARGE_SIGNAL]
    crossed = [run for run in runs if not run.held]
    failures = [run for run in crossed if run.failed]
    stale = [run for run in runs if run.held and run.failed]
    lines = [f".. Generated by scripts/crossings.py ({command}); do not edit.", "",
             "Block benches at the crossings", "==============================", "",
             "Bazvi's five sign-off corners hold each pair of process and resistor corners at one supply and one "
             "temperature. This record runs each block's bench at the other corners of the 3.0 to 3.6 V and "
             "0 to 70 C ranges, so that you can see where a block stops working and no locked row looks. "
             "Every run is one ``signoff sim signoff/bazvi.toml BENCH --corner C --at temp=T --at vdd=V``, and a run "
             "that crashes or prints no figure is a failure. Each bench also runs once at each corner's own point "
             "(marked held), where the locked rows hold the converter, so that you can tell a crossing's failure "
             "from a criterion that no longer fits the circuit.", "",
             provenance_words(command, "scripts/crossings.py", start, end)
             + f" Its {len(runs) + len(large)} runs took {seconds / 60:.1f} min with {jobs} at a time. Run it again after any "
             "change under ip/ or benches/, since the figures are of the circuits as they were then.", ""]

    # Write the summary
    lines += ["Summary", "-------", "",
              f"{len(crossed) - len(failures)} of {len(crossed)} runs at the crossings met every criterion. "
              + ("Every failure is listed below. " if failures else "")
              + (f"{len(stale)} of the {len(runs) - len(crossed)} runs at the held points missed a criterion too, "
                 "so those criteria may no longer fit the circuit." if stale else
                 "Every run at the held points met every criterion."), ""]
    header = ["Point", *[literal(bench) for bench in BENCHES]]
    rows = []
    for point in dict.fromkeys((run.corner, run.temp, run.vdd, run.held) for run in runs):
        mine = {run.bench: run for run in runs if (run.corner, run.temp, run.vdd, run.held) == point}
        rows.append([point_name(next(iter(mine.values()))), *[outcome(mine[bench]) for bench in BENCHES]])
    lines += list_table("Outcome of each bench at each point", header, rows)

    # State the bias at slow devices, low resistors and 70 C
    lines += bias_hot_low_r(runs)

    # Record the large-signal recovery
    lines += large_signal(large)

    # List the failures
    if failures or stale:
        lines += ["Failures", "--------", ""]
        rows = []
        for run in failures + stale:
            if run.fault:
                rows.append([point_name(run), literal(run.bench), "", "", "", escape(run.fault)])
            for criterion, name, value, passed, note in run.judged:
                if not passed:
                    rows.append([point_name(run), literal(run.bench), literal(name), value_words(value),
                                 escape(criterion.words()), escape(note)])
        header = ["Point", "Bench", "Figure", "Value", "Criterion", "Note"]
        lines += list_table("Every figure that missed its criterion", header, rows)

    # List the crossings
    lines += ["Crossings", "---------", "",
              "Every corner of the temperature and supply square is run at each process and resistor pair of the "
              "five corners, except the point that the corner holds already. The benches run in seconds, so the whole "
              "square costs less than a guess at its worst vertices. Resistors move only with a corner, so typical "
              "devices run with typical resistors alone.", ""]
    rows = []
    for corner, temp, vdd, why in CROSSINGS:
        entry = corners[corner]
        rows.append([crossing_name(corner, temp, vdd), entry["process"], entry.get("res", "typical"),
                     f"{entry['temp']:g} C, {entry['vdd']:.1f} V", escape(why)])
    lines += list_table("Crossings run", ["Crossing", "Process", "Resistors", "Corner holds", "Case"], rows)

    # List the benches and criteria
    lines += ["Criteria", "--------", "",
              "Each block is run on the shortest bench that prints the figures that decide whether it works. A figure "
              "with no criterion is recorded only. A pattern such as ``*_margin`` judges every figure that matches it. "
              "The netlists column quotes signoff, which names the cells that it simulated as schematics.", ""]
    rows = []
    for bench, (block, why, schematic) in BENCHES.items():
        mine = [run for run in runs if run.bench == bench]
        netlists = "; ".join(sorted({run.netlist for run in mine}))
        rows.append([literal(bench), block, escape(why), escape(netlists) + " (``--schematic``)" * schematic,
                     f"{sum(run.seconds for run in mine) / len(mine):.1f} s"])
    lines += list_table("Benches run", ["Bench", "Block", "Why this bench", "Netlists", "Mean time of a run"], rows)
    rows = [[literal(bench), escape(why)] for bench, why in NOT_RUN.items()]
    lines += list_table("Block benches not run here", ["Bench", "Why not"], rows)
    rows = []
    for criterion in CRITERIA:
        names = ", ".join(literal(name) for name in criterion.figures)
        rows.append([literal(criterion.bench), names, escape(criterion.words()), escape(criterion.reason)])
    lines += list_table("Criteria", ["Bench", "Figures", "Criterion", "Reason"], rows)
    rows = [[literal(name), literal(bench), escape(words)] for name, (bench, _, _, words) in DERIVED.items()]
    lines += list_table("Figures worked out from printed ones", ["Figure", "Bench", "Formula"], rows)

    # Tabulate every figure
    lines += ["Figures", "-------", "",
              "Each table holds every figure that a bench printed at one corner's own point and at its crossings, "
              "with its criterion. A value that missed its criterion is marked FAIL.", ""]
    for bench in BENCHES:
        lines += [bench, "~" * len(bench), ""]
        for corner in dict.fromkeys(one[0] for one in CROSSINGS):
            mine = [run for run in runs if run.bench == bench and run.corner == corner]
            mine.sort(key=lambda run: not run.held)
            header = ["Figure", "Criterion", *[f"{run.temp:g} C {run.vdd:.1f} V" + " (held)" * run.held for run in mine]]
            lines += list_table(f"{bench} at {corner}", header, figure_rows(bench, mine))
    (ROOT / OUTPUT).write_text("\n".join(lines).rstrip() + "\n")
    return end["digest"] != start["digest"]


def record_options(parser, arguments, jobs, work, command):
    """Parse a record's arguments with the options that every record takes: cores, run folder, command."""
    parser.add_argument("-j", "--jobs", type=int, default=MOST_JOBS, help=f"{jobs}, at most {MOST_JOBS}")
    parser.add_argument("--work", default=work, help="folder for signoff's runs")
    parser.add_argument("--command", default=command, help="the command to name in the record")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= MOST_JOBS:
        parser.error(f"--jobs takes 1 to {MOST_JOBS}")
    return options


def main(arguments):
    parser = argparse.ArgumentParser(description="Run the block benches at the crossings and write doc/crossings.rst.")
    options = record_options(parser, arguments, "benches at a time", "build/records/crossings", "make crossings")
    work = (ROOT / options.work).resolve()

    # Check the tables against the configuration
    corners = corner_table(LIMITS)
    check_crossings(corners)
    check_benches(CONFIG)

    # Run every bench at each corner's own point and at every crossing
    held = [(bench, name, entry["temp"], entry["vdd"], True) for name, entry in corners.items()
            if name in {one[0] for one in CROSSINGS} for bench in BENCHES]
    # Start the long whole-converter runs first, so that the block benches fill the other worker
    cases = [(bench, name, corners[name]["temp"], corners[name]["vdd"], True)
             for bench, (_, names) in LARGE_SIGNAL.items() for name in names]
    cases += held + [(bench, corner, temp, vdd, False) for corner, temp, vdd, _ in CROSSINGS for bench in BENCHES]
    print(f"crossings: {len(cases)} runs, {options.jobs} at a time, in {work}", flush=True)
    before = provenance(OUTPUT)
    start = time.monotonic()
    runs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_one, *case, work) for case in cases]
        for count, future in enumerate(futures, 1):
            run = future.result()
            runs.append(run)
            missed = [name for _, name, _, passed, _ in run.judged if not passed]
            state = f"crashed: {run.fault}" if run.fault else f"fails {', '.join(missed)}" if missed else "works"
            print(f"[{count}/{len(cases)}] {run.bench} at {point_name(run)}: {state}", flush=True)
    seconds = time.monotonic() - start

    # Write the record
    moved = write_record(runs, corners, options.command, seconds, options.jobs, before)
    failed = [run for run in runs if run.failed]
    print(f"crossings: {len(runs) - len(failed)} of {len(runs)} runs met every criterion in {seconds / 60:.1f} min; "
          f"wrote {OUTPUT}", flush=True)
    if moved:
        print("crossings: the circuit files changed during the run, so the record mixes versions", flush=True)
    return 1 if failed or moved else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
