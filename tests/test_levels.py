"""Known answers for cells/levels.py: the slice's load rows as one row of repeated devices."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import levels  # noqa: E402


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_every_device_of_the_sense_amplifier_repeated():
    source = devices((ROOT / "cells" / "sense_amp.sp").read_text().splitlines())
    copied = levels.copies("sense_amp", 12)
    assert copied[1].startswith(".subckt sense_amp_x12 OUT IN REF STB VDD VSS")
    assert copied[-1] == ".ends sense_amp_x12"
    assert devices(copied) == [f"{line} m=12" for line in source]


def test_slice_loads_are_one_row_of_twelve():
    slice_text = levels.texts()["dabtag_slice.sp"]
    assert ".subckt ref_line_x12 " in slice_text and ".subckt sense_amp_x12 " in slice_text
    loads = [line for line in slice_text.splitlines() if line.startswith(("XLREF", "XLSAN", "XLSAL"))]
    assert loads == ["XLREF load_rl VREF PREB VDD VSS ref_line_x12",
                     "XLSAN load_mn VSS load_rl STN VDD VSS sense_amp_x12",
                     "XLSAL load_mt VSS load_rl STL VDD VSS sense_amp_x12"]
    assert "_x12" not in levels.texts()["dabtag_array.sp"]


def test_a_block_with_its_own_subcircuit_cannot_be_repeated(tmp_path, monkeypatch):
    (tmp_path / "nested.sp").write_text(".subckt nested A B\nXINNER A B other_block\n.ends nested\n")
    monkeypatch.setattr(levels, "HERE", tmp_path)
    with pytest.raises(SystemExit, match="not a kit device"):
        levels.copies("nested", 12)


def test_a_file_without_a_subcircuit_fails(tmp_path, monkeypatch):
    (tmp_path / "empty.sp").write_text("* nothing here\n")
    monkeypatch.setattr(levels, "HERE", tmp_path)
    with pytest.raises(SystemExit, match="no subcircuit"):
        levels.copies("empty", 12)
