"""Known answers for benches/extracted.py: the compare-stack devices of each cell found by their nets."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import extracted  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_one_column.spice"


@pytest.fixture
def one_column(monkeypatch):
    monkeypatch.setattr(extracted, "COLUMNS", 1)


def test_known_answer(one_column):
    assert extracted.stack_devices(CASE) == {0: {"xmdl": "x1", "xmsl": "x2", "xmdr": "x3", "xmsr": "x4"}}


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(SystemExit, match="no extraction"):
        extracted.stack_devices(tmp_path / "dabtag_row.spice")


def test_a_missing_device_fails(one_column, tmp_path):
    path = tmp_path / "row.spice"
    path.write_text("".join(line for line in CASE.read_text().splitlines(True) if not line.startswith("X3 ")))
    with pytest.raises(SystemExit, match="0 devices for xc0.xmdr"):
        extracted.stack_devices(path)


def test_two_candidates_fail(one_column, tmp_path):
    path = tmp_path / "row.spice"
    text = CASE.read_text()
    path.write_text(text.replace("C0 ", "X9 ML xc0_vl xc0_nl VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18\nC0 "))
    with pytest.raises(SystemExit, match="2 devices for xc0.xmdl"):
        extracted.stack_devices(path)


def test_a_stack_device_of_another_size_fails(one_column, tmp_path):
    path = tmp_path / "row.spice"
    path.write_text(CASE.read_text().replace("ps=1.78 w=0.6 l=0.18", "ps=1.78 w=0.42 l=0.18", 1))
    with pytest.raises(SystemExit, match="xc0.xmsl .X2. is not a 0.6/0.18"):
        extracted.stack_devices(path)


def test_every_cell_of_the_drawn_row():
    """The extraction that make extracted writes; missing, it fails."""
    names = extracted.stack_devices()
    assert sorted(names) == list(range(16))
    found = [name for devices in names.values() for name in devices.values()]
    assert len(set(found)) == 64
