import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def rows():
    return results_table.spec_rows(str(ROOT / "signoff" / "sialdo.toml"))


def test_locked_rows_come_first():
    listed = list(rows().values())
    first_project = next(index for index, row in enumerate(listed) if not row["locked"])
    assert all(row["locked"] for row in listed[:first_project])
    assert listed[0]["name"] == "regulation_tt"


def test_readme_rows():
    block = results_table.render(results_table.read_table(CASES / "results_table.md"), rows(), "case run")
    lines = [line for line in block.splitlines() if line.startswith("| ")]
    assert "| 132.43 | mV | ss_cold | transistors, loopcore extracted | met |" in lines[1]
    # a row with no limit gives its greatest value, not its first sample
    assert "| 6.412 | mV | tt, greatest of the run |" in lines[2]
    assert lines[3].endswith("| % |  |  | not measured |")


def test_characteristics():
    values = results_table.read_values(CASES / "results_values.csv")
    sheet = results_table.render_sheet(values, rows(), "case run", locked=True)
    undershoot = next(line for line in sheet.splitlines() if line.startswith("| Undershoot"))
    assert "| 62.34 (ff_hot) | 62.8 | 132.4 (ss_cold) | mV | at most 150 |" in undershoot
    untrimmed = next(line for line in sheet.splitlines() if line.startswith("| Output error at 1 mA before"))
    assert "| 0.001 (tt sample 3) | 0.862 | 6.412 (tt sample 2) | mV | none |" in untrimmed


def test_missing_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    with pytest.raises(SystemExit):
        results_table.replace_block(readme, results_table.BEGIN, results_table.END, "x")


def test_garbled_values(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nundershoot,tt,abc,mV,schematic\n")
    with pytest.raises(SystemExit):
        results_table.read_values(values)
