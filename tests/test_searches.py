"""Known answers for benches/searches.py on waveforms written here."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import decks  # noqa: E402
import replay  # noqa: E402
import searches  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
STEP = 0.005e-9
EDGE = 0.05e-9


def ramp(time, points):
    """A waveform through (t, v) corners, held flat at both ends."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def pulses(time, starts, width, high=VDD):
    out = np.zeros_like(time)
    for start in starts:
        out = np.maximum(out, ramp(time, [(start - EDGE, 0), (start, high), (start + width, high), (start + width + EDGE, 0)]))
    return out


def level(time, changes, start=0.0):
    """A logic level that takes each (t, value) from t on, with short edges."""
    points, value = [(0, start)], start
    for when, new in changes:
        points += [(when, value), (when + EDGE, new)]
        value = new
    return ramp(time, points + [(time[-1], value)])


class Scene:
    """Clock cycles rising at 10, 20, ... ns with strobes, search lines and flat match lines."""

    def __init__(self, rows=4, cycles=6, stop=None):
        self.rows = rows
        self.time = np.arange(0, stop or (10 + 10 * cycles) * 1e-9, STEP)
        self.rises = [10e-9 * (n + 1) for n in range(cycles)]
        t = self.time
        clock = np.zeros_like(t)
        for rise in self.rises:
            clock = np.maximum(clock, ramp(t, [(rise - EDGE, 0), (rise, VDD), (rise + 5e-9, VDD), (rise + 5e-9 + EDGE, 0)]))
        self.fine = {"clk": clock, "vddm": np.full_like(t, VDD), "vref": np.full_like(t, VDD / 2),
                     "se": np.zeros_like(t), "test": np.zeros_like(t),
                     "stn": pulses(t, [r + 0.9e-9 for r in self.rises], 0.3e-9),
                     "stl": pulses(t, [r + 1.5e-9 for r in self.rises], 0.3e-9),
                     "sl0": pulses(t, [r + 0.2e-9 for r in self.rises], 3e-9), "slb0": np.zeros_like(t),
                     "i_vmacro": np.full_like(t, -1e-5)}
        for row in range(rows):
            self.fine[f"ml{row}"] = np.full_like(t, VDD)
            self.fine[f"mn{row}"] = np.zeros_like(t)
            self.fine[f"rl{row}"] = np.full_like(t, VDD / 2)
        self.coarse = {"match_valid": np.zeros_like(t), "test_done": np.zeros_like(t)}
        for row in range(rows):
            self.coarse[f"wl{row}"] = np.zeros_like(t)
        for bit in range(16):
            for name in ("match", "speed_word", "fail_word"):
                self.coarse[f"{name}{bit}"] = np.zeros_like(t)

    def search(self, cycle, result):
        """SE high in this cycle, MATCH = result shown in the next one with MATCH_VALID."""
        rise = self.rises[cycle]
        self.fine["se"] = np.maximum(self.fine["se"], level(self.time, [(rise - 5e-9, VDD), (rise + 5e-9, 0)]))
        self.coarse["match_valid"] += level(self.time, [(rise + 5e-9, VDD), (rise + 15e-9, 0)])
        for bit in range(16):
            if result >> bit & 1:
                self.coarse[f"match{bit}"] += level(self.time, [(rise + 5e-9, VDD), (rise + 15e-9, 0)])

    def waves(self, which="fine"):
        columns = self.fine if which == "fine" else self.coarse
        return searches.Waves(self.time, dict(columns))

    def write(self, folder):
        for name, columns in (("fine", self.fine), ("coarse", self.coarse)):
            names = ["time", *columns]
            data = np.column_stack([self.time, *columns.values()])
            np.savetxt(Path(folder) / f"{name}.txt", data, header=" ".join(names), comments="", fmt="%.9e")


def run(bench, folder, program, capsys):
    code = searches.main([bench, "--folder", str(folder), "--program", str(CASES / program)])
    output = capsys.readouterr()
    values = {}
    for line in output.out.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values, output.err


@pytest.fixture
def short_stop(monkeypatch):
    """The scenes run 70 ns, whatever the deck's program."""
    monkeypatch.setattr(decks, "stop_ns", lambda name: 65.0)


# array bench

