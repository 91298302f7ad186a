"""Plots the model's slow-row and search-failure rates against supply from model/rates.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, output):
    with open(source) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if row["status"] == "ok"]
    if not rows:
        raise SystemExit(f"plot_rates: no rates in {source}")
    figure, (slow, failure) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        points = sorted((float(row["vdd"]), float(row["slow_row_rate"]), float(row["search_failure_rate"]),
                         float(row["slow_row_rate_tested_here"]))
                        for row in rows if row["corner"] == corner and float(row["temp"]) != -40
                        or row["corner"] in ("ss", "nslow_pfast_cold") and row["corner"] == corner)
        supply = [point[0] for point in points]
        line, = slow.plot(supply, [100 * point[1] for point in points], marker="o", label=corner)
        slow.plot(supply, [100 * point[3] for point in points], linestyle="--", color=line.get_color())
        failure.plot(supply, [100 * point[2] for point in points], marker="o", label=corner)
    slow.set(xlabel="VDD (V)", ylabel="rows flagged slow (%)",
             title="Slow-row rate, test at 1.60 V, -40 C (dashed: at the row's own)")
    failure.set(xlabel="VDD (V)", ylabel="rows with a wrong match (%)", title="Search failures after trim")
    for axes in (slow, failure):
        axes.grid(True, alpha=0.3)
        axes.title.set_fontsize(9)
    slow.legend(fontsize=7)
    figure.text(0.01, 0.01, "model, from block simulations (make model-rates); see model/rates.csv", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_rates.py RATES.csv OUTPUT.png")
    main(*sys.argv[1:])
