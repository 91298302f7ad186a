"""flow/figures.py on edited copies of a run's route metrics and timing reports."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ctrl_flow"
SCRIPT = ROOT / "flow" / "figures.py"


def run(route, slow, fast):
    return subprocess.run([sys.executable, str(SCRIPT), str(route), str(slow), str(fast)],
                          capture_output=True, text=True, timeout=60)


def copies(tmp_path):
    paths = {}
    for name in ("route.json", "slow.rpt", "fast.rpt"):
        paths[name] = tmp_path / name
        paths[name].write_text((CASES / name).read_text())
    return paths


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_known_answer():
    # the route count is 7 and the fast hold slack negative in these copies
    result = run(CASES / "route.json", CASES / "slow.rpt", CASES / "fast.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 7",
        "setup_slack_slow_ns = 0.4013",
        "hold_slack_slow_ns = 0.2804",
        "setup_slack_fast_ns = 1.4574",
        "hold_slack_fast_ns = -0.0806",
    ]


def test_reports_in_the_wrong_order_fail():
    result = run(CASES / "route.json", CASES / "fast.rpt", CASES / "slow.rpt")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("missing", ["route.json", "slow.rpt", "fast.rpt"])
def test_missing_input_fails(tmp_path, missing):
    paths = copies(tmp_path)
    paths[missing].unlink()
    result = run(paths["route.json"], paths["slow.rpt"], paths["fast.rpt"])
    assert result.returncode != 0
    assert result.stdout == ""


GARBLED = {
    "infinite slack": ("fast.rpt", "worst slack max 1.4574", "worst slack max INF"),
    "slack line lost": ("slow.rpt", "worst slack min 0.2804\n", ""),
    "slack twice": ("slow.rpt", "worst slack max 0.4013", "worst slack max 0.4013\nworst slack max 0.5"),
    "min slack under max": ("slow.rpt", "worst slack min 0.2804", "worst slack max 0.2804"),
    "section lost": ("fast.rpt", "== report_worst_slack -min -digits 4\n", ""),
    "time in ps": ("slow.rpt", " time 1ns", " time 1ps"),
    "check_setup warning": ("fast.rpt", "-generated_clocks\n",
                            "-generated_clocks\nWarning: There is 1 input port missing set_input_delay.\n  rst_n\n"),
    "wrong corner": ("slow.rpt", "corner slow", "corner fast"),
    "truncated": ("fast.rpt", "corner fast", ""),
    "no route count": ("route.json", '"detailedroute__route__drc_errors": 7', '"detailedroute__route__drc": 7'),
    "route count as text": ("route.json", '"detailedroute__route__drc_errors": 7', '"detailedroute__route__drc_errors": "7"'),
    "route json cut": ("route.json", '"detailedroute__route__vias"', ""),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_input_fails(tmp_path, case):
    name, old, new = GARBLED[case]
    paths = copies(tmp_path)
    edit(paths[name], old, new)
    result = run(paths["route.json"], paths["slow.rpt"], paths["fast.rpt"])
    assert result.returncode != 0, result.stdout
    assert result.stdout == ""
    assert result.stderr.startswith("figures.py: ")

