"""demo/demo.sp against its generator and the drawn row's extraction."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "demo"))
import demo_deck  # noqa: E402
import extracted  # noqa: E402


def test_deck_matches_generator():
    assert (ROOT / "demo" / "demo.sp").read_text() == demo_deck.deck()


def test_every_stack_device_of_row_b_shifted():
    text = demo_deck.deck()
    altered = re.findall(r"^alter @m\.(\w+)\.(\w+)\.msky130_fd_pr__nfet_01v8\[delvto\] = before \+ 0\.15$", text, re.M)
    stacks = {name for devices in extracted.stack_devices().values() for name in devices.values()}
    assert len(stacks) == 64
    assert {row for row, _ in altered} == {"xrowb"}
    assert sorted(name for _, name in altered) == sorted(stacks)


def test_inputs_move_while_clock_is_low():
    # CLK is high from 0.5 to 5.5 ns of each 10 ns period
    assert demo_deck.steps(["0", "{vdd}", "0"]) == "PWL(0 0 8n 0 8.05n {vdd} 18n {vdd} 18.05n 0)"
    assert demo_deck.steps(["{vdd}", "0", "0"]) == "PWL(0 {vdd} 8n {vdd} 8.05n 0)"
