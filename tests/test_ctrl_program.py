"""Bench programs compiled by benches/cosim/program.py and replayed by the controller at 16 and 32 rows."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))
import program  # noqa: E402
import replay  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ctrl_program"


def test_word_fields_known_answer():
    # code 2 in bits 63:60, row 20 in 39:32, data in 31:0
    assert program.read(CASES / "rows32.txt", 32) == [
        1 << 60 | 1,
        2 << 60 | 20 << 32 | 0x1234,
        5 << 60 | 0x80000001,
        3 << 60 | 0x1234,
        0,
    ]


@pytest.mark.parametrize("line, rows", [("write 16 1234", 16), ("write 32 1234", 32), ("fuse 10000", 16),
                                        ("fuse 100000000", 32), ("search 12345", 32)])
def test_word_too_wide_for_the_rows_fails(line, rows):
    with pytest.raises(program.ProgramError):
        program.encode(line.split(), rows)


def test_rows_of_the_bank_are_taken():
    assert program.encode("write 31 ffff".split(), 32) == (2, 31, 0xffff)
    assert program.encode("fuse ffffffff".split(), 32) == (5, 0, 0xffffffff)


def compile_program(tmp_path, source, rows):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cosim" / "program.py"), "--rows", str(rows),
                           str(source), str(tmp_path / "program.svh")],
                          capture_output=True, text=True, timeout=60)


def test_row_past_the_bank_fails(tmp_path):
    result = compile_program(tmp_path, CASES / "row_out_of_range.txt", 32)
    assert result.returncode == 1 and "row_out_of_range.txt:3" in result.stderr
    assert not (tmp_path / "program.svh").exists()


def test_missing_program_fails(tmp_path):
    result = compile_program(tmp_path, CASES / "no_such_program.txt", 32)
    assert result.returncode == 1 and not (tmp_path / "program.svh").exists()


def test_other_row_count_is_refused(tmp_path):
    result = compile_program(tmp_path, CASES / "rows32.txt", 24)
    assert result.returncode != 0 and not (tmp_path / "program.svh").exists()


def test_bank_program_reaches_the_32_row_controller(tmp_path):
    """Replayed with MT high and MN low on every row, MATCH is the fused speed word, so the search
    returns rows 0 and 31; the write selects row 20 alone."""
    assert compile_program(tmp_path, CASES / "rows32.txt", 32).returncode == 0
    image = tmp_path / "replay.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "dabtag_replay", "-P", "dabtag_replay.ROWS=32",
         f"-DPROGRAM=\"{tmp_path / 'program.svh'}\"", "-o", str(image),
         *(str(ROOT / path) for path in ("benches/cosim/dabtag_replay.sv", "benches/cosim/dabtag_host.sv", "rtl/dabtag_ctrl.sv"))],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    launched = replay.run(image, tmp_path / "launched.log")
    assert [edge.wsel for edge in launched if edge.we] == [1 << 20]
    replay.write_samples(tmp_path / "samples.txt", [(0, (1 << 32) - 1)] * len(launched))
    answered = replay.run(image, tmp_path / "answered.log", tmp_path / "samples.txt")
    assert [edge.match for edge in answered if edge.match_valid] == [0x80000001]
