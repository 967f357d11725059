#!/usr/bin/env python3
"""Results tables from a whole sign-off run

Writes the results tables of README.md and doc/datasheet.rst from the reports that `signoff run`
leaves in build/signoff/ for the converter and each drawn block, so that both documents carry the same
figures and name the same run. Each table sits between marker comments; the text outside them is
hand-written. The run is named by --run, since a report does not record its commit.

    python3 scripts/results.py --run "signoff run signoff/bazvi.toml -j 8 at 1a2b3c4"
"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# What each drawn block's own configuration simulates
ALONE = {"bazvi_mirror": "extracted mirror alone", "bazvi_gain": "extracted gain string alone",
         "bazvi_dac": "extracted DAC alone"}
CONFIGS = ("bazvi", *ALONE)
# What the converter's rows simulate
CONVERTER = "schematics, extracted mirror, gain string and DAC"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_rlow", "ff_rhigh")
README_MARKS = ("<!-- results: begin, written by scripts/results.py -->", "<!-- results: end -->")
DATASHEET_MARKS = (".. results: begin, written by scripts/results.py", ".. results: end")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Model figures against the transistors' at the same corner and codes
MODEL_COLUMNS = [
    ("Corner", None),
    ("Gain error, upper half: model / transistors (%)", ("model_gain_upper_pct", "transistor_gain_upper_pct")),
    ("Gain error, lower half: model / transistors (%)", ("model_gain_lower_pct", "transistor_gain_lower_pct")),
    ("Agreement (%)", ("gain_agreement_pct",)),
    ("Trim codes GT, z", ("trim_gt", "trim_zt")),
    ("Full scale: model / transistors (%)", ("model_fs_error_pct", "transistor_fs_error_pct")),
    ("IOUT at 1.5 V: model / transistors (uA)", ("model_i_mid_ua", "transistor_i_mid_ua")),
]
# Model figures against the rows that hold the same figure on the transistors: (title, model figure,
# row, where in values.csv with {corner} for the corner, or None for a row that runs elsewhere)
MODEL_ROWS = [
    ("INL (uA)", "model_inl_ua", "inl", "{corner}"),
    ("Full scale at 0 C (%)", "model_fs_error_0c_pct", "full_scale_temperature", "{corner} temp=0"),
    ("Full scale at 70 C (%)", "model_fs_error_70c_pct", "full_scale_temperature", "{corner} temp=70"),
    ("Zero drift (uA)", "model_drift_ua", "zero_drift", None),
    ("Noise (nA)", "model_noise_na", "noise", "{corner} temp={temp}"),
    ("25 kHz residue (uA)", "model_track_residue_ua", "tracking_25k", "{corner}"),
    ("25 kHz THD (dB)", "model_thd_db", "thd_25k", "{corner}"),
    ("10 kHz residue (uA)", "model_track_residue_10k_ua", None, None),
    ("5 kHz residue (uA)", "model_track_residue_5k_ua", None, None),
    ("Loop zero fz (kHz)", "model_loop_fz_khz", None, None),
    ("Lowest crossover (kHz)", "model_loop_fu_least_khz", None, None),
]
CORNER_TEMPS = {"tt": 27, "ss_cold": 0, "ff_hot": 70, "ss_rlow": 0, "ff_rhigh": 70}


class ResultsError(RuntimeError):
    """A report is missing or cannot be read."""


def read_report(folder):
    path = folder / "report.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from None


def read_table(folder):
    """Rows of signoff's spec/table.md as dicts of its columns."""
    path = folder / "spec" / "table.md"
    try:
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise ResultsError(f"{path} has no table")
    # Split on bars that the table did not escape
    split = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines]
    header = split[0]
    rows = [dict(zip(header, cells)) for cells in split[2:]]
    if any(len(cells) != len(header) for cells in split[2:]):
        raise ResultsError(f"{path} has a row with the wrong number of columns")
    return rows


def in_words(where):
    """A case as signoff names it, with its temperature and supply in words: "ss_cold at 70 C"."""
    where = re.sub(r"\btemp=(-?[\d.]+)", r"at \1 C", where)
    where = re.sub(r"\bvdd=([\d.]+)", r"at \1 V", where)
    return where.replace(" C at ", " C and ").replace(" C sample", " C, sample")


def rows_of(folder):
    """(name, limit, worst, unit, where, source, status) for each spec row, in the report's order."""
    report = read_report(folder)
    try:
        # Name the table's rows by the report's figures, which come in the table's order
        names = [key.split(".", 1)[1] for key in report["figures"] if key.startswith("spec.")]
        gating = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError, AttributeError) as error:
        raise ResultsError(f"{folder}/report.json lacks its spec figures or items: {error}") from None
    table = read_table(folder)
    if len(names) != len(table):
        raise ResultsError(f"{folder}: {len(names)} rows in report.json, {len(table)} in spec/table.md")
    rows = []
    for name, row in zip(names, table):
        status = row["Status"]
        match = re.match(r"(met|missed|measured|not measured)(?: on the (.+?))?( \(stretch\))?$", status)
        if not match:
            raise ResultsError(f"unread status {status!r} of row {name}")
        word, source, stretch = match.groups()
        figure = report["figures"][f"spec.{name}"]
        if row["Worst"] and (figure is None or abs(float(row["Worst"]) - figure) > 1e-4 * max(abs(figure), 1e-12)):
            raise ResultsError(f"row {name}: table's worst {row['Worst']} is not the report's {figure}")
        if not stretch and (name not in gating or (word == "met") != (gating[name] == "pass")):
            raise ResultsError(f"row {name}: report says {gating.get(name)}, table says {status}")
        limit = row["Limit"].replace("at most", "max").replace("at least", "min")
        unit = row["Unit"]
        limit = f"{limit} {unit}" if limit != "no limit" else limit
        worst = f"{row['Worst']} {unit}" if row["Worst"] else "no figure"
        source = {"schematic": CONVERTER}.get(source, source) if source else "layout"
        if name == "model_agreement":
            source = f"model against {CONVERTER}"
        rows.append((name, limit, worst, in_words(row["Where"]) or "-", source,
                     word + (" (stretch)" if stretch else "")))
    return report["verdict"], rows