def hit_scene():
    """searches_array.txt: row 0 holds 00ff, row 1 0f0f; search 0f0e misses, then 00ff hits row 0 in cycle 3."""
    scene = Scene(rows=16)
    scene.search(2, 0)
    scene.search(3, 1)
    rise = scene.rises[3]
    t = scene.time
    # 0.8 ns from the clock's 50% point, which is half an edge before rise
    arrival = rise - EDGE / 2 + 0.8e-9
    scene.fine["mn0"] = ramp(t, [(arrival - 0.05e-9, 0), (arrival + 0.05e-9, VDD)])
    # 50 mV of droop by the start of the late strobe, whose edge then lifts the line by 40 mV
    stl_start = rise + 1.5e-9 - EDGE
    scene.fine["ml0"] = ramp(t, [(rise, VDD), (stl_start, VDD - 0.05), (stl_start + EDGE, VDD - 0.01),
                                 (rise + 4e-9, VDD - 0.01), (rise + 5.2e-9, VDD)])
    # 1 mA from the supply through the hit cycle, and 2 mA in the cycle after it, which a window
    # twice as long would take in
    scene.fine["i_vmacro"] = np.where((t >= rise) & (t <= rise + 10e-9), -1e-3,
                                      np.where((t > rise + 10e-9) & (t <= rise + 20e-9), -2e-3, -1e-5))
    return scene


def test_hit_figures_known_answer(tmp_path, capsys, short_stop):
    hit_scene().write(tmp_path)
    code, values, err = run("array", tmp_path, "searches_array.txt", capsys)
    assert code == 0, err
    assert values["delay_ns"] == pytest.approx(0.8, abs=0.01)
    assert values["energy_pj"] == pytest.approx(18.0, rel=0.01)
    # read where STL crosses 10%, a tenth of the way into the 40 mV lift (30 mV at its 50% point)
    assert values["droop_mv"] == pytest.approx(46.0, abs=1.0)
    assert values["errors"] == 0
    assert values["stn_ns"] == pytest.approx(0.9, abs=0.005)
    assert values["sl_ns"] == pytest.approx(0.2, abs=0.005)
    assert values["vref_first_search_v"] == pytest.approx(0.9, abs=0.001)


def test_falling_output_is_no_delay(tmp_path, capsys, short_stop):
    scene = hit_scene()
    rise = scene.rises[3]
    scene.fine["mn0"] = ramp(scene.time, [(0, VDD), (rise + 0.75e-9, VDD), (rise + 0.85e-9, 0)])
    scene.write(tmp_path)
    code, values, _ = run("array", tmp_path, "searches_array.txt", capsys)
    assert code == 0 and math.isnan(values["delay_ns"])


def test_wrong_match_bits_are_counted(tmp_path, capsys, short_stop):
    scene = Scene(rows=16)
    scene.search(2, 0b110)  # two wrong bits on a miss
    scene.search(3, 1)
    scene.write(tmp_path)
    _, values, _ = run("array", tmp_path, "searches_array.txt", capsys)
    assert values["errors"] == 2


def test_missing_result_counts_every_row(tmp_path, capsys, short_stop):
    scene = Scene(rows=16)
    scene.search(2, 0)
    rise = scene.rises[3]
    scene.fine["se"] = np.maximum(scene.fine["se"], level(scene.time, [(rise - 5e-9, VDD), (rise + 5e-9, 0)]))
    scene.write(tmp_path)
    _, values, _ = run("array", tmp_path, "searches_array.txt", capsys)
    assert values["errors"] == 16


def test_word_line_high_at_launch_fails(tmp_path, capsys, short_stop):
    scene = hit_scene()
    fall = scene.rises[1] + 5e-9
    scene.coarse["wl5"] = ramp(scene.time, [(fall - 1e-9, 0), (fall - 0.5e-9, VDD), (fall + 0.5e-9, VDD), (fall + 1e-9, 0)])
    scene.write(tmp_path)
    code, _, err = run("array", tmp_path, "searches_array.txt", capsys)
    assert code == 1 and "word line" in err


def test_waveforms_short_of_the_stop_time_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(decks, "stop_ns", lambda name: 80.0)
    hit_scene().write(tmp_path)
    code, values, err = run("array", tmp_path, "searches_array.txt", capsys)
    assert code == 1 and not values and "stop time" in err


