#!/usr/bin/env python3
"""Mismatch populations at the resistor corners"""

import argparse
import csv
import itertools
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings import RecordError, escape, list_table, literal, provenance, provenance_words, record_options  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bazvi.toml"
OUTPUT = "doc/mismatch.rst"
ROWS = ("full_scale_mismatch", "zero_scale_mismatch")
CORNERS = ("ss_cold", "ff_hot")
SAMPLES = 50


def load_rows(config):
    """Every [[spec]] row of a configuration and the files that it includes, by name."""
    found, pending = {}, [config]
    while pending:
        path = pending.pop()
        with open(ROOT / path, "rb") as stream:
            entries = tomllib.load(stream)
        included = entries.get("include", [])
        pending += [included] if isinstance(included, str) else included
        for row in entries.get("spec", []):
            found[row["name"]] = row
    return found


def conditions(row):
    """The row's own conditions as {name: [numbers]}."""
    return {name: [float(one) for one in (value if isinstance(value, list) else [value])]
            for name, value in sorted(row.get("at", {}).items())}


def parse_where(text):
    """(corner, {name: number}, sample) from a place in signoff's values.csv, such as 'ff_hot temp=0.0 sample 3'."""
    match = re.fullmatch(r"(\w+)((?: \w+=\S+)*) sample (\d+)", text.strip())
    if not match:
        raise RecordError(f"cannot read the place {text!r}")
    changes = {}
    for word in match[2].split():
        name, _, value = word.partition("=")
        try:
            changes[name] = float(value)
        except ValueError:
            raise RecordError(f"cannot read the condition {word!r} in {text!r}") from None
    return match[1], changes, int(match[3])


def read_values(path, row):
    """{(corner, conditions): {sample: value}} for one row of values.csv; a value that is not finite stays as text."""
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise RecordError(f"{path} lacks the columns row, where and value")
        for line in reader:
            if line["row"] != row:
                continue
            corner, changes, sample = parse_where(line["where"])
            key = (corner, tuple(sorted(changes.items())))
            try:
                value = float(line["value"])
            except ValueError:
                value = line["value"]
            if isinstance(value, float) and not math.isfinite(value):
                value = line["value"]
            if sample in found.setdefault(key, {}):
                raise RecordError(f"{path} holds sample {sample} of {row} at {line['where']} twice")
            found[key][sample] = value
    return found


def margin(value, low, high):
    """Distance inside the limits, negative outside."""
    sides = [value - low] if low is not None else []
    if high is not None:
        sides.append(high - value)
    return min(sides, default=0.0)


def population(values, samples, low, high):
    """Worst, its sample, mean, sigma, and the failing samples of one population.

    values maps sample numbers to figures; a sample from 1 to samples that is absent or not a finite number fails.
    """
    numbers = {sample: value for sample, value in values.items() if isinstance(value, float)}
    failing = []
    for sample in range(1, samples + 1):
        if sample not in values:
            failing.append((sample, None, "no figure"))
        elif sample not in numbers:
            failing.append((sample, None, f"not a number: {values[sample]}"))
        elif margin(numbers[sample], low, high) < 0:
            failing.append((sample, numbers[sample], "beyond the limit"))
    failing += [(sample, value, "not a sample of this run") for sample, value in sorted(values.items())
                if not 1 <= sample <= samples]
    if not numbers:
        return {"worst": None, "worst_sample": None, "mean": None, "sigma": None, "failing": failing, "count": 0}
    worst_sample = min(sorted(numbers), key=lambda sample: margin(numbers[sample], low, high))
    return {"worst": numbers[worst_sample], "worst_sample": worst_sample, "mean": statistics.fmean(numbers.values()),
            "sigma": statistics.stdev(numbers.values()) if len(numbers) > 1 else None, "failing": failing,
            "count": len(numbers)}


