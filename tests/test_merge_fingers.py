"""Known answers for layout/merge_fingers.py: parallel fingers become one instance with m = mult = N."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def instance(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    words = line.split()
    return words[1:5], dict(word.split("=") for word in words[6:])


def test_three_fingers_become_one():
    text, before, after = merge_fingers.merge(CASE.read_text())
    assert (before, after) == (4, 2)
    nodes, parameters = instance(text, "X0")
    assert nodes == ["A", "G", "B", "VSS"]
    assert parameters["m"] == parameters["mult"] == "3"
    assert (parameters["w"], parameters["l"]) == ("1.2", "0.18")
    # areas summed on the side where they lie (X1 is written with B as its drain), then shared by m
    assert float(parameters["ad"]) * 3 == pytest.approx(0.3 + 0 + 0)
    assert float(parameters["as"]) * 3 == pytest.approx(0.1 + 0.1 + 0.2)
    assert float(parameters["pd"]) * 3 == pytest.approx(2.0)
    assert float(parameters["ps"]) * 3 == pytest.approx(1.0 + 1.0 + 1.5)
    assert "X1 " not in text and "X2 " not in text


def test_other_lines_unchanged():
    text, *_ = merge_fingers.merge(CASE.read_text())
    source = CASE.read_text().splitlines()
    for name in ("X3", "C0", ".subckt", ".ends"):
        assert next(line for line in source if line.startswith(name)) in text.splitlines()


def test_an_unparsed_parameter_fails():
    with pytest.raises(ValueError, match="unparsed"):
        merge_fingers.merge(CASE.read_text().replace("w=0.6", "w 0.6"))


def test_a_netlist_already_multiplied_fails():
    with pytest.raises(ValueError, match="already multiplied"):
        merge_fingers.merge(CASE.read_text().replace("w=0.6", "w=0.6 m=2"))


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(SystemExit, match="no extraction"):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_nothing_to_merge_fails(tmp_path):
    source = tmp_path / "row.spice"
    source.write_text("".join(line for line in CASE.read_text().splitlines(True) if line[:2] not in ("X1", "X2")))
    with pytest.raises(SystemExit, match="no parallel fingers"):
        merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])