def test_missing_waveforms_fail(tmp_path, capsys, short_stop):
    code, values, err = run("array", tmp_path, "searches_array.txt", capsys)
    assert code == 1 and not values and "missing" in err


def test_missing_coarse_waveforms_fail(tmp_path, capsys, short_stop):
    hit_scene().write(tmp_path)
    (tmp_path / "coarse.txt").unlink()
    code, values, err = run("array", tmp_path, "searches_array.txt", capsys)
    assert code == 1 and not values and "coarse.txt is missing" in err


def test_garbled_waveforms_fail(tmp_path, capsys, short_stop):
    hit_scene().write(tmp_path)
    path = tmp_path / "fine.txt"
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    code, values, err = run("array", tmp_path, "searches_array.txt", capsys)
    assert code == 1 and not values


def test_missing_column_fails(tmp_path, capsys, short_stop):
    scene = hit_scene()
    del scene.fine["stl"]
    scene.write(tmp_path)
    code, values, err = run("array", tmp_path, "searches_array.txt", capsys)
    assert code == 1 and "stl" in err


def test_garbled_program_fails(tmp_path, capsys, short_stop):
    hit_scene().write(tmp_path)
    code, values, err = run("array", tmp_path, "searches_garbled.txt", capsys)
    assert code == 1 and "cannot read" in err


def test_missing_program_fails(tmp_path, capsys, short_stop):
    hit_scene().write(tmp_path)
    code, values, err = run("array", tmp_path, "no_such_program.txt", capsys)
    assert code == 1 and not values and "missing" in err


# worst differential

def differential_scene(margins):
    """Two searches in use (searches_mc.txt): in each, row 0 matches and row 2 misses by one bit,
    with the given margins at STN; row 3 misses by 0.3 V everywhere."""
    scene = Scene(rows=16)
    t = scene.time
    for cycle, margin in zip((2, 3), margins):
        rise = scene.rises[cycle]
        scene.search(cycle, 0b11)
        strobe = rise + 0.9e-9 - EDGE / 2
        for row, sign in ((0, 1), (2, -1)):
            scene.fine[f"ml{row}"] = np.where((t >= rise) & (t < rise + 5e-9),
                                              ramp(t, [(rise, VDD), (strobe, VDD / 2 + sign * margin), (rise + 5e-9, VDD / 2 + sign * margin)]),
                                              scene.fine[f"ml{row}"])
        scene.fine["ml3"] = np.where((t >= rise) & (t < rise + 5e-9), ramp(t, [(rise, VDD), (strobe, VDD / 2 - 0.3), (rise + 5e-9, 0)]),
                                     scene.fine["ml3"])
    return scene


@pytest.mark.parametrize("margins", [(0.2, 0.1), (0.1, 0.2)])
def test_worst_differential_over_searches_in_both_orders(margins):
    scene = differential_scene(margins)
    program = searches.read_program(CASES / "searches_mc.txt", 16)
    cycles = scene.rises[2:4]
    worst = searches.worst_differential(scene.waves(), program, cycles, 0, 16, 10e-9, VDD)
    assert worst["reference"] * 1e3 == pytest.approx(100.0, abs=2.0)
    assert worst["vref"] * 1e3 == pytest.approx(100.0, abs=2.0)


def test_differential_is_taken_against_the_reference_line():
    """Row 0's reference line sits 30 mV above VREF: its matching margin is 30 mV less against RL."""
    scene = differential_scene((0.1, 0.2))
    scene.fine["rl0"] = np.full_like(scene.time, VDD / 2 + 0.03)
    program = searches.read_program(CASES / "searches_mc.txt", 16)
    worst = searches.worst_differential(scene.waves(), program, scene.rises[2:4], 0, 16, 10e-9, VDD)
    assert worst["reference"] * 1e3 == pytest.approx(70.0, abs=2.0)
    assert worst["vref"] * 1e3 == pytest.approx(100.0, abs=2.0)


def test_missing_reference_line_fails():
    scene = differential_scene((0.1, 0.2))
    del scene.fine["rl2"]
    program = searches.read_program(CASES / "searches_mc.txt", 16)
    with pytest.raises(searches.Failed, match="rl2"):
        searches.worst_differential(scene.waves(), program, scene.rises[2:4], 0, 16, 10e-9, VDD)


