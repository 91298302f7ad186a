"""Slow-row and search-failure rates over the corners and the supply range, from the model bench's runs."""

import csv
import datetime
import glob
import json
import os
import subprocess
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import matchline  # noqa: E402

ROWS = 4096
SEED = 1
TEST_VDD = 1.60
TEST_TEMP = -40.0
COLUMNS = ["corner", "process", "vdd", "temp", "status", "slow_row_rate", "search_failure_rate",
           "fail_word_rate", "slow_row_rate_tested_here", "model_diff_mv", "row_diff_mv",
           "diff_error_pct", "t_test_ns", "t_normal_ns", "t_late_ns", "offset_sigma_mv"]


def runs(folder):
    """Every run folder of the model bench under FOLDER, with its parameters or why it has none."""
    found = []
    for log in sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "command.log"))):
        run = os.path.dirname(log)
        path = os.path.join(run, "parameters.json")
        if os.path.isfile(path):
            found.append((run, path, None))
        else:
            with open(log, errors="replace") as handle:
                lines = [line.strip() for line in handle if line.strip()]
            found.append((run, None, lines[-1] if lines else "no output"))
    return found


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "revision unknown"
    return f"revision {head}" + (" with uncommitted changes" if dirty else "")


def main(rates_folder, test_folder, output):
    use_runs = runs(rates_folder)
    if not use_runs:
        raise SystemExit(f"rates: no model runs under {rates_folder}")
    models = {}
    rows = []
    for run, path, reason in use_runs + runs(test_folder):
        if path is None:
            rows.append({"corner": os.path.basename(run), "status": f"failed: {reason}"})
            continue
        model = matchline.load(path)
        condition = model.tree["condition"]
        models[(condition["corner"], condition["process"], round(model.vdd, 3),
                round(float(condition["temp"]), 1))] = model

    tables = {}
    for key in sorted(models):
        corner, process, vdd, temp = key
        model = models[key]
        row = {"corner": corner, "process": process, "vdd": vdd, "temp": temp}
        test = next((other for (c, p, v, t), other in models.items()
                     if p == process and v == TEST_VDD and t == TEST_TEMP), None)
        here = matchline.rates(model, model, ROWS, SEED)
        row["slow_row_rate_tested_here"] = here["slow_row_rate"]
        if test is None:
            row["status"] = f"no run at {TEST_VDD} V, {TEST_TEMP:g} C with process {process}"
        else:
            result = matchline.rates(test, model, ROWS, SEED)
            row.update(status="ok", slow_row_rate=result["slow_row_rate"],
                       search_failure_rate=result["search_failure_rate"],
                       fail_word_rate=result["fail_word_rate"])
        diff = model.differential("t_normal")
        row_diff = model.tree["row"]["row_diff_mv"] / 1000
        row.update(model_diff_mv=round(1000 * diff, 1), row_diff_mv=round(1000 * row_diff, 1),
                   diff_error_pct=round(100 * abs(diff - row_diff) / row_diff, 2),
                   t_test_ns=round(model.strobes["t_test"] * 1e9, 4),
                   t_normal_ns=round(model.strobes["t_normal"] * 1e9, 4),
                   t_late_ns=round(model.strobes["t_late"] * 1e9, 4),
                   offset_sigma_mv=round(model.offset_sigma * 1000, 2))
        rows.append(row)
        tables[key] = row

    stamp = datetime.date.today().isoformat()
    with open(output, "w", newline="") as handle:
        handle.write(f"# Predicted by the match-line model (model/matchline.py), {ROWS} rows of 32 stacks with seed "
                     f"{SEED}, from the model bench's block simulations in `make model-rates` on {stamp}, "
                     f"working tree of {revision()}; written by model/rates.py.\n")
        handle.write(f"# The speed word is taken at {TEST_VDD:.2f} V, {TEST_TEMP:g} C with the corner's process and used "
                     "at the row's supply and temperature; slow_row_rate_tested_here takes it at the row's own.\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)
    failed = [row for row in rows if row.get("status") != "ok"]
    print(f"rates: {len(rows)} runs, {len(failed)} without rates, written to {output}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: rates.py RATES_FOLDER TEST_FOLDER OUTPUT.csv")
    main(*sys.argv[1:])
