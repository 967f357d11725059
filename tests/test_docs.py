"""Results tables of the README and the datasheet"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import results  # noqa: E402


def between(path, marks):
    text = path.read_text()
    start, end = text.find(marks[0]), text.find(marks[1])
    assert 0 <= start < end, f"{path.name} lacks its results markers"
    return text[start + len(marks[0]):end]


def markdown_tables(text):
    """Each markdown table as a list of rows of cells, header first."""
    tables, current = [], []
    for line in text.splitlines():
        if line.startswith("|"):
            if not line.startswith("|---"):
                current.append([cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]])
        elif current:
            tables.append(current)
            current = []
    return tables + ([current] if current else [])


def rst_tables(text):
    """Each list-table as a list of rows of cells, header first."""
    tables = []
    for block in text.split(".. list-table::")[1:]:
        rows = []
        for line in block.splitlines():
            if line.startswith("   * - "):
                rows.append([line[len("   * - "):]])
            elif line.startswith("     - "):
                rows[-1].append(line[len("     - "):])
        tables.append(rows)
    return tables


def test_readme_and_datasheet_carry_the_same_tables_and_run():
    readme = between(ROOT / "README.md", results.README_MARKS)
    sheet = between(ROOT / "doc" / "datasheet.rst", results.DATASHEET_MARKS)
    run = re.search(r"Run: (.+?)\. Verdicts", readme)
    assert run, "the README's tables name no run"
    assert f"Run: {run[1]}." in sheet
    ours, theirs = markdown_tables(readme), rst_tables(sheet)
    assert len(ours) == 3 and ours == theirs


def test_every_locked_row_is_in_the_tables():
    rows = {row[0] for row in markdown_tables(between(ROOT / "README.md", results.README_MARKS))[0][1:]}
    for limits in results.CONFIGS:
        text = (ROOT / "signoff" / f"{limits}.limits.toml").read_text()
        for name in re.findall(r'(?ms)^\[\[spec\]\]\s*\nname = "(\w+)"', text):
            assert name in rows, f"row {name} is missing from the results table"


def test_unread_status_fails(tmp_path):
    folder = tmp_path / "bazvi"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "OPEN", "figures": {"spec.inl": 0.1}, "checks": {"spec": '
                                        '{"items": [{"name": "inl", "status": "pass", "text": ""}]}}}')
    (folder / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                              "|---|---|---|---|---|---|---|---|\n"
                                              "| inl | at most 1 | 0.1 | uA | tt | 0.1 | 0.1 | fine |\n")
    with pytest.raises(results.ResultsError, match="unread status"):
        results.rows_of(folder)


def test_missing_report_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="cannot read"):
        results.rows_of(tmp_path)


def test_cases_name_their_temperature_and_supply_in_words():
    print("naming signoff's cases in words")
    assert results.in_words("ss_cold temp=70") == "ss_cold at 70 C"
    assert results.in_words("tt temp=27 vdd=3.6") == "tt at 27 C and 3.6 V"
    assert results.in_words("tt temp=0 sample 6") == "tt at 0 C, sample 6"
    assert results.in_words("tt, mean of 20 samples") == "tt, mean of 20 samples"
