#!/usr/bin/env python3
"""Figures of the array and trim benches, read from the waveforms that their decks write."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import decks
import replay

ROOT = Path(__file__).resolve().parent.parent

# rows present, the row whose stack is shifted, and whether the controller ran in the deck
BENCHES = {
    "array": {"rows": 16, "shifted": None, "cosim": True},
    "trim_mc": {"rows": 16, "shifted": None, "cosim": False},
    "trim_slice": {"rows": 4, "shifted": 2, "cosim": False},
    "trim_nominal": {"rows": 4, "shifted": None, "cosim": False},
    # four rows of the 32-row bank, run by the 32-row controller
    "bank_slice": {"rows": 4, "shifted": 2, "cosim": False},
    # the whole 32-row bank, written and searched without test mode
    "bank_array": {"rows": 32, "shifted": None, "cosim": False},
}
WORD = 16
WL_IDLE = 0.1
CONTROL_SAMPLE = 1e-9
# an MN or MT between these fractions of the supply at a sampling edge is no answer
MID_RAIL = (0.2, 0.8)
# where on the late strobe's rising edge the droop of a matching line is read, as a fraction of the supply
DROOP_LEVEL = 0.1
# the waveforms must reach the deck's stop time within this
STOP_SLACK = 1e-12


class Failed(Exception):
    pass


# waveforms

@dataclass
class Waves:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        if name not in self.columns:
            raise Failed(f"no column {name} in the waveforms (have {', '.join(sorted(self.columns)[:8])} ...)")
        return self.columns[name]

    def at(self, name, when):
        return float(np.interp(when, self.time, self[name]))


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [clean(word) for word in lines[0].split()] if lines else []
    if not names or names[0] != "time":
        raise Failed(f"{path} does not start with a header line of names")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise Failed(f"{path} has a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise Failed(f"{path} has {data.shape[1]} columns under {len(names)} names, or too few rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise Failed(f"{path} holds a value that is not finite, or time runs backwards")
    return Waves(data[:, 0], {name: data[:, index] for index, name in enumerate(names)})


def clean(name):
    """v(xarray.ml3) -> xarray.ml3, i(vmacro) -> i_vmacro."""
    name = name.lower()
    if name.startswith("i(") and name.endswith(")"):
        return "i_" + name[2:-1]
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, by linear interpolation."""
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start, stop):
    inside = [when for when in times if start <= when < stop]
    return inside[0] if inside else None


def bits(waves, prefix, when, rows, high):
    word = 0
    for bit in range(rows):
        word |= int(waves.at(f"{prefix}{bit}", when) > high / 2) << bit
    return word


# program

@dataclass
class Search:
    key: int
    tags: dict
    speed: object  # an int, or "test" for the speed word of test mode


@dataclass
class Program:
    searches: list = field(default_factory=list)
    tests: int = 0


