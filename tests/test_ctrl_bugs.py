"""The controller testbench on a scratch copy of rtl/, clean and with each planted bug, at 16 and 32 rows."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUGS = ROOT / "tests" / "cases" / "ctrl_bugs"
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
# the name that the bench prints its failure count under, by row count
FIGURES = {16: "failures", 32: "failures_rows32"}

NAMES = [
    "speed_last_search",
    "speed_first_half",
    "fail_single_bit_removed",
    "ready_stuck_high",
    "request_during_test",
    "matching_search_no_speed",
    "macro_depends_on_mt",
]


def bench_failures(work, rows=16):
    """Builds and runs the testbench of work/rtl at a row count and returns its failure count."""
    rtl = work / "rtl"
    image = work / f"dabtag_ctrl_tb_{rows}.vvp"
    sources = [rtl / "dabtag_ctrl.sv", *sorted((rtl / "bench").glob("*.sv"))]
    build = subprocess.run(
        [IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-s", "dabtag_ctrl_tb", "-P", f"dabtag_ctrl_tb.ROWS={rows}",
         "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([VVP, "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr
    figures = re.findall(r"^(failures\w*) = (\d+)$", run.stdout, re.MULTILINE)
    assert [name for name, _ in figures] == [FIGURES[rows]], run.stdout[-3000:]
    return int(figures[0][1])


def scratch(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


@pytest.mark.parametrize("rows", sorted(FIGURES))
def test_clean_bench_passes(tmp_path, rows):
    assert bench_failures(scratch(tmp_path), rows) == 0


def test_other_row_count_is_refused(tmp_path):
    work = scratch(tmp_path)
    rtl = work / "rtl"
    build = subprocess.run(
        [IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-s", "dabtag_ctrl_tb", "-P", "dabtag_ctrl_tb.ROWS=24",
         "-o", str(work / "rows24.vvp"), str(rtl / "dabtag_ctrl.sv"), *map(str, sorted((rtl / "bench").glob("*.sv")))],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode != 0
    assert "ROWS must be 16 or 32" in build.stdout + build.stderr


def test_every_patch_is_listed():
    assert sorted(path.stem for path in BUGS.glob("*.patch")) == sorted(NAMES)


@pytest.mark.parametrize("rows", sorted(FIGURES))
@pytest.mark.parametrize("name", NAMES)
def test_planted_bug_is_caught(tmp_path, name, rows):
    patch = BUGS / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")

    work = scratch(tmp_path)
    applied = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(work), "-i", str(patch)],
        capture_output=True, text=True, timeout=60,
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (work / "rtl" / "dabtag_ctrl.sv").read_text() != (ROOT / "rtl" / "dabtag_ctrl.sv").read_text()

    failures = bench_failures(work, rows)
    print(f"{name} at {rows} rows: failures = {failures}")
    assert failures > 0