def test_late_strobe_is_used_for_a_flagged_row():
    """Row 2 is fused to STL, where it is 150 mV below VREF although it was only 40 mV below at STN."""
    scene = differential_scene((0.2, 0.2))
    t = scene.time
    for cycle in (2, 3):
        rise = scene.rises[cycle]
        normal, late = rise + 0.9e-9 - EDGE / 2, rise + 1.5e-9 - EDGE / 2
        scene.fine["ml2"] = np.where((t >= rise) & (t < rise + 5e-9),
                                     ramp(t, [(rise, VDD), (normal, VDD / 2 - 0.04), (late, VDD / 2 - 0.15), (rise + 5e-9, 0)]),
                                     scene.fine["ml2"])
    program = searches.read_program(CASES / "searches_mc.txt", 16)
    worst = searches.worst_differential(scene.waves(), program, scene.rises[2:4], 0b100, 16, 10e-9, VDD)
    assert worst["reference"] * 1e3 == pytest.approx(150.0, abs=2.0)
    worst = searches.worst_differential(scene.waves(), program, scene.rises[2:4], 0, 16, 10e-9, VDD)
    assert worst["reference"] * 1e3 == pytest.approx(40.0, abs=2.0)


def test_no_row_at_distance_one_fails():
    scene = differential_scene((0.2, 0.2))
    program = searches.read_program(CASES / "searches_far.txt", 16)
    with pytest.raises(searches.Failed, match="distance 0 or 1"):
        searches.worst_differential(scene.waves(), program, scene.rises[2:4], 0, 16, 10e-9, VDD)


# replayed trim benches

def edge(index, **fields):
    values = dict(se=0, we=0, test=0, k=0, d=0, wsel=0, match=0, match_valid=0, speed_word=0, fail_word=0, test_done=0, done=0)
    values.update(fields)
    return replay.Edge(index, **values)


def trim_scene(rows=4):
    """A test search in cycle 2 (TEST high) and a search in use in cycle 3 that misses every row
    by one bit."""
    scene = Scene(rows=rows)
    scene.search(2, 0)
    scene.search(3, 0)
    scene.fine["test"] = level(scene.time, [(scene.rises[2] - 5e-9, VDD), (scene.rises[2] + 5e-9, 0)])
    rise = scene.rises[3]
    for row in range(rows):
        scene.fine[f"ml{row}"] = ramp(scene.time, [(rise, VDD), (rise + 0.8e-9, VDD / 2 - 0.2), (rise + 1.0e-9, VDD / 2 - 0.2), (rise + 5e-9, 0), (rise + 6e-9, VDD)])
        scene.fine[f"mt{row}"] = np.zeros_like(scene.time)
        scene.fine[f"wl{row}"] = np.zeros_like(scene.time)
    launched = [edge(0), edge(1, se=1, test=1, k=0x5a3d), edge(2, se=1, k=0xa5c2), edge(3), edge(4, done=1)]
    answered = [replace(launched[0]), replace(launched[1]), replace(launched[2]),
                replace(launched[3], match_valid=1, test_done=1), replace(launched[4], test_done=1)]
    return scene, launched, answered


def trim_values(bench, scene, launched, answered, program="searches_trim.txt"):
    program = searches.read_program(CASES / program, scene.rows)
    return searches.trim_figures(bench, scene.waves(), launched, answered, program)


def test_trim_run_counts_when_complete():
    values, missing = trim_values("trim_slice", *trim_scene())
    assert missing == []
    assert values["errors"] == 0 and values["flagged"] == 0 and values["test_done"] == 1


def test_trim_flags_from_the_speed_word():
    scene, launched, answered = trim_scene()
    answered[-1] = replace(answered[-1], speed_word=0b1001 | 1 << 9)  # bit 9 is beyond the slice
    values, _ = trim_values("trim_slice", scene, launched, answered)
    assert values["flagged"] == 2 and values["flagged_others"] == 2 and values["flagged_shifted"] == 0
    answered[-1] = replace(answered[-1], speed_word=0b0100)
    values, _ = trim_values("trim_slice", scene, launched, answered)
    assert values["flagged_shifted"] == 1 and values["flagged_others"] == 0


