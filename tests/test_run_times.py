"""Known answers for benches/run_times.py on run folders written here."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_times  # noqa: E402

NETLIST = """* two levels
.subckt pair a b vss
XN1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 a b vss vss sky130_fd_pr__pfet_01v8 w=1 l=0.15
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair
.subckt quad a b vss
X1 a b vss pair
X2 b a
+ vss pair
.ends quad
"""

DECK = """title
X1 n1 n2 0 quad
X2 n1 n2 0 pair
XM n1 n2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""

LOG = """Transient timepoints = 1200
Total analysis time (seconds) = 90.5
Maximum ngspice program size = 2048.000 MB.
"""


def run_folder(tmp_path, log=LOG):
    folder = tmp_path / "spec" / "trim_nominal" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "run.sp").write_text(DECK)
    (folder / "run.log").write_text(log)
    return folder


def test_transistors_through_the_hierarchy(tmp_path):
    folder = run_folder(tmp_path)
    assert run_times.transistors(folder / "cells.spice", folder / "run.sp") == 4 + 2 + 1


def test_figures_known_answer(tmp_path):
    figures = run_times.run_figures(run_folder(tmp_path))
    assert figures["points"] == 1200 and figures["cpu_s"] == pytest.approx(90.5) and figures["peak_mb"] == 2048


def test_table_per_cycle_and_total(tmp_path, capsys):
    run_folder(tmp_path)
    run_times.main(tmp_path / "spec")
    out = capsys.readouterr().out
    cycles = run_times.decks.edges("trim_nominal")
    assert f"| trim_nominal | 7 | {cycles} | {1200 / cycles:.0f} | 1.5 | 1 | 2.00 | 1.5 |" in out
    assert "| In all | | | | | | | 1.5 |" in out


def test_log_without_accounting_shows_no_figure(tmp_path, capsys):
    run_folder(tmp_path, log="no accounting here\n")
    run_times.main(tmp_path / "spec")
    out = capsys.readouterr().out
    assert "(wall)" in out and "| n/a |" in out


def test_no_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_times.main(tmp_path / "spec")


def test_command_bench_counts_its_wall_time(tmp_path, capsys):
    import os

    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    for name in ("header.spice", "cells.spice", "command.log"):
        (folder / name).write_text("")
    os.utime(folder / "header.spice", (1000, 1000))
    os.utime(folder / "cells.spice", (1000, 1000))
    os.utime(folder / "command.log", (1000 + 120, 1000 + 120))
    run_times.main(tmp_path / "spec")
    out = capsys.readouterr().out
    assert "| model | n/a | n/a | n/a | 2.0 (wall) | 1 | n/a | 2.0 |" in out


def test_bench_without_a_run_is_named(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "spec" / "ctrl_flow" / "tt").mkdir(parents=True)
    run_times.main(tmp_path / "spec")
    assert "| ctrl_flow | no run found |" in capsys.readouterr().out