def read_program(path, rows):
    """Mission searches, each with the tags that the rows hold then."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path} is missing")
    program, tags, speed = Program(), {}, 0
    mask = (1 << WORD) - 1
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        op, args = words[0].lower(), words[1:]
        try:
            if op == "write" and args[0].lower() == "all":
                tags = {row: int(args[1], 16) & mask for row in range(rows)}
            elif op == "write":
                tags[int(args[0])] = int(args[1], 16) & mask
            elif op == "search":
                program.searches.append(Search(int(args[0], 16), dict(tags), speed))
            elif op == "test":
                # test mode ends with the block write of the complement
                pattern = int(args[0], 16)
                tags = {row: ~pattern & mask for row in range(rows)}
                program.tests += 1
            elif op == "fuse":
                speed = "test" if args[0].lower() == "test" else int(args[0], 16)
            elif op in ("reset", "idle", "end"):
                pass
            else:
                raise ValueError(op)
        except (IndexError, ValueError):
            raise Failed(f"{path}:{number}: cannot read '{line.strip()}'") from None
    return program


def expected(search, rows):
    return sum(1 << row for row in range(rows) if search.tags.get(row) == search.key)


# figures

def check_stop(fine, bench):
    try:
        stop = decks.stop_ns(bench) * 1e-9
    except (KeyError, FileNotFoundError):
        raise Failed(f"no program for {bench} under benches/programs, so its deck's stop time is unknown") from None
    if fine.time[-1] < stop - STOP_SLACK:
        raise Failed(f"the waveforms end at {fine.time[-1] * 1e9:.3f} ns, before the deck's stop time of {stop * 1e9:.3f} ns")


def mission_cycles(waves, rises, high):
    """Rising edges of the cycles that searched with TEST low."""
    chosen = []
    for rise in rises:
        when = rise + CONTROL_SAMPLE
        if when <= waves.time[-1] and waves.at("se", when) > high / 2 and waves.at("test", when) < high / 2:
            chosen.append(rise)
    return chosen


def results(coarse, rises, rows, high):
    """MATCH in each cycle where MATCH_VALID is high, sampled with the controls."""
    found = []
    for rise in rises:
        when = rise + CONTROL_SAMPLE
        if when <= coarse.time[-1] and coarse.at("match_valid", when) > high / 2:
            found.append(bits(coarse, "match", when, rows, high))
    return found


def count_errors(program, found, rows):
    mask = (1 << rows) - 1
    errors = 0
    for index, search in enumerate(program.searches):
        if index < len(found):
            errors += bin((found[index] ^ expected(search, rows)) & mask).count("1")
        else:
            errors += rows
    return errors


def word_lines_idle(waves, falls, rows):
    """Design-review R6: every WL below 0.1 V when the controller launches."""
    late = []
    for fall in falls:
        if fall > waves.time[-1]:
            continue
        worst = max(waves.at(f"wl{row}", fall) for row in range(rows))
        if worst >= WL_IDLE:
            late.append((fall, worst))
    return late


def strobe_time(fine, name, rise, period, high):
    return first_after(crossings(fine.time, fine[name], high / 2), rise, rise + period / 2)


def reference(row):
    """The node that the row's amplifiers compare ML with."""
    return f"rl{row}" if decks.REFERENCE_LINE else "vref"


def worst_differential(fine, program, cycles, speed_word, rows, period, high):
    """Least margin at the strobe in use over matching and single-bit-mismatching rows, in V,
    against the amplifier's reference and against VREF."""
    worst = {"reference": math.inf, "vref": math.inf}
    for search, rise in zip(program.searches, cycles):
        speed = speed_word if search.speed == "test" else search.speed
        times = {name: strobe_time(fine, name, rise, period, high) for name in ("stn", "stl")}
        for row in range(rows):
            if row not in search.tags:
                continue
            distance = bin(search.tags[row] ^ search.key).count("1")
            if distance not in (0, 1):
                continue
            when = times["stl" if speed >> row & 1 else "stn"]
            if when is None:
                raise Failed(f"no strobe in the cycle at {rise * 1e9:.2f} ns")
            sign = 1 if distance == 0 else -1
            line = fine.at(f"ml{row}", when)
            worst["reference"] = min(worst["reference"], sign * (line - fine.at(reference(row), when)))
            worst["vref"] = min(worst["vref"], sign * (line - fine.at("vref", when)))
    if math.isinf(worst["reference"]):
        raise Failed("no search in use has a row at distance 0 or 1 from its key")
    return worst


def hit_cycle(program, cycles, rows):
    """The first search with exactly one hit whose row missed the search before, so that its
    MN rises in that cycle."""
    previous = None
    for search, rise in zip(program.searches, cycles):
        hits = [row for row in range(rows) if search.tags.get(row) == search.key]
        if len(hits) == 1 and previous is not None and previous.tags.get(hits[0]) != previous.key:
            return rise, hits[0]
        previous = search
    return None, None


def hit_figures(fine, program, cycles, rows, period, high):
    """delay_ns, droop_mv and energy_pj of the search that hit_cycle picks; nan where not measurable."""
    rise, row = hit_cycle(program, cycles, rows)
    figures = dict.fromkeys(("delay_ns", "droop_mv", "energy_pj"), math.nan)
    if rise is None:
        return figures
    arrival = first_after(crossings(fine.time, fine[f"mn{row}"], high / 2), rise, rise + period)
    if arrival is not None:
        figures["delay_ns"] = (arrival - rise) * 1e9
    # Taken where STL leaves 10% of the supply: its edge then lifts ML and RL alike through the
    # amplifier's compensating capacitors, which is no droop of the line.
    late = first_after(crossings(fine.time, fine["stl"], DROOP_LEVEL * high), rise, rise + period / 2)
    if late is not None:
        figures["droop_mv"] = (fine.at(f"ml{row}", rise) - fine.at(f"ml{row}", late)) * 1e3
    inside = (fine.time >= rise) & (fine.time <= rise + period)
    if np.count_nonzero(inside) > 2:
        power = -fine["i_vmacro"][inside] * fine["vddm"][inside]
        steps = np.diff(fine.time[inside])
        figures["energy_pj"] = float(np.sum((power[1:] + power[:-1]) / 2 * steps)) * 1e12
    return figures