def test_trim_without_test_rising_does_not_count():
    scene, launched, answered = trim_scene()
    scene.fine["test"] = np.zeros_like(scene.time)
    _, missing = trim_values("trim_nominal", scene, launched, answered)
    assert any("TEST never rose" in reason for reason in missing)


def test_trim_without_test_done_does_not_count():
    scene, launched, answered = trim_scene()
    answered[-1] = replace(answered[-1], test_done=0)
    _, missing = trim_values("trim_nominal", scene, launched, answered)
    assert any("TEST_DONE" in reason for reason in missing)


def test_trim_with_a_fail_word_bit_does_not_count():
    scene, launched, answered = trim_scene()
    answered[-1] = replace(answered[-1], fail_word=0b0010)
    values, missing = trim_values("trim_nominal", scene, launched, answered)
    assert values["fail_word"] == 2 and any("FAIL_WORD" in reason for reason in missing)


def test_trim_mc_differential_known_answer():
    values, missing = trim_values("trim_mc", *trim_scene(rows=16))
    assert missing == []
    assert values["worst_diff_mv"] == pytest.approx(200.0, abs=2.0)


def test_trim_mc_with_a_wrong_match_bit_does_not_count():
    scene, launched, answered = trim_scene(rows=16)
    answered[3] = replace(answered[3], match=0b1000)
    values, missing = trim_values("trim_mc", scene, launched, answered)
    assert values["errors"] == 1 and values["worst_diff_mv"] == pytest.approx(200.0, abs=2.0)
    assert any("match bits are wrong" in reason for reason in missing)


def test_outputs_that_follow_mn_fail():
    scene, launched, answered = trim_scene()
    answered[2] = replace(answered[2], k=0xa5c3)
    with pytest.raises(searches.Failed, match="depend on MN or MT"):
        trim_values("trim_nominal", scene, launched, answered)


def test_mid_rail_output_at_a_sampling_edge_fails():
    scene, _, _ = trim_scene()
    fall = scene.rises[2] + 5e-9
    scene.fine["mt3"] = ramp(scene.time, [(fall - 1e-9, 0), (fall, VDD / 2), (fall + 1e-9, VDD)])
    _, falls, _ = searches.clock_edges(scene.waves(), VDD)
    with pytest.raises(searches.Failed, match="MT3 .* mid-rail"):
        searches.sampled_outputs(scene.waves(), falls, 4, 4, VDD)


def test_sampled_words_known_answer():
    scene, _, _ = trim_scene()
    fall = scene.rises[2] + 5e-9
    scene.fine["mn1"] = level(scene.time, [(fall - 2e-9, VDD)])
    scene.fine["mt2"] = level(scene.time, [(fall + 2e-9, VDD)])
    _, falls, _ = searches.clock_edges(scene.waves(), VDD)
    words = searches.sampled_outputs(scene.waves(), falls, 4, 4, VDD)
    assert words == [(0, 0), (0, 0), (0b0010, 0), (0b0010, 0b0100)]


def test_replay_answers_the_sampled_outputs(tmp_path):
    """The RTL replayed on the test-mode stimulus: MN and MT right everywhere flag nothing; one
    single-bit search where row 1's MN reads match flags row 1."""
    image = ROOT / "build" / "replay" / "trim_nominal.vvp"
    launched = replay.read_log(ROOT / "build" / "stimulus" / "trim_nominal.log")
    assert len(launched) == decks.edges("trim_nominal")

    def answers(mn_wrong_at=None):
        words, pending = [], (0, 0)
        for index, launch in enumerate(launched):
            words.append(pending)
            full = launch.se and launch.k in (0x5a3c, 0xa5c3)
            pending = (0xffff, 0xffff) if full else (0, 0)
            if index == mn_wrong_at:
                pending = (0b0010, 0)
        replay.write_samples(tmp_path / "samples.txt", words)
        return replay.run(image, tmp_path / "replay.log", tmp_path / "samples.txt")

    clean = answers()
    searches.replay_checks(launched, clean, 4)
    assert clean[-1].test_done and clean[-1].speed_word == 0 and clean[-1].fail_word == 0
    single = next(index for index, launch in enumerate(launched) if launch.se and launch.k not in (0x5a3c, 0xa5c3))
    flagged = answers(mn_wrong_at=single)
    assert flagged[-1].speed_word == 0b0010 and flagged[-1].fail_word == 0


