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


def extracted_totals(path):
    """Each net's capacitance in a C-only extraction, fF, every capacitor counted on both its nets."""
    scale = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}
    totals = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        value = words[3].lower()
        suffix = value[-1] if value[-1] in "fpa" else ""
        farads = float(value[:-1] if suffix else value) * scale[suffix]
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def test_row_wire_is_the_drawn_rows_extraction():
    """The wire that the schematic row and the slice's absent rows carry, against make extracted's
    extraction of the drawn row (missing, this fails); RL is internal there, named rl."""
    totals = extracted_totals(ROOT / "build" / "extracted" / "dabtag_row.spice")
    for net, figure in levels.ROW_WIRE_FF.items():
        assert totals[net if net != "RL" else "rl"] == pytest.approx(figure, abs=0.1), net
    for bus_name, figure in levels.ROW_COLUMN_WIRE_FF.items():
        widest = max(totals[f"{bus_name}{column}"] for column in range(levels.COLUMNS))
        narrowest = min(totals[f"{bus_name}{column}"] for column in range(levels.COLUMNS))
        assert narrowest - 0.15 <= figure <= widest + 0.15, bus_name


def test_bank_row_wire_is_its_extraction():
    """The same for the bank's row, whose VSR and FOOT are pins of the extraction."""
    totals = extracted_totals(ROOT / "build" / "extracted" / "dabtag_row32.spice")
    for net, figure in levels.ROW32_WIRE_FF.items():
        assert totals[net if net != "RL" else "rl"] == pytest.approx(figure, abs=0.1), net


def test_bank_slice_carries_28_rows_of_footer_gates():
    text = levels.texts()["dabtag_bank32_slice.sp"]
    assert ".subckt ref_line_x28 " in text and ".subckt sense_amp_x28 " in text
    footers = [line for line in text.splitlines() if line.startswith("XLFOOT ")]
    assert len(footers) == 1 and " FOOT " in footers[0] and "W=268.8 L=0.18" in footers[0]
    assert text.count(" dabtag_row32") == 4
    assert levels.texts()["dabtag_bank32.sp"].count(" dabtag_row32") == 32
