"""Known answers for bank/record.py on made-up runs of make bank."""

import importlib.util
import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "bank"

spec = importlib.util.spec_from_file_location("bank_record", ROOT / "bank" / "record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def copy_case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def run(folder, capsys):
    doc = folder / "bank.md"
    code = record.main(["--runs", str(folder), "--root", str(folder), "--config", str(folder / "bank.toml"),
                        "--doc", str(doc), "--revision", "0123abc-dirty"])
    return code, doc, capsys.readouterr().err


def test_known_table_with_a_failed_run(tmp_path, capsys):
    folder = copy_case(tmp_path)
    code, doc, err = run(folder, capsys)
    assert doc.read_text() == (CASE / "expected.md").read_text()
    # recorded, and make bank fails after it
    assert code == 1 and "bank_slice at ss" in err and "exited with 1" in err


def test_every_run_complete_passes(tmp_path, capsys):
    folder = copy_case(tmp_path)
    out = folder / "corners.out"
    text = out.read_text().replace("exit status 1", "exit status 0")
    out.write_text(re.sub(r"bank_slice ss: .*", "bank_slice ss: foot_ns=0.25", text))
    (folder / "runs" / "corners" / "spec" / "bank_slice" / "ss" / "post.log").write_text("errors = 0\nsearches = 6\n")
    code, doc, err = run(folder, capsys)
    assert code == 0, err
    assert "| ss | complete | not printed | 0.25 | 0 | 6 |" in doc.read_text()


def test_run_without_a_line_is_a_failed_row(tmp_path, capsys):
    folder = copy_case(tmp_path)
    out = folder / "array.out"
    out.write_text("\n".join(line for line in out.read_text().split("\n") if not line.startswith("bank_array tt:")))
    code, doc, _ = run(folder, capsys)
    assert code == 1
    assert "| tt | failed: signoff sim printed no line for this run |\n" in doc.read_text()


def test_missing_command_output_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / "array.out").unlink()
    code, doc, err = run(folder, capsys)
    assert code == 1 and "array.out is missing" in err and not doc.exists()


def test_output_cut_before_the_exit_status_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    out = folder / "corners.out"
    out.write_text(out.read_text().replace("exit status 1\n", ""))
    code, doc, err = run(folder, capsys)
    assert code == 1 and "exit status" in err and not doc.exists()


def test_garbled_command_line_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    out = folder / "corners.out"
    out.write_text("make: *** [bank] Interrupt\n" + out.read_text())
    code, doc, err = run(folder, capsys)
    assert code == 1 and "not a signoff sim command" in err and not doc.exists()


def test_config_without_corners_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / "bank.toml").write_text('name = "bank"\n')
    code, doc, err = run(folder, capsys)
    assert code == 1 and "no corners" in err and not doc.exists()


def test_revision_names_this_tree():
    assert re.fullmatch(r"[\w.-]+", record.revision())
