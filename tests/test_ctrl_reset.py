"""The controller's reset test (make ctrl-reset, at 16 and then 32 rows) on scratch copies of rtl/."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
FIGURE_32 = re.compile(r"^unknown_outputs_rows32 = (\d+)$", re.MULTILINE)


def scratch(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def reset_test(work):
    return subprocess.run(
        ["make", "-s", "-f", str(ROOT / "rtl" / "logic.mk"), f"ROOT={work}", "ctrl-reset"],
        cwd=work, capture_output=True, text=True, timeout=300,
    )


def test_clean_controller_has_no_unknown_output(tmp_path):
    result = reset_test(scratch(tmp_path))
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert FIGURE.findall(result.stdout) == ["0"]
    assert FIGURE_32.findall(result.stdout) == ["0"]


def test_register_left_out_of_reset_is_counted(tmp_path):
    # TEST_DONE then stays unknown until the test request is taken at 265 ns: one bit at each
    # of the checks from 6 to 261 ns, every 5 ns
    work = scratch(tmp_path)
    edit(work / "rtl" / "dabtag_ctrl.sv",
         "      test_done <= 1'b0;\n    end else if (testing) begin",
         "    end else if (testing) begin")
    result = reset_test(work)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    figures = FIGURE.findall(result.stdout)
    assert figures == ["52"]
    # at 32 rows the sixteen more row writes put the test request at 425 ns: checks to 421 ns
    assert FIGURE_32.findall(result.stdout) == ["84"]


def test_run_that_never_tests_fails(tmp_path):
    work = scratch(tmp_path)
    edit(work / "rtl" / "dabtag_ctrl.sv",
         "      testing   <= 1'b1;\n      step      <= 6'd1;",
         "      step      <= 6'd1;")
    result = reset_test(work)
    assert result.returncode != 0
    assert FIGURE.findall(result.stdout) == []


def test_build_failure_fails(tmp_path):
    work = scratch(tmp_path)
    edit(work / "rtl" / "dabtag_ctrl.sv", "endmodule", "")
    result = reset_test(work)
    assert result.returncode != 0
    assert FIGURE.findall(result.stdout) == []