def run_population(name, row, corner, samples, jobs, work):
    """Run one row's bench over its samples at one corner, and read its figures."""
    bench = row["figure"].rpartition(".")[0]
    folder = work / f"{name}_{corner}"

    # Pass the row's own conditions, so that other rows on the bench share these runs and add none at other temperatures
    at = conditions(row)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "-j", str(jobs),
               "--out", str(folder)]
    command += [word for key, values in at.items() for word in ("--at", f"{key}={','.join(f'{value:g}' for value in values)}")]
    print(f"mismatch: {name} at {corner}, {samples} samples: {' '.join(command)}", flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text = done.stdout + done.stderr
        returncode = done.returncode
    except OSError as error:
        text, returncode = f"signoff could not start: {error}", None
    seconds = time.monotonic() - start
    if folder.is_dir():
        (folder / "sim.log").write_text(text)

    # Take signoff's statement of the netlists and its own verdict on the row
    netlists = re.search(r"Not a sign-off\. (.*?); runs in", text)
    netlists = netlists[1] if netlists else "not stated"
    verdict = re.search(rf"(?m)^row {re.escape(name)}, (.*)$", text)
    verdict = verdict[1] if verdict else "no verdict printed: " + (text.strip().splitlines() or ["no output"])[-1]
    try:
        values = read_values(folder / "spec" / "values.csv", name)
        fault = ""
    except (OSError, RecordError) as error:
        values, fault = {}, str(error)

    # Gather every combination of the row's conditions, found or not
    low, high = row.get("min"), row.get("max")
    groups = []
    for combination in itertools.product(*at.values()):
        key = (corner, tuple(sorted(zip(at, combination))))
        found = values.pop(key, {})
        groups.append({"corner": corner, "conditions": dict(zip(at, combination)), **population(found, samples, low, high)})
    for key, found in values.items():
        fault += f"; unexpected place {key}"
    print(f"mismatch: {name} at {corner} took {seconds / 60:.1f} min; signoff: {verdict}", flush=True)
    return {"name": name, "row": row, "corner": corner, "verdict": verdict, "netlists": netlists, "fault": fault, "returncode": returncode,
            "seconds": seconds, "groups": groups, "command": " ".join(command)}


def number(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def place(group):
    words = [f"{value:g} C" if name == "temp" else f"{value:g} V" if name == "vdd" else f"{name} = {value:g}"
             for name, value in group["conditions"].items()]
    return ", ".join([group["corner"], *words])


def limit_words(row):
    parts = [f"at least {row['min']:g}"] if "min" in row else []
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def write_record(results, samples, command, seconds, jobs, start):
    end = provenance(OUTPUT)
    failing = sum(len(group["failing"]) for result in results for group in result["groups"])
    lines = [f".. Generated by scripts/mismatch.py ({command}); do not edit.", "",
             "Mismatch populations", "====================", "",
             "Bazvi's two-point trim cancels the gains of both halves at the ends of the input range, and what it "
             "leaves at mid-scale and full scale depends on how the NMOS and PMOS halves match. This record runs the "
             f"mismatch rows over {samples} fixed-seed samples, each trimmed on its own, at the two resistor corners, "
             "where the trim codes sit furthest from nominal, and at each row's own temperatures. The CI run holds "
             "the same rows at typical with fewer samples.", "",
             provenance_words(command, "scripts/mismatch.py", start, end)
             + f" The runs took {seconds / 60:.1f} min with -j {jobs}. Each population is one "
             f"``signoff sim signoff/bazvi.toml BENCH --corner C --samples {samples} --at temp=...`` run, read from its "
             "spec/values.csv. Sample numbers are signoff's seeds. Sigma is the sample standard deviation. "
             "A sample without a figure is a failure. Note that signoff gives a row no figures at all when any "
             "of its samples fails, so every sample of that population is then listed.", ""]

    # Write the populations
    lines += ["Results", "-------", "",
              f"{failing} sample{'s' * (failing != 1)} failed in all." if failing else "Every sample met its row's limit.", ""]
    rows = []
    for result in results:
        for group in result["groups"]:
            rows.append([literal(result["name"]), escape(place(group)), f"{group['count']} of {samples}",
                         number(group["worst"]), str(group["worst_sample"] or "none"), number(group["mean"]),
                         number(group["sigma"], 3), escape(limit_words(result["row"])), str(len(group["failing"]))])
    lines += list_table("Worst, mean and sigma of each population",
                        ["Row", "Corner", "Figures", "Worst", "Worst sample", "Mean", "Sigma", "Limit", "Failing"], rows)

    # Write signoff's verdicts
    rows = [[literal(result["name"]), result["corner"], escape(result["verdict"]), escape(result["netlists"]),
             escape(result["fault"]) or "none", f"{result['seconds'] / 60:.1f} min"] for result in results]
    header = ["Row", "Corner", "Verdict", "Netlists", "Fault in the record", "Time"]
    lines += list_table("signoff's verdict on each run", header, rows)

    # List the failing samples
    lines += ["Failing samples", "---------------", ""]
    rows = [[literal(result["name"]), escape(place(group)), str(sample), number(value, 5), escape(limit_words(result["row"])),
             escape(note)]
            for result in results for group in result["groups"] for sample, value, note in group["failing"]]
    if rows:
        lines += list_table("Every sample that failed", ["Row", "Corner", "Sample", "Value", "Limit", "Note"], rows)
    else:
        lines += ["No sample failed.", ""]

    # List the rows
    lines += ["Rows", "----", ""]
    rows = [[literal(result["name"]), literal(result["row"]["figure"]), escape(result["row"].get("about", ""))]
            for result in {one["name"]: one for one in results}.values()]
    lines += list_table("Rows run", ["Row", "Figure", "About"], rows)
    (ROOT / OUTPUT).write_text("\n".join(lines).rstrip() + "\n")
    return failing, end["digest"] != start["digest"]


def main(arguments):
    parser = argparse.ArgumentParser(description="Run the mismatch rows at the resistor corners and write doc/mismatch.rst.")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples in each population")
    options = record_options(parser, arguments, "cores for signoff sim", "build/records/mismatch", "make mismatch")
    if options.samples < 2:
        parser.error("--samples takes 2 or more")
    work = (ROOT / options.work).resolve()

    # Find the rows
    rows = load_rows(CONFIG)
    if missing := [name for name in ROWS if name not in rows]:
        raise RecordError(f"{CONFIG} has no row {', '.join(missing)}")

    # Run each row at each corner
    before = provenance(OUTPUT)
    start = time.monotonic()
    results = [run_population(name, rows[name], corner, options.samples, options.jobs, work)
               for name in ROWS for corner in CORNERS]
    seconds = time.monotonic() - start

    # Write the record
    failing, moved = write_record(results, options.samples, options.command, seconds, options.jobs, before)
    print(f"mismatch: {failing} failing samples in {seconds / 60:.1f} min; wrote {OUTPUT}", flush=True)
    if moved:
        print("mismatch: the circuit files changed during the run, so the record mixes versions", flush=True)
    return 1 if failing or moved or any(result["fault"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
