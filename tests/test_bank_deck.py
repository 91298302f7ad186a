"""Known answers for benches/bank_deck.py: the extraction's names that the bank's benches reach into."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bank_deck  # noqa: E402
import extracted  # noqa: E402

CASE = ROOT / "tests" / "cases" / "bank_deck" / "row32_one_column.spice"


@pytest.fixture
def one_column(monkeypatch):
    monkeypatch.setattr(extracted, "COLUMNS", 1)
    monkeypatch.setattr(bank_deck, "WORD", 1)


def test_stacks_return_to_vsr(one_column):
    assert extracted.stack_devices(CASE, ground="VSR") == {0: {"xmdl": "x1", "xmsl": "x2", "xmdr": "x3", "xmsr": "x4"}}


def test_stacks_on_vss_are_not_the_banks(one_column):
    with pytest.raises(SystemExit, match="0 devices for xc0.xmsl"):
        extracted.stack_devices(CASE)


def test_precharge_found_by_its_nets():
    assert bank_deck.precharge_device(CASE.read_text()) == "x5"


def test_a_second_precharge_fails():
    text = CASE.read_text().replace("C0 ", "X8 ML PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\nC0 ")
    with pytest.raises(bank_deck.DeckError, match="2 match-line precharge"):
        bank_deck.precharge_device(text)


def test_states_name_the_shifted_and_slid_rows(one_column):
    files = bank_deck.texts(CASE)
    strobe = "\n".join(files["bank_strobe_state.sp"])
    assert "alter @m.xmacro.xrow2.x1.msky130_fd_pr__nfet_01v8[delvto] = shift + 0.15" in strobe
    assert "set slide_data = @m.xmacro.xrow1.x1.msky130_fd_pr__nfet_01v8[delvto]" in strobe
    assert "v(xmacro.xrow0.xc0_vl)={vdd}" in strobe
    footer = "\n".join(files["footer_state.sp"])
    assert "set precharge_with = @m.xrowf.x5.msky130_fd_pr__pfet_01v8[id]" in footer
    bank = "\n".join(files["bank_array_state.sp"])
    assert "load_rl" not in bank and "v(xmacro.xrow31.rl)={0.5*vdd}" in bank


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(bank_deck.DeckError, match="no extraction"):
        bank_deck.texts(tmp_path / "dabtag_row32.merged.spice")
