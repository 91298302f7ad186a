"""The datasheet's rows table, from a small values file of signoff."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def written(tmp_path, values="values.csv"):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    datasheet_table.main([str(CASES / values), "abc1234", str(sheet)])
    return sheet.read_text()


def line_of(text, about):
    return next(line for line in text.splitlines() if line.startswith(f"| {about} |"))


def test_each_value_lands_in_its_corner(tmp_path):
    text = written(tmp_path)
    cells = [cell.strip() for cell in line_of(text, "Whole array, wrong match bits over the write and search sequence, every corner").split("|")]
    assert cells[2:8] == ["at most 0", "0", "2", "", "", ""]
    assert "revision abc1234" in text
    assert text.endswith("<!-- end of rows table -->\n\nText after the table.\n")


def test_worst_sample_follows_the_bound(tmp_path):
    text = written(tmp_path)
    # a lower bound: the least of the samples is the worst
    differential = line_of(text, "Worst match-line differential against the reference at the strobe in use, after trim, extracted")
    assert "131.1 (worst of 2 samples, 131.1 to 213.4)" in differential
    assert "extracted row" in differential
    assert "14.04 (sigma of 40 samples)" in line_of(text, "Sense-amplifier input offset sigma, untrimmed, transistors")
    assert "-40.17" in line_of(text, "Droop of a matching match line at the late strobe, extracted")


def test_unmeasured_row_says_so(tmp_path):
    text = written(tmp_path)
    assert "| not measured |" in line_of(text, "Energy per search with one hit, transistors")


def test_rewriting_keeps_one_table(tmp_path):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    for _ in range(2):
        datasheet_table.main([str(CASES / "values.csv"), "abc1234", str(sheet)])
    assert sheet.read_text().count("| Row | Limit |") == 1


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        written(tmp_path, "absent.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        written(tmp_path, "garbled.csv")


def test_missing_markers_fail(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# A datasheet with no table\n")
    with pytest.raises(SystemExit):
        datasheet_table.main([str(CASES / "values.csv"), "abc1234", str(sheet)])
