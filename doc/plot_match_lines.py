#!/usr/bin/env python3
"""Plots ML against RL of the demo deck's rows, with tT, tN and tL, from one run folder of it."""

import argparse
import subprocess
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import searches  # noqa: E402
from searches import Failed  # noqa: E402

sys.path.insert(0, str(ROOT / "demo"))
from demo_deck import PERIOD_NS, SEARCHES, WAVES  # noqa: E402

PERIOD = PERIOD_NS * 1e-9
# an answer is read just before CLK falls, where the controller samples MN and MT
READ_BEFORE_FALL = 0.1e-9
WINDOW_NS = 4.0


@dataclass
class Search:
    clk: float
    stn: float
    stl: float
    test: bool
    answers: dict


def revision():
    """HEAD's short name, and whether the working tree held anything uncommitted."""
    def git(*words):
        done = subprocess.run(["git", "--no-optional-locks", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise Failed(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    return head + (" with uncommitted work" if git("status", "--porcelain") else "")


def corner_line(folder):
    """signoff's first line of the run's deck, as 'tt, 1.8 V, 27 C'."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise Failed(f"{deck} is missing")
    first = deck.read_text().split("\n", 1)[0]
    if not first.startswith("* run at "):
        raise Failed(f"{deck} does not begin with signoff's line of its corner")
    return first[len("* run at "):].strip()


def finished(folder):
    """The deck prints wrong_answers last, after every check of its own has passed."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise Failed(f"{log} is missing")
    lines = log.read_text(errors="replace").split("\n")
    if any(line.startswith("demo: ") for line in lines):
        raise Failed("the deck voided its run: " + "; ".join(line for line in lines if line.startswith("demo: ")))
    if not any(line.startswith("wrong_answers = ") for line in lines):
        raise Failed(f"{log} lacks the deck's last figure (wrong_answers): the run did not finish")


def read(folder):
    waves = searches.read_waves(Path(folder) / "demo.txt")
    for name in WAVES:
        waves[name]
    return waves


def strobes(waves):
    """Each search's CLK, STN and STL rising edges, its TEST level and its answers; a missing edge fails."""
    high = float(waves["vsup"].max())
    half = high / 2
    rises = searches.crossings(waves.time, waves["clk"], half)
    if len(rises) < len(SEARCHES):
        raise Failed(f"{len(rises)} rising edges of CLK, {len(SEARCHES)} searches expected")
    found = []
    for index, rise in enumerate(rises[:len(SEARCHES)]):
        fall = rise + PERIOD / 2
        edges = {}
        for name in ("stn", "stl"):
            edge = searches.first_after(searches.crossings(waves.time, waves[name], half), rise, fall)
            if edge is None:
                raise Failed(f"search {index + 1}: no rising edge of {name.upper()} between CLK rising and falling")
            edges[name] = edge
        if edges["stl"] <= edges["stn"]:
            raise Failed(f"search {index + 1}: STL rises before STN")
        read_at = fall - READ_BEFORE_FALL
        answers = {name: waves.at(name, read_at) > half for name in ("mn_a", "mt_a", "mn_b", "mt_b")}
        found.append(Search(rise, edges["stn"], edges["stl"], waves.at("test", rise) > half, answers))
    expected = [bool(test) for test, _ in SEARCHES]
    if [search.test for search in found] != expected:
        raise Failed(f"TEST at the searches reads {[search.test for search in found]}, {expected} expected")
    return found


def instants(found):
    """tT from the test search, tN and tL from the first search in use, in ns after CLK rising."""
    test = next(search for search in found if search.test)
    use = next(search for search in found if not search.test)
    return {"tT": (test.stn - test.clk) * 1e9, "tN": (use.stn - use.clk) * 1e9, "tL": (use.stl - use.clk) * 1e9}


def word(answer):
    return "match" if answer else "miss"


def plot(waves, found, corner, source, output):
    marks = instants(found)
    miss = next(index for index, (test, key) in enumerate(SEARCHES) if test and not key)
    hit = next(index for index, (test, key) in enumerate(SEARCHES) if not test and key)
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.4), sharey=True)
    panels = [(axes[0], found[miss], "key one bit off, test mode"), (axes[1], found[hit], "own word, in use")]
    for axis, search, title in panels:
        window = (waves.time >= search.clk - 0.3e-9) & (waves.time <= search.clk + WINDOW_NS * 1e-9)
        time = (waves.time[window] - search.clk) * 1e9
        axis.plot(time, waves["ml_a"][window], color="tab:blue", label="ML, nominal row")
        axis.plot(time, waves["rl_a"][window], color="tab:blue", linestyle="--", label="RL, nominal row")
        axis.plot(time, waves["ml_b"][window], color="tab:red", label="ML, row at +150 mV")
        axis.plot(time, waves["rl_b"][window], color="tab:red", linestyle="--", label="RL, row at +150 mV")
        for index, (name, when) in enumerate(marks.items()):
            axis.axvline(when, color="0.4", linestyle=":", linewidth=1)
            axis.annotate(name, (when, 1.0), xycoords=("data", "axes fraction"), xytext=(2, -12 - 10 * index),
                          textcoords="offset points", fontsize=8)
        strobe = "tT" if search.test else "tN"
        answers = search.answers
        # the answers go where the lines are not: high after a miss, low after a match
        high = search is found[miss]
        axis.text(0.98, 0.8 if high else 0.04, f"nominal: {word(answers['mn_a'])} at {strobe}, {word(answers['mt_a'])} at tL\n"
                  f"+150 mV: {word(answers['mn_b'])} at {strobe}, {word(answers['mt_b'])} at tL",
                  transform=axis.transAxes, ha="right", va="top" if high else "bottom", fontsize=8,
                  bbox={"facecolor": "white", "edgecolor": "0.7"})
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("ns after CLK rising")
    axes[0].set_ylabel("V")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=8, bbox_to_anchor=(0.5, 0.04))
    figure.suptitle(f"Match lines against their reference lines at {corner}, drawn row's extraction", fontsize=10)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.11, 1, 1))
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the demo deck (build/demo/CORNER/spec/demo/CORNER)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--command", default="", help="the command that made the run, printed under the plot")
    args = parser.parse_args(argv)
    try:
        corner = corner_line(args.folder)
        finished(args.folder)
        waves = read(args.folder)
        found = strobes(waves)
        made = datetime.fromtimestamp((Path(args.folder) / "demo.txt").stat().st_mtime, timezone.utc)
        source = (f"doc/plot_match_lines.py from demo/demo.sp, {args.command or 'signoff sim demo/demo.toml demo'}, "
                  f"working tree at {revision()}, {made:%Y-%m-%d}")
        plot(waves, found, corner, source, args.output)
    except Failed as error:
        sys.exit(f"plot_match_lines: {error}")
    marks = instants(found)
    print(", ".join(f"{name} = {value:.3f} ns" for name, value in marks.items()) + f"; plot in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
