#!/usr/bin/env python3
"""Trim solver against the transistors"""

import argparse
import concurrent.futures
import importlib.util
import math
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.trim import GT_RANGE, SPAN_TARGET, Z_RANGE  # noqa: E402
from crossings import WATCHED, RecordError, escape, list_table, parse_summary, provenance, record_options  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bazvi.toml"
OUTPUT = "doc/solver.rst"
BENCH = "solvercheck"
CORNERS = ("tt", "ss_cold", "ff_hot")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def load_bench():
    """The bench module, loaded under its own name, since this script shares its file name."""
    spec = importlib.util.spec_from_file_location("solver_bench", ROOT / "benches" / "solver_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()

# Figures that the bench prints once for each corner
CODES = ("solver_gt", "solver_zt", "best_gt", "best_zt", "solver_is_best")
ERRORS = ("solver_fs_error_pct", "solver_zs_error_ua", "best_fs_error_pct", "best_zs_error_ua")
TRIM_LINE = re.compile(r"(?m)^trimmed to GT = (\d+), ZT = (-?\d+) after (\d+) pairs of readings$")


def parse_figures(text):
    """{name: number} from the bench's `name = number` lines; a garbled or repeated figure raises RecordError."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+)\s*=\s*(.*?)\s*", line)
        if not match:
            continue
        name, word = match[1], match[2]
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise RecordError(f"cannot read the figure {line.strip()!r}")
        if name in figures:
            raise RecordError(f"the figure {name} is printed twice")
        figures[name] = float(word)
    return figures


def whole(figures, name, allowed):
    """A printed code as an integer inside its range."""
    if name not in figures:
        raise RecordError(f"no figure {name}")
    value = figures[name]
    if not value.is_integer() or int(value) not in allowed:
        raise RecordError(f"{name} = {value:g} is no code in {allowed.start} to {allowed.stop - 1}")
    return int(value)


def read_check(figures):
    """The solver's and the best codes, their errors and the grid of codes read, checked against each other."""
    solver = whole(figures, "solver_gt", GT_RANGE), whole(figures, "solver_zt", Z_RANGE)
    best = whole(figures, "best_gt", GT_RANGE), whole(figures, "best_zt", Z_RANGE)
    if missing := [name for name in ("solver_is_best", *ERRORS) if name not in figures]:
        raise RecordError(f"no figure {', '.join(missing)}")

    # Gather the grid of codes around the solver's
    grid, expected = {}, set(CODES + ERRORS)
    for gt in bench.neighbours(solver[0], GT_RANGE):
        for zt in bench.neighbours(solver[1], Z_RANGE):
            names = {key: f"{bench.code_name(gt, zt)}_{key}" for key in bench.CODE_FIGURES}
            if missing := [name for name in names.values() if name not in figures]:
                raise RecordError(f"no figure {', '.join(missing)}")
            grid[(gt, zt)] = {key: figures[name] for key, name in names.items()}
            expected |= set(names.values())
    if unexpected := sorted(set(figures) - expected):
        raise RecordError(f"figures of no code around the solver's: {', '.join(unexpected)}")

    # Pick the best code again from the printed grid
    try:
        picked = bench.pick_best(grid, *solver)
    except ValueError as error:
        raise RecordError(str(error)) from None
    if picked != best:
        raise RecordError(f"the bench names GT = {best[0]}, ZT = {best[1]} best, but its grid gives {picked}")
    if figures["solver_is_best"] != int(solver == best):
        raise RecordError(f"solver_is_best = {figures['solver_is_best']:g} with solver {solver} and best {best}")

    # Check the errors against the grid
    for who, code in (("solver", solver), ("best", best)):
        for key, name in (("fs_pct", f"{who}_fs_error_pct"), ("zs_ua", f"{who}_zs_error_ua")):
            if not math.isclose(figures[name], grid[code][key], rel_tol=1e-5, abs_tol=1e-12):
                raise RecordError(f"{name} = {figures[name]:g} differs from {grid[code][key]:g} at the code {code}")
    return {"solver": solver, "best": best, "grid": grid, "agree": solver == best,
            "errors": {name: figures[name] for name in ERRORS}}


def check_summary(text, figures):
    """Compare the figures on signoff's summary line with the bench's own, to five digits."""
    for name, value in parse_summary(text, BENCH).items():
        if name == "...":
            continue
        if value is None or name not in figures:
            raise RecordError(f"signoff printed {name} = {value}, which the bench's log lacks")
        if not all(math.isclose(one, figures[name], rel_tol=1e-4, abs_tol=1e-12) for one in value):
            raise RecordError(f"signoff printed {name} = {value[0]:g}, the bench's log {figures[name]:g}")


def fault_words(text, returncode):
    """signoff's own words on a run that failed."""
    line = next((line for line in text.splitlines() if line.startswith(BENCH + " ")), None)
    if line is not None:
        return line.partition(": ")[2].strip() or line
    last = [line for line in text.splitlines() if line.strip()]
    return f"signoff sim exited with {returncode}: {last[-1] if last else 'no output'}"


def run_corner(corner, work):
    """Run the bench at one corner through signoff sim and read what it printed."""
    folder = work / corner
    out = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    result = {"corner": corner, "command": " ".join(command), "fault": "", "check": None, "pairs": None,
              "netlists": "not stated", "seconds": 0.0}
    print(f"solver-check: {corner}: {result['command']}", flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text, returncode = done.stdout + done.stderr, done.returncode
    except OSError as error:
        result["fault"] = f"signoff could not start: {error}"
        return result
    result["seconds"] = time.monotonic() - start
    if folder.is_dir():
        (folder / "sim.log").write_text(text)
    netlists = re.search(r"Not a sign-off\. (.*?); runs in", text)
    if netlists:
        result["netlists"] = netlists[1]

    # Take the failure in signoff's words
    if returncode != 0:
        result["fault"] = fault_words(text, returncode)
        return result

    # Read every figure from the bench's log, since signoff's summary line lists only the first 30
    log = folder / "spec" / BENCH / corner / "command.log"
    try:
        printed = log.read_text()
        figures = parse_figures(printed)
        check_summary(done.stdout, figures)
        result["check"] = read_check(figures)
        trimmed = TRIM_LINE.findall(printed)
        if len(trimmed) != 1:
            raise RecordError(f"expected one line 'trimmed to ...' in {log.name}, found {len(trimmed)}")
        gt, zt, pairs = map(int, trimmed[0])
        if (gt, zt) != result["check"]["solver"]:
            raise RecordError(f"the trim line names GT = {gt}, ZT = {zt}, the figures {result['check']['solver']}")
        result["pairs"] = pairs
    except OSError as error:
        result["fault"] = f"cannot read the bench's log: {error}"
    except RecordError as error:
        result["fault"] = str(error) or "no figures"
    if result["fault"]:
        result["check"] = None
    return result


def short_commit(commit):
    try:
        return subprocess.run(["git", "rev-parse", "--short", commit], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git cannot shorten the commit: {error}") from None


def code_words(code):
    return f"GT {code[0]}, ZT {code[1]:+d}" if code[1] else f"GT {code[0]}, ZT 0"


def render(results, command, seconds, jobs, start, end):
    """The record's text."""
    failed = [result for result in results if result["fault"]]
    agreed = [result for result in results if result["check"] and result["check"]["agree"]]
    target = SPAN_TARGET * 1e6
    lines = [f".. Generated by scripts/solver_check.py ({command}); do not edit.", "",
             "Trim solver against the transistors", "===================================", "",
             "You trim each Bazvi part once, at 27 C and 3.3 V, with the production solver in ``bazvi/trim.py``. "
             "It reads IOUT at VIN = 1.0 and 2.0 V, sets the gain code GT so that the span I(2.0) - I(1.0) "
             f"comes nearest its target of {target:g} uA, and sets the zero code ZT so that the midpoint "
             "(I(1.0) + I(2.0)) / 2 comes nearest zero. This record checks that the codes it programs are the best "
             "ones by that same target: at each of the corners " + ", ".join(CORNERS) + " it trims the part on the "
             "transistors, then reads IOUT at VIN = 1.0, 1.5 and 2.0 V at every code within one step of the "
             "solver's GT and ZT, at 27 C and 3.3 V.", "",
             f"This file is generated by ``{command}`` (scripts/solver_check.py) at commit ``{short_commit(start['commit'])}``"
             + (", with uncommitted changes in the work tree," if start["dirty"] else ", from a clean work tree,")
             + f" on {start['date']}. Each corner is one ``signoff sim {CONFIG} {BENCH} --corner C --samples 0 -j 1 "
             "--out build/signoff/work/solver/C`` run of ``benches/solver_check.py``, whose figures are read from the "
             f"bench's command.log. The {len(results)} runs took {seconds / 60:.1f} min with {jobs} at a time. "
             "The check fails when a corner fails or when the solver's codes are not the best ones."]
    if end["digest"] != start["digest"]:
        lines[-1] += (f" The files under {', '.join(WATCHED)} changed while it ran, so its figures may mix two "
                      "versions of the circuit. Run it again on a quiet tree.")
    lines.append("")

    # Write the summary
    ran = len(results) - len(failed)
    words = f"{len(failed)} of {len(results)} corners failed, each with its reason below. " if failed else "Every corner ran. "
    words += f"The solver's codes are the best ones at {len(agreed)} of the {ran} that ran." if ran else "No corner gave codes."
    lines += ["Summary", "-------", "", words, ""]
    rows = []
    for result in results:
        check = result["check"]
        if check is None:
            rows.append([result["corner"], "failed", "", "", "", "", "", "", escape(result["fault"])])
            continue
        errors = check["errors"]
        rows.append([result["corner"], code_words(check["solver"]), code_words(check["best"]),
                     "yes" if check["agree"] else "no", f"{errors['solver_fs_error_pct']:.3f}",
                     f"{errors['solver_zs_error_ua']:.4f}", f"{errors['best_fs_error_pct']:.3f}",
                     f"{errors['best_zs_error_ua']:.4f}", f"ran, trimmed in {result['pairs']} pairs of readings"])
    header = ["Corner", "Solver's codes", "Best codes", "Agree", "Solver full-scale error (%)",
              "Solver zero-scale error (uA)", "Best full-scale error (%)", "Best zero-scale error (uA)", "Run"]
    lines += list_table("Solver's and best codes at each corner", header, rows)

    # Explain the pick
    lines += ["How the best code is picked", "---------------------------", "",
              "The bench picks the gain code first and the zero code after it, in the solver's own order and by its "
              f"own target. Best GT is the code whose span, read at the solver's ZT, is nearest {target:g} uA "
              "(``bazvi.trim.SPAN_TARGET``). Best ZT is then the code whose midpoint, read at the best GT, is nearest "
              "zero. An exact tie keeps the solver's code. The script picks both again from the printed grid and "
              "fails a corner where the bench named others.", "",
              "Note that the best code need not have the least full-scale error at 27 C. The solver aims the span "
              "0.5 % high, so that the error is centred over 0 to 70 C, and one GT step moves the span by about "
              "1.4 %, so a neighbouring code can have the smaller error at 27 C alone.", ""]
    rows = [["Span (uA)", "I(2.0) - I(1.0)"],
            ["Midpoint (uA)", "(I(1.0) + I(2.0)) / 2, which the solver trims to zero"],
            ["Full-scale error (%)", "the worst of abs(I(1.0) + 100 uA) and abs(I(2.0) - 100 uA), against 100 uA "
                                     "(``bazvi.measure.full_scale_error``)"],
            ["Zero-scale error (uA)", "abs(I(1.5))"]]
    lines += list_table("Figures of each code", ["Figure", "From IOUT at 27 C and 3.3 V"], rows)

    # Tabulate the codes read at each corner
    lines += ["Codes read", "----------", ""]
    for result in results:
        lines += [result["corner"], "~" * len(result["corner"]), ""]
        if result["check"] is None:
            lines += [f"The run failed: {escape(result['fault'])}", ""]
            continue
        check = result["check"]
        lines += [f"signoff states the netlists as \"{escape(result['netlists'])}\"; the cells that it does not name "
                  "there are simulated from their extracted layout. The solver trimmed the part to "
                  f"{code_words(check['solver'])} in {result['pairs']} pairs of readings. The run took "
                  f"{result['seconds']:.0f} s.", ""]
        rows = []
        for code, figures in sorted(check["grid"].items()):
            marks = [who for who, one in (("solver", check["solver"]), ("best", check["best"])) if one == code]
            rows.append([str(code[0]), f"{code[1]:+d}" if code[1] else "0", f"{figures['span_ua']:.3f}",
                         f"{figures['mid_ua']:.4f}", f"{figures['fs_pct']:.3f}", f"{figures['zs_ua']:.4f}",
                         ", ".join(marks)])
        header = ["GT", "ZT", "Span (uA)", "Midpoint (uA)", "Full-scale error at 27 C (%)", "Zero-scale error (uA)",
                  "Code"]
        lines += list_table(f"Codes read at {result['corner']}", header, rows)
    return "\n".join(lines).rstrip() + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="Check the trim solver against the transistors and write doc/solver.rst.")
    options = record_options(parser, arguments, "corners at a time", "build/signoff/work/solver", "make solver-check")
    work = (ROOT / options.work).resolve()

    # Run the bench at each corner
    before = provenance(OUTPUT)
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda corner: run_corner(corner, work), CORNERS))
    seconds = time.monotonic() - start
    for result in results:
        check = result["check"]
        if check is None:
            print(f"solver-check: {result['corner']} failed: {result['fault']}", flush=True)
            continue
        errors = check["errors"]
        print(f"solver-check: {result['corner']}: solver {code_words(check['solver'])}, best {code_words(check['best'])}, "
              f"agree {'yes' if check['agree'] else 'no'}; full-scale {errors['solver_fs_error_pct']:.3f} % and "
              f"{errors['best_fs_error_pct']:.3f} %, zero-scale {errors['solver_zs_error_ua']:.4f} uA and "
              f"{errors['best_zs_error_ua']:.4f} uA", flush=True)

    # Write the record
    after = provenance(OUTPUT)
    (ROOT / OUTPUT).write_text(render(results, options.command, seconds, options.jobs, before, after))
    failed = [result["corner"] for result in results if result["fault"]]
    differ = [result["corner"] for result in results if result["check"] and not result["check"]["agree"]]
    moved = after["digest"] != before["digest"]
    print(f"solver-check: {len(results) - len(failed)} of {len(results)} corners ran, the solver is best at "
          f"{len(results) - len(failed) - len(differ)}, in {seconds / 60:.1f} min; wrote {OUTPUT}", flush=True)
    if moved:
        print("solver-check: the circuit files changed during the run, so the record mixes versions", flush=True)
    return 1 if failed or differ or moved else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