@pytest.mark.parametrize("bench", ["trim_mc", "trim_slice", "trim_nominal"])
def test_deck_stops_after_the_last_sampled_edge(bench):
    launched = replay.read_log(ROOT / "build" / "stimulus" / f"{bench}.log")
    assert len(launched) == decks.edges(bench)
    assert decks.stop_ns(bench) == pytest.approx(replay.edge_time_ns(len(launched) - 1) + 0.5)


# the bank's slice, run by the 32-row controller

def slice_run(bench, shifted=2):
    """A scene of the whole slice program, from the stimulus that the controller launched for the
    bench: TEST and SE as launched, and MN and MT answering each search from the tags that the
    writes left. The shifted row reads a one-bit miss as a match at tT, and every row is right at
    tN and tL."""
    launched = replay.read_log(ROOT / "build" / "stimulus" / f"{bench}.log")
    scene = Scene(rows=4, cycles=len(launched) + 1)
    t = scene.time
    tags = [None] * 4
    answers = [(0, 0)]
    controls = {"se": [], "test": []}
    for index, launch in enumerate(launched):
        fall = 15e-9 + 10e-9 * index
        for name in controls:
            controls[name].append((fall + 0.1e-9, VDD if getattr(launch, name) else 0))
        normal = late = 0
        for row in range(4):
            hit = not launch.se or tags[row] == launch.k
            slow = launch.se and launch.test and row == shifted and bin(tags[row] ^ launch.k).count("1") == 1
            normal |= int(hit or slow) << row
            late |= int(hit) << row
        answers.append((normal, late))
        if launch.we:
            tags = [launch.d if launch.wsel >> row & 1 else tags[row] for row in range(4)]
    scene.fine["se"] = level(t, controls["se"])
    scene.fine["test"] = level(t, controls["test"])
    for row in range(4):
        for prefix, which in (("mn", 0), ("mt", 1)):
            # each answer settles 2 ns after the falling edge before the one that samples it
            changes = [(10e-9 * index + 7e-9, VDD if answer[which] >> row & 1 else 0) for index, answer in enumerate(answers)]
            scene.fine[f"{prefix}{row}"] = level(t, changes)
        scene.fine[f"wl{row}"] = np.zeros_like(t)
    return scene, launched


@pytest.fixture
def slice_stop(monkeypatch):
    """The deck of each slice stops 0.5 ns after the last falling edge that its program takes."""
    monkeypatch.setattr(decks, "stop_ns", lambda name: 15.0 + 10.0 * (decks.edges(name) - 1) + 0.5)


def test_bank_slice_is_judged_as_the_trim_slice(tmp_path, capsys, slice_stop):
    printed = {}
    for bench in ("trim_slice", "bank_slice"):
        scene, _ = slice_run(bench)
        folder = tmp_path / bench
        folder.mkdir()
        scene.write(folder)
        code = searches.main([bench, "--folder", str(folder)])
        output = capsys.readouterr()
        assert code == 0, output.err
        printed[bench] = output.out
    values = dict(line.split(" = ") for line in printed["bank_slice"].strip().split("\n"))
    assert values["flagged_shifted"] == "1" and values["flagged_others"] == "0"
    assert values["errors"] == "0" and values["fail_word"] == "0" and values["test_done"] == "1"
    assert values["searches"] == "6"
    # the bank's slice also prints the differential in use, as trim_mc does
    extra = [line for line in printed["bank_slice"].splitlines() if line.startswith("worst_diff")]
    assert [line.split(" = ")[0] for line in extra] == ["worst_diff_mv", "worst_diff_vref_mv"]
    kept = [line for line in printed["bank_slice"].splitlines() if not line.startswith("worst_diff")]
    assert kept == printed["trim_slice"].splitlines()