def timing_figures(fine, rises, searching, high):
    """VREF at the first search, and the median delays of STN and of SL (or SLB) from the clock in
    the searches in use and, apart, in those of test mode, where STN comes at tT."""
    cycles = [rise for rise in rises if searching(rise)]
    if not cycles:
        raise Failed("no cycle searched")
    period = float(np.median(np.diff(rises)))
    out = {"vref_first_search_v": fine.at("vref", cycles[0])}
    for suffix, testing in (("", False), ("_test", True)):
        chosen = [rise for rise in cycles if (fine.at("test", rise + CONTROL_SAMPLE) > high / 2) == testing]
        if not chosen:
            continue
        stn, lines = [], []
        for rise in chosen:
            stn.append(strobe_time(fine, "stn", rise, period, high))
            found = [first_after(crossings(fine.time, fine[net], high / 2), rise, rise + period / 2) for net in ("sl0", "slb0")]
            found = [when for when in found if when is not None]
            lines.append(min(found) if found else None)
        if None in stn or None in lines:
            raise Failed("a search cycle has no STN or no search-line edge")
        out[f"stn{suffix}_ns"] = float(np.median(np.array(stn) - chosen)) * 1e9
        out[f"sl{suffix}_ns"] = float(np.median(np.array(lines) - chosen)) * 1e9
    return out


def array_figures(bench, fine, coarse, program):
    rows = BENCHES[bench]["rows"]
    high = float(np.median(fine["vddm"]))
    check_stop(fine, bench)
    check_stop(coarse, bench)
    rises, falls, period = clock_edges(fine, high)
    late = word_lines_idle(coarse, falls, rows)
    if late:
        when, level = late[0]
        raise Failed(f"a word line is at {level:.3f} V when CLK falls at {when * 1e9:.2f} ns (limit {WL_IDLE} V)")
    cycles = mission_cycles(fine, rises, high)
    if len(cycles) < len(program.searches):
        raise Failed(f"the program has {len(program.searches)} searches in use, the waveforms show {len(cycles)}")
    found = results(coarse, rises, rows, high)
    out = {"errors": count_errors(program, found, rows), "searches": len(program.searches)}
    out |= hit_figures(fine, program, cycles, rows, period, high)
    out |= timing_figures(fine, rises, lambda rise: fine.at("se", rise + CONTROL_SAMPLE) > high / 2, high)
    return out, []


def sampled_outputs(fine, falls, count, rows, high):
    """MN and MT words at each falling edge that the controller takes; a mid-rail level fails."""
    if len(falls) < count:
        raise Failed(f"the waveforms hold {len(falls)} falling clock edges, the program takes {count}")
    words = []
    for fall in falls[:count]:
        sample = []
        for prefix in ("mn", "mt"):
            word = 0
            for row in range(rows):
                level = fine.at(f"{prefix}{row}", fall)
                if MID_RAIL[0] * high < level < MID_RAIL[1] * high:
                    raise Failed(f"{prefix.upper()}{row} is at {level:.3f} V, mid-rail, at the falling edge at {fall * 1e9:.3f} ns")
                word |= int(level > high / 2) << row
            sample.append(word)
        words.append(tuple(sample))
    return words


def replay_checks(launched, answered, rows):
    """The RTL that answered the sampled MN and MT must have launched the stimulus that the deck ran."""
    if len(answered) != len(launched):
        raise Failed(f"the replay took {len(answered)} falling edges, the stimulus {len(launched)}")
    for first, second in zip(launched, answered):
        if first.macro_inputs(rows) != second.macro_inputs(rows):
            raise Failed(f"the controller's outputs toward the macro at edge {first.index} depend on MN or MT")


