"""Known answers for doc/plot_match_lines.py and doc/plot_energy_delay.py on inputs written here."""

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plot_energy_delay  # noqa: E402
import plot_match_lines  # noqa: E402
from searches import Failed  # noqa: E402

CASES = ROOT / "tests" / "cases" / "demo"


# match lines of the demo deck
# tests/cases/demo/known: CLK rises at 0.5, 10.5 and 20.5 ns; STN's 50% point 0.85 ns after it in the
# test search and 1.10 ns in both searches in use, STL's 1.80 ns in each

def test_strobe_instants_known():
    found = plot_match_lines.strobes(plot_match_lines.read(CASES / "known"))
    marks = plot_match_lines.instants(found)
    assert marks["tT"] == pytest.approx(0.85, abs=0.002)
    assert marks["tN"] == pytest.approx(1.10, abs=0.002)
    assert marks["tL"] == pytest.approx(1.80, abs=0.002)
    assert [search.clk * 1e9 for search in found] == pytest.approx([0.5, 10.5, 20.5], abs=0.002)
    assert [search.test for search in found] == [True, False, False]


def test_answers_known():
    found = plot_match_lines.strobes(plot_match_lines.read(CASES / "known"))
    # the +150 mV row reads a match at tT and a miss at tL in the test search
    assert found[0].answers == {"mn_a": False, "mt_a": False, "mn_b": True, "mt_b": False}
    assert found[1].answers == {"mn_a": True, "mt_a": True, "mn_b": True, "mt_b": True}
    assert found[2].answers == {"mn_a": False, "mt_a": False, "mn_b": False, "mt_b": False}


def test_plot_written(tmp_path):
    output = tmp_path / "match_lines.png"
    assert plot_match_lines.main([str(CASES / "known"), str(output), "--command", "test"]) == 0
    assert output.stat().st_size > 10000


def test_missing_strobe_edge_fails():
    waves = plot_match_lines.read(CASES / "no_stn")
    with pytest.raises(Failed, match="search 2: no rising edge of STN"):
        plot_match_lines.strobes(waves)


def test_missing_strobe_edge_fails_main(tmp_path):
    with pytest.raises(SystemExit) as exit_:
        plot_match_lines.main([str(CASES / "no_stn"), str(tmp_path / "out.png")])
    assert "no rising edge of STN" in str(exit_.value)
    assert not (tmp_path / "out.png").exists()


def test_void_run_fails(tmp_path):
    with pytest.raises(SystemExit) as exit_:
        plot_match_lines.main([str(CASES / "void"), str(tmp_path / "out.png")])
    assert "voided its run" in str(exit_.value)
    assert not (tmp_path / "out.png").exists()


def test_unfinished_run_fails(tmp_path):
    for name in ("demo.txt", "run.sp"):
        (tmp_path / name).write_text((CASES / "known" / name).read_text())
    (tmp_path / "run.log").write_text("tt_ns = 0.85\ntn_ns = 1.1\n")
    with pytest.raises(Failed, match="did not finish"):
        plot_match_lines.finished(tmp_path)


def test_garbled_waves_fail():
    with pytest.raises(Failed, match="not numbers"):
        plot_match_lines.read(CASES / "garbled")


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_match_lines.main([str(tmp_path / "nothing"), str(tmp_path / "out.png")])


# supply sweep of the array bench
# tests/cases/demo/sweep: 1.6 V and 1.7 V complete with different figures, 1.8 V with a garbled
# delay, 1.9 V stopped before its analysis time, 1.95 V with no run folder

def sweep(tmp_path, supplies):
    table, picture = tmp_path / "sweep.csv", tmp_path / "sweep.png"
    argv = [str(CASES / "sweep"), supplies, "--csv", str(table), "--png", str(picture), "--command", "test sweep"]
    try:
        status = plot_energy_delay.main(argv)
    except SystemExit as exit_:
        status = exit_.code
    lines = table.read_text().split("\n")
    rows = list(csv.DictReader(line for line in lines if line and not line.startswith("#")))
    return status, rows, lines, picture


def test_sweep_known(tmp_path):
    status, rows, lines, picture = sweep(tmp_path, "1.6,1.7")
    assert status == 0
    assert [row["vdd_v"] for row in rows] == ["1.6", "1.7"]
    assert [row["status"] for row in rows] == ["complete", "complete"]
    assert [float(row["energy_pj"]) for row in rows] == [14.1, 17.2]
    assert [float(row["delay_ns"]) for row in rows] == [1.52, 1.37]
    assert [float(row["errors"]) for row in rows] == [0, 2]
    assert [float(row["droop_mv"]) for row in rows] == [3.25, -1.5]
    assert [float(row["cpu_minutes"]) for row in rows] == [43.7, 30.0]
    assert "test sweep" in lines[0] and "working tree at" in lines[0]
    assert picture.stat().st_size > 10000


def test_sweep_failures_recorded(tmp_path):
    status, rows, _, picture = sweep(tmp_path, "1.6,1.7,1.8,1.9,1.95")
    assert status != 0
    statuses = {row["vdd_v"]: row["status"] for row in rows}
    assert statuses["1.6"] == "complete" and statuses["1.7"] == "complete"
    assert statuses["1.8"].startswith("failed") and "1.2x" in statuses["1.8"]
    assert statuses["1.9"].startswith("failed") and "analysis time" in statuses["1.9"]
    assert statuses["1.95"] == "failed: no run folder"
    assert all(row["energy_pj"] == "" for row in rows if row["status"] != "complete")
    assert picture.is_file()


def test_figures_reject_unread_line(tmp_path):
    post = tmp_path / "post.log"
    post.write_text("energy_pj = 20.1\nsearches: no MN at the falling edge of search 4\n")
    with pytest.raises(plot_energy_delay.Failed, match="unread line"):
        plot_energy_delay.figures(post)