def test_bank_slice_flags_the_row_that_is_slow(tmp_path, capsys, slice_stop):
    scene, _ = slice_run("bank_slice", shifted=1)
    scene.write(tmp_path)
    code = searches.main(["bank_slice", "--folder", str(tmp_path)])
    output = capsys.readouterr()
    values = dict(line.split(" = ") for line in output.out.strip().split("\n"))
    assert code == 0, output.err
    assert values["flagged_shifted"] == "0" and values["flagged_others"] == "1" and values["flagged"] == "1"
    # row 2 is fused to the late strobe by the program, and row 1, slow only at tT, reads right in use
    assert values["errors"] == "0"


def test_bank_slice_stops_with_the_trim_slice():
    """Both replay the same program, so their decks stop at the same time."""
    assert decks.stop_ns("bank_slice") == decks.stop_ns("trim_slice") == 475.5


def test_bank_slice_without_a_program_fails(tmp_path, capsys, monkeypatch):
    scene, _ = slice_run("bank_slice")
    scene.write(tmp_path)
    monkeypatch.setattr(decks, "HERE", tmp_path)
    code = searches.main(["bank_slice", "--folder", str(tmp_path), "--program", str(ROOT / "benches" / "programs" / "bank_slice.txt")])
    output = capsys.readouterr()
    assert code == 1 and output.out == "" and "no program for bank_slice" in output.err


def test_bank_slice_replay_takes_words_of_32_rows(tmp_path):
    """MN and MT of rows beyond the slice reach the 32-row controller: a slow row 20 and a row 31
    whose late strobe reads a one-bit miss as a match set bits 20 and 31 of the words."""
    image = ROOT / "build" / "replay" / "bank_slice.vvp"
    launched = replay.read_log(ROOT / "build" / "stimulus" / "bank_slice.log")
    assert [edge.wsel for edge in launched if edge.we] == [0xffffffff, 0xffffffff, 0xffffffff]
    every = (1 << 32) - 1
    words, pending = [], (0, 0)
    for launch in launched:
        words.append(pending)
        if not launch.se or launch.k == 0xa5c3 and not launch.test or launch.k in (0x5a3c, 0xa5c3) and launch.test:
            pending = (every, every)
        elif launch.test:
            pending = (1 << 20 | 1 << 31, 1 << 31)
        else:
            pending = (0, 0)
    replay.write_samples(tmp_path / "samples.txt", words)
    answered = replay.run(image, tmp_path / "replay.log", tmp_path / "samples.txt")
    searches.replay_checks(launched, answered, 4)
    assert answered[-1].test_done
    assert answered[-1].speed_word == 1 << 20 and answered[-1].fail_word == 1 << 31
    assert [edge.match for edge in answered if edge.match_valid][-1] == every


def test_bank_slice_stimulus_is_that_of_the_trim_slice():
    """Both slices run the same program, so the 32-row controller must launch what the 16-row one
    does toward the slice's four rows."""
    trim = (ROOT / "build" / "stimulus" / "trim_slice.sp").read_text().split("\n")
    bank = (ROOT / "build" / "stimulus" / "bank_slice.sp").read_text().split("\n")
    assert "bank_slice" in bank[0] and len(bank) == len(trim)
    assert bank[1:] == trim[1:]


# the whole bank, run by the 32-row controller

BANK_ROWS = 32


def test_bank_array_program_hits_one_row_a_search():
    program = searches.read_program(ROOT / "benches" / "programs" / "bank_array.txt", BANK_ROWS)
    assert len(program.searches) == BANK_ROWS and program.tests == 0
    assert [searches.expected(search, BANK_ROWS) for search in program.searches] == [1 << row for row in range(BANK_ROWS)]
    tags = program.searches[-1].tags
    for column in range(16):
        assert 0 < sum(tags[row] >> column & 1 for row in range(BANK_ROWS)) < BANK_ROWS


def test_bank_array_deck_stops_after_the_last_sampled_edge():
    launched = replay.read_log(ROOT / "build" / "stimulus" / "bank_array.log")
    assert len(launched) == decks.edges("bank_array") == 66
    assert decks.stop_ns("bank_array") == pytest.approx(665.5)