def model_figures(folder):
    """The model bench's printed figures at each corner of the run."""
    figures = {}
    for corner in CORNERS:
        path = folder / "spec" / "model" / corner / "command.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise ResultsError(f"cannot read {path}: {error}") from None
        values = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", text)}
        wanted = {key for _, keys in MODEL_COLUMNS if keys for key in keys} | {key for _, key, *_ in MODEL_ROWS}
        if missing := sorted(wanted - values.keys()):
            raise ResultsError(f"{path} printed no {', '.join(missing)}")
        figures[corner] = values
    return figures


def number(value, digits=4):
    if float(value).is_integer() and abs(value) < 1e4:
        return f"{int(value)}"
    return f"{value:.{digits}g}"


def read_values(folder):
    """{(row, where): value} from signoff's spec/values.csv."""
    path = folder / "spec" / "values.csv"
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise ResultsError(f"{path} has no header of row, where and value")
    values = {}
    for cells in lines[1:]:
        try:
            values[(cells[0], cells[1])] = float(cells[2])
        except (IndexError, ValueError):
            raise ResultsError(f"unread line {cells!r} in {path}") from None
    return values


def model_tables(figures, values):
    agree = [[corner] + [" / ".join(number(figures[corner][key]) for key in keys) if len(keys) == 2 and
                         not keys[0].startswith("trim") else ", ".join(number(figures[corner][key]) for key in keys)
                         for _, keys in MODEL_COLUMNS[1:]] for corner in CORNERS]
    only = []
    for corner in CORNERS:
        cells = [corner]
        for _, key, row, where in MODEL_ROWS:
            model = number(figures[corner][key])
            # Set the row's transistor figure beside the model's where the row runs at this corner
            place = where.format(corner=corner, temp=CORNER_TEMPS[corner]) if where else None
            cells.append(f"{model} / {number(values[(row, place)])}" if (row, place) in values else model)
        only.append(cells)
    header = ["Corner"] + [title for title, *_ in MODEL_ROWS]
    return ([title for title, _ in MODEL_COLUMNS], agree), (header, only)


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def rst(header, rows):
    """A list-table, since the cells hold text of every width."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def replace_between(text, marks, body, path):
    start, end = text.find(marks[0]), text.find(marks[1])
    if start < 0 or end < start:
        raise ResultsError(f"{path} lacks the markers {marks[0]!r} and {marks[1]!r}")
    return text[:start + len(marks[0])] + "\n\n" + body + "\n\n" + text[end:]


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made the reports, named as its command and commit")
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"), help="where signoff left its reports")
    options = parser.parse_args(arguments)
    try:
        build = Path(options.build)
        verdict, rows = rows_of(build / "bazvi")
        blocks = {config: rows_of(build / config) for config in ALONE}
        figures = model_figures(build / "bazvi")
        values = read_values(build / "bazvi")
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    header = ["Row", "Limit", "Worst", "Where", "From", "Status"]
    all_rows = [list(row) for row in rows]
    for config, (_, block_rows) in blocks.items():
        all_rows += [[*row[:4], ALONE[config], row[5]] for row in block_rows]
    (agree_header, agree), (only_header, only) = model_tables(figures, values)
    verdicts = [f"bazvi.toml SIGNOFF {verdict}"] + [f"{config}.toml SIGNOFF {block_verdict}"
                                                    for config, (block_verdict, _) in blocks.items()]
    intro = f"Run: {options.run}. Verdicts: {', '.join(verdicts)}."
    model_intro = ("The model against the transistors, from the model bench of the same run, at each corner's "
                   "own temperature and supply; the gain errors are at the nominal codes (GT = 13, z = 0), the rest at "
                   "the codes that the solver gave the transistors.")
    model_only = ("The model's own figures at the same codes, as model / transistors where the row holds the same "
                  "figure at that corner in the same run: INL against inl, the full scale at 0 and 70 C against "
                  "full_scale_temperature, the noise (GT = 0, z = +15, at the corner's own temperature) against "
                  "noise, which runs at ss_cold alone, and the 25 kHz residue and THD against tracking_25k and "
                  "thd_25k. zero_drift holds mismatch samples at tt, so the model's nominal drift stands alone, "
                  "and no row runs at 10 or 5 kHz.")
    readme_body = "\n\n".join([intro, markdown(header, all_rows), model_intro, markdown(agree_header, agree),
                               model_only, markdown(only_header, only)])
    sheet_body = "\n\n".join([intro, rst(header, all_rows), model_intro, rst(agree_header, agree),
                              model_only, rst(only_header, only)])
    try:
        for path, marks, body in ((ROOT / "README.md", README_MARKS, readme_body),
                                  (ROOT / "doc" / "datasheet.rst", DATASHEET_MARKS, sheet_body)):
            path.write_text(replace_between(path.read_text(), marks, body, path))
    except (OSError, ResultsError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"results: wrote the tables of README.md and doc/datasheet.rst for {options.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