def trim_figures(bench, fine, launched, answered, program):
    """Figures of a replayed bench: a trim figure counts only where TEST rose, test mode finished and no
    FAIL_WORD bit is set, and a differential only where every match bit is right as well. A program
    without test mode, as the bank's, prints no trim figure."""
    setup = BENCHES[bench]
    rows = setup["rows"]
    high = float(np.median(fine["vddm"]))
    rises, falls, period = clock_edges(fine, high)
    replay_checks(launched, answered, rows)
    out = timing_figures(fine, rises, lambda rise: fine.at("se", rise + CONTROL_SAMPLE) > high / 2, high)
    found = [edge.match & ((1 << rows) - 1) for edge in answered if edge.match_valid]
    last = answered[-1]
    out |= {"errors": count_errors(program, found, rows), "searches": len(program.searches)}
    speed_word = last.speed_word & ((1 << rows) - 1)
    missing = []
    # A late word line voids the run, but its figures are printed, so that what the rows answered is seen.
    late = word_lines_idle(fine, falls, rows)
    if late:
        when, level = late[0]
        missing.append(f"a word line is at {level:.3f} V when CLK falls at {when * 1e9:.2f} ns (limit {WL_IDLE} V)"
                       f", at {len(late)} falling edges in all")
    if program.tests:
        flagged = [row for row in range(rows) if speed_word >> row & 1]
        out["flagged"] = len(flagged)
        if setup["shifted"] is not None:
            out["flagged_shifted"] = int(setup["shifted"] in flagged)
            out["flagged_others"] = len([row for row in flagged if row != setup["shifted"]])
        out["fail_word"] = last.fail_word & ((1 << rows) - 1)
        out["test_done"] = last.test_done
        if fine["test"].max() < high / 2:
            missing.append("TEST never rose in the waveforms")
        if not last.test_done:
            missing.append("test mode did not finish (TEST_DONE low)")
        if out["fail_word"]:
            missing.append(f"FAIL_WORD is {out['fail_word']:04x}")
    if bench in ("trim_mc", "bank_slice", "bank_array"):
        cycles = mission_cycles(fine, rises, high)
        if len(cycles) < len(program.searches):
            raise Failed(f"the program has {len(program.searches)} searches in use, the waveforms show {len(cycles)}")
        worst = worst_differential(fine, program, cycles, speed_word, rows, period, high)
        out["worst_diff_mv"] = worst["reference"] * 1e3
        out["worst_diff_vref_mv"] = worst["vref"] * 1e3
        if out["errors"]:
            missing.append(f"{out['errors']} match bits are wrong in use")
    return out, missing


def replayed(bench, folder, fine, program):
    rows = BENCHES[bench]["rows"]
    high = float(np.median(fine["vddm"]))
    check_stop(fine, bench)
    _, falls, _ = clock_edges(fine, high)
    try:
        launched = replay.read_log(ROOT / "build" / "stimulus" / f"{bench}.log")
        words = sampled_outputs(fine, falls, len(launched), rows, high)
        replay.write_samples(folder / "samples.txt", words)
        answered = replay.run(ROOT / "build" / "replay" / f"{bench}.vvp", folder / "replay.log", folder / "samples.txt")
    except replay.ReplayError as error:
        raise Failed(str(error)) from None
    return trim_figures(bench, fine, launched, answered, program)


def clock_edges(fine, high):
    rises = crossings(fine.time, fine["clk"], high / 2)
    falls = crossings(fine.time, fine["clk"], high / 2, rising=False)
    if len(rises) < 2:
        raise Failed("the clock has fewer than two rising edges")
    return rises, falls, float(np.median(np.diff(rises)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--program", help="default: benches/programs/BENCH.txt")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        program = read_program(args.program or ROOT / "benches" / "programs" / f"{args.bench}.txt", BENCHES[args.bench]["rows"])
        fine = read_waves(folder / "fine.txt")
        if BENCHES[args.bench]["cosim"]:
            values, missing = array_figures(args.bench, fine, read_waves(folder / "coarse.txt"), program)
        else:
            values, missing = replayed(args.bench, folder, fine, program)
    except Failed as error:
        print(f"searches.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if missing:
        print(f"searches.py: no figure of this run counts: {'; '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
