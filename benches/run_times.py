#!/usr/bin/env python3
"""Sign-off ledger: transistors, cycles, time points, CPU time and memory of each bench run that signoff left."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_")
FIELDS = {
    "points": re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.M),
    "cpu_s": re.compile(r"^Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", re.M),
    "peak_mb": re.compile(r"^Maximum ngspice program size\s*=\s*([\d.]+)\s*MB", re.M),
}


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def transistors(*netlists):
    """Transistor instances under the top level of the netlists, through every subcircuit they define.

    An instance with m= counts once: it is one device to ngspice, which is what the run time follows.
    """
    bodies, top, current = {}, [], None
    for path in netlists:
        if not path.is_file():
            continue
        for line in logical_lines(path.read_text(errors="replace")):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                bodies[current] = []
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                (bodies[current] if current else top).append(model)
    memo = {}

    def count(model):
        if TRANSISTOR.match(model):
            return 1
        if model not in memo:
            memo[model] = sum(count(child) for child in bodies.get(model, []))
        return memo[model]

    return sum(count(model) for model in top)


def run_figures(run):
    log = (run / "run.log").read_text(errors="replace") if (run / "run.log").is_file() else ""
    found = {name: float(pattern.findall(log)[-1]) if pattern.findall(log) else None for name, pattern in FIELDS.items()}
    written = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
    # a deck bench starts when its deck is written, a command bench when signoff writes its netlists
    first = ["*.sp"] if (run / "run.log").is_file() else ["header.spice", "cells.spice"]
    started = [path.stat().st_mtime for pattern in first for path in run.glob(pattern)]
    found["wall_s"] = max(written) - min(started) if written and started else None
    # a command bench runs decks of its own, which signoff does not keep as run.sp
    found["transistors"] = transistors(run / "cells.spice", run / "run.sp") if (run / "run.log").is_file() else None
    return found


def minutes(seconds):
    return f"{seconds / 60:.1f}" if seconds is not None else "n/a"


def main(folder):
    benches = sorted(path for path in Path(folder).glob("*/") if path.is_dir())
    if not benches:
        sys.exit(f"no bench runs under {folder}")
    total_cpu, total_wall = 0.0, 0.0
    print("| Bench | Transistor instances | Cycles | Time points a cycle | CPU-minutes a run (longest) | Runs | Peak memory, GB | CPU-minutes in all |")
    print("|---|---|---|---|---|---|---|---|")
    for bench in benches:
        runs = sorted({path.parent for name in ("run.log", "command.log") for path in bench.rglob(name)})
        figures = [run_figures(run) for run in runs]
        if not figures:
            print(f"| {bench.name} | no run found | | | | 0 | | |")
            continue
        # a command bench or one whose deck prints no accounting falls back to its wall time
        seconds = [f["cpu_s"] if f["cpu_s"] is not None else f["wall_s"] for f in figures]
        known = [s for s in seconds if s is not None]
        cpu = sum(known)
        total_cpu += cpu
        total_wall += sum(f["wall_s"] or 0 for f in figures)
        cycles = decks.edges(bench.name) if bench.name in decks.BENCHES else None
        points = [f["points"] for f in figures if f["points"] is not None]
        per_cycle = f"{sum(points) / len(points) / cycles:.0f}" if points and cycles else "n/a"
        peaks = [f["peak_mb"] for f in figures if f["peak_mb"] is not None]
        source = "" if all(f["cpu_s"] is not None for f in figures) else " (wall)"
        peak = f"{max(peaks) / 1024:.2f}" if peaks else "n/a"
        longest = minutes(max(known) if known else None)
        counted = [f["transistors"] for f in figures if f["transistors"] is not None]
        print(f"| {bench.name} | {max(counted) if counted else 'n/a'} | {cycles or 'n/a'} | {per_cycle} | "
              f"{longest}{source} | {len(figures)} | {peak} | {cpu / 60:.1f} |")
    print(f"| In all | | | | | | | {total_cpu / 60:.1f} |")
    print()
    print(f"Sum of the runs' wall times: {total_wall / 60:.1f} minutes")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dabtag/spec")
