#!/usr/bin/env python3
"""Plots the search with one hit from an array run folder into doc/search_tt.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import searches  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    fine = searches.read_waves(folder / "fine.txt")
    program = searches.read_program(Path(__file__).resolve().parent.parent / "benches/programs/array.txt", 16)
    high = float(fine["vddm"].max())
    rises, _, period = searches.clock_edges(fine, high)
    cycles = searches.mission_cycles(fine, rises, high)
    rise, row = searches.hit_cycle(program, cycles, 16)
    index = cycles.index(rise)
    search = program.searches[index]
    # a neighbour of the hit row, one bit from the key
    miss = next(r for r in range(16) if r != row and bin(search.tags[r] ^ search.key).count("1") == 1)
    window = (fine.time >= rise - 1e-9) & (fine.time <= rise + 4e-9)
    time = (fine.time[window] - rise) * 1e9
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(time, fine["clk"][window], label="CLK", color="0.6")
    axes[0].plot(time, fine[f"ml{row}"][window], label=f"ML{row} (hit)")
    axes[0].plot(time, fine[f"ml{miss}"][window], label=f"ML{miss} (miss)")
    axes[0].plot(time, fine[f"rl{row}"][window], label=f"RL{row}", linestyle="--")
    axes[0].plot(time, fine["vref"][window], label="VREF", linestyle=":")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower left", fontsize=8)
    axes[1].plot(time, fine["stn"][window], label="STN")
    axes[1].plot(time, fine["stl"][window], label="STL")
    axes[1].plot(time, fine[f"mn{row}"][window], label=f"MN{row}")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("ns from CLK rising")
    axes[1].legend(loc="upper right", fontsize=8)
    figure.suptitle("Search with one hit, tt, extracted row (array bench)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "doc/search_tt.png")