def bank_run(monkeypatch, wrong=None, late_word_line=False):
    """The whole bank program on a 25 ps grid, from the stimulus that the controller launched:
    MN and MT answer each search from the tags written, and each row that misses drops its ML to
    0.5625 V at STN, 337.5 mV under its RL. wrong = (search, row) flips that row's answer; a late word
    line stays high 0.3 ns past the falling edge of the first write."""
    monkeypatch.setattr(sys.modules[__name__], "STEP", 0.025e-9)
    launched = replay.read_log(ROOT / "build" / "stimulus" / "bank_array.log")
    scene = Scene(rows=BANK_ROWS, cycles=len(launched) + 1, stop=decks.stop_ns("bank_array") * 1e-9 + 1e-9)
    t = scene.time
    tags = [None] * BANK_ROWS
    answers = [0]
    controls = {"se": []}
    misses = {row: [] for row in range(BANK_ROWS)}
    searched = 0
    for index, launch in enumerate(launched):
        fall = 15e-9 + 10e-9 * index
        controls["se"].append((fall + 0.1e-9, VDD if launch.se else 0))
        word = 0
        for row in range(BANK_ROWS):
            hit = not launch.se or tags[row] == launch.k
            if launch.se and wrong == (searched, row):
                hit = not hit
            if launch.se and not hit:
                misses[row].append(scene.rises[index + 1])
            word |= int(hit) << row
        searched += launch.se
        answers.append(word)
        if launch.we:
            tags = [launch.d if launch.wsel >> row & 1 else tags[row] for row in range(BANK_ROWS)]
    scene.fine["se"] = level(t, controls["se"])
    for row in range(BANK_ROWS):
        changes = [(10e-9 * index + 7e-9, VDD if answer >> row & 1 else 0) for index, answer in enumerate(answers)]
        scene.fine[f"mn{row}"] = scene.fine[f"mt{row}"] = level(t, changes)
        points = [(0, VDD)]
        for rise in misses[row]:
            points += [(rise, VDD), (rise + 0.6e-9, 0.6), (rise + 5e-9, 0), (rise + 6e-9, VDD)]
        scene.fine[f"ml{row}"] = ramp(t, points + [(t[-1], VDD)])
        scene.fine[f"wl{row}"] = np.zeros_like(t)
    if late_word_line:
        first = next(launch for launch in launched if launch.we)
        fall = 15e-9 + 10e-9 * (first.index + 1)
        scene.fine["wl0"] = ramp(t, [(fall - 5e-9, 0), (fall - 4.95e-9, VDD), (fall + 0.3e-9, VDD), (fall + 0.35e-9, 0)])
    return scene


def bank_values(scene, folder, capsys):
    program = searches.read_program(ROOT / "benches" / "programs" / "bank_array.txt", BANK_ROWS)
    try:
        values, missing = searches.replayed("bank_array", folder, scene.waves(), program)
    except searches.Failed as error:
        return None, [str(error)]
    return values, missing


def test_bank_array_known_answer(tmp_path, monkeypatch, capsys):
    values, missing = bank_values(bank_run(monkeypatch), tmp_path, capsys)
    assert missing == []
    assert values["errors"] == 0 and values["searches"] == 32
    assert values["worst_diff_mv"] == pytest.approx(337.5, abs=1) and values["worst_diff_vref_mv"] == pytest.approx(337.5, abs=1)
    # STN and CLK both cross 50% half an edge early
    assert values["stn_ns"] == pytest.approx(0.9, abs=0.01)
    # no test mode in the program, so no trim figure
    assert not {"flagged", "fail_word", "test_done"} & set(values)


def test_bank_array_wrong_bit_in_a_high_row_voids_the_run(tmp_path, monkeypatch, capsys):
    values, missing = bank_values(bank_run(monkeypatch, wrong=(5, 27)), tmp_path, capsys)
    assert values["errors"] == 1
    assert missing == ["1 match bits are wrong in use"]


def test_bank_array_late_word_line_voids_the_run_with_its_figures(tmp_path, monkeypatch, capsys):
    values, missing = bank_values(bank_run(monkeypatch, late_word_line=True), tmp_path, capsys)
    assert values["errors"] == 0
    assert len(missing) == 1 and "word line is at 1.800 V" in missing[0]


def test_bank_array_with_too_few_rows_in_the_waveforms_fails(tmp_path, monkeypatch, capsys):
    scene = bank_run(monkeypatch)
    del scene.fine["mn31"]
    values, missing = bank_values(scene, tmp_path, capsys)
    assert values is None and "no column mn31" in missing[0]
