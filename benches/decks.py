#!/usr/bin/env python3
"""Writes the decks of the benches that run the macro with its controller: array, trim_mc, trim_slice, trim_nominal."""

import random
import sys
from pathlib import Path

import extracted

HERE = Path(__file__).resolve().parent
WORD = 16
PERIOD_NS = 10
FIRST_RISE_NS = 10

BENCHES = {
    "array": {"rows": 16, "level": "dabtag_array", "cosim": True,
              "title": "Whole array with its controller: writes and searches"},
    "trim_mc": {"rows": 16, "level": "dabtag_array",
                "title": "Whole array with mismatch: test mode, then both test patterns searched in use"},
    "trim_slice": {"rows": 4, "level": "dabtag_slice", "shifted": 2,
                   "title": "Four-row slice, stack pair of row 2 at +150 mV: test mode, then searches with row 2 on the late strobe"},
    "trim_nominal": {"rows": 4, "level": "dabtag_slice", "title": "Four-row slice without shift: test mode"},
}
MACRO_INPUTS = ["SE", "WE", "TEST"] + [f"K{bit}" for bit in range(WORD)] + [f"D{bit}" for bit in range(WORD)]
# The row compares ML with its own reference line RL (True) or with VREF (False).
REFERENCE_LINE = True
# Largest time step of the replayed decks. Every edge is a breakpoint of a source or follows one,
# so a longer step only shortens the idle half-cycles. The co-simulated array keeps ngspice's own
# (0.1 ns), since at 0.5 ns a step rejected after a clock edge reverses time in the Icarus shim;
# design notes, "Sign-off run time".
MAX_STEP_NS = 0.5
# Input load of each controller input (CLK, MN, MT): the charge into a kit buf_2's input over a
# full swing at tt is 2.40 fC at 1.80 V (a short deck of the cell alone), so 1.3 fF. A capacitor
# stands in for the cell, as in benches/cosim/ctrl_cosim.sp, and saves its six transistors.
RECEIVER_FF = 1.3


def bus(name, count=WORD):
    return " ".join(f"{name}{index}" for index in range(count))


def program_lines(program):
    for line in (HERE / "programs" / f"{program}.txt").read_text().split("\n"):
        words = line.split("#", 1)[0].split()
        if words:
            yield words


def edges(program):
    """Falling edges of CLK that the bench host and the controller take to run a program, up to
    and including the one at which the host reports it done."""
    count = 1
    for words in program_lines(program):
        if words[0] in ("reset", "idle"):
            count += int(words[1])
        elif words[0] in ("write", "search", "fuse"):
            count += 1
        elif words[0] == "test":
            count += 38
    return count


def stop_ns(name):
    """The co-simulated array runs until 2 ns after the rising edge that follows its last falling
    edge, where its last MATCH shows; a replayed bench stops just after the last falling edge,
    when the RTL takes MN and MT. The bank's slice (benches/bank_slice.sp) is replayed as well."""
    last_fall = FIRST_RISE_NS + PERIOD_NS / 2 + PERIOD_NS * (edges(name) - 1)
    if BENCHES.get(name, {}).get("cosim"):
        return last_fall + PERIOD_NS / 2 + 2.0
    return last_fall + 0.5


def first_tags(program, rows):
    tags = {}
    for words in program_lines(program):
        if words[0] == "write" and words[1].isdigit() and int(words[1]) < rows:
            tags.setdefault(int(words[1]), int(words[2], 16))
    return tags


def cell_states(rows, state):
    """Storage nodes from a word per row, one .ic line per row."""
    lines = []
    for row in range(rows):
        words = []
        for column in range(WORD):
            one = state(row, column)
            cell = f"xmacro.xrow{row}.xc{column}"
            words.append(f"v({extracted.net(cell, 'vl')})={{{'vdd' if one else 0}}} "
                         f"v({extracted.net(cell, 'vr')})={{{0 if one else 'vdd'}}}")
        lines.append(".ic " + " ".join(words))
    return lines


def start_state(name, rows):
    """Every cell of the array bench starts from the complement of the first tag written to it, so that
    each write flips it; the trim benches start from a random power-up state."""
    if BENCHES[name].get("cosim"):
        tags = first_tags(name, rows)
        missing = [row for row in range(rows) if row not in tags]
        if missing:
            sys.exit(f"benches/programs/{name}.txt writes no tag into rows {missing}")
        return cell_states(rows, lambda row, column: not tags[row] >> column & 1)
    draw = random.Random(rows)
    return cell_states(rows, lambda row, column: draw.random() < 0.5)


def controller(name, rows):
    if BENCHES[name].get("cosim"):
        return [
            "* controller, its outputs buffered by kit cells",
            f"XCTRL CLK {bus('MN')} {bus('MT')} SE WE TEST {bus('K')} {bus('D')} {bus('WSEL')} {bus('MATCH')} MATCH_VALID "
            f"{bus('SPEED_WORD')} {bus('FAIL_WORD')} TEST_DONE DONE VDDL VSS ctrl_cosim",
        ]
    inputs = MACRO_INPUTS + [f"WSEL{row}" for row in range(rows)]
    lines = [
        "* controller outputs, replayed from its RTL (build/stimulus), through the kit buffers",
        "* that drive the macro in the co-simulation; the RTL takes MN and MT afterwards",
    ]
    lines += [f"XTX_{net} {net}_A VSS VSS VDDL VDDL {net} sky130_fd_sc_hd__buf_2" for net in inputs]
    lines += ["", "* controller inputs: CLK, MN and MT each loaded as by a kit buf_2 receiver"]
    lines += [f"CRX_{net} {net} VSS {RECEIVER_FF:g}f" for net in ["CLK"] + [f"{n}{row}" for n in ("MN", "MT") for row in range(rows)]]
    return lines


def deck(name):
    setup = BENCHES[name]
    rows, level, cosim = setup["rows"], setup["level"], setup.get("cosim", False)
    includes = [f".include $ROOT/cells/{level}.sp", ".include $ROOT/cells/dabtag_row.sp"]
    if cosim:
        includes += [".include $ROOT/benches/cosim/ctrl_cosim.sp",
                     f'.model dabtag_cosim d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/{name}.vvp"]']
    else:
        includes += [f".include $ROOT/build/stimulus/{name}.sp"]
    lines = [
        setup["title"],
        "* Generated by benches/decks.py; edit that script, not this file.",
        *includes,
        "",
        "* supplies: the macro apart, for its energy",
        "* Supply nodes are not named VDD: ngspice can turn that name into the parameter on a long instance line.",
        "VMACRO VDDM 0 {vdd}",
        "VLOGIC VDDL 0 {vdd}",
        "VGND VSS 0 0",
        "",
        "* 100 MHz clock through 50 Ohm with 50 ps edges, low (precharge) first",
        f"VCLK CLKS 0 pulse(0 {{vdd}} {FIRST_RISE_NS}n 50p 50p {PERIOD_NS / 2 - 0.05:g}n {PERIOD_NS}n)",
        "RCLK CLKS CLK 50",
        "",
        "* reference at half the supply through 5 kOhm, settled at the start (.ic below)",
        "VREFS VREFS 0 {0.5*vdd}",
        "RREF VREFS VREF 5k",
        "",
        *controller(name, rows),
        "",
        "* macro",
        f"XMACRO CLK TEST SE WE {bus('K')} {bus('D')} {bus('WSEL', rows)} {bus('MN', rows)} {bus('MT', rows)} VREF VDDM VSS {level}",
    ]
    if cosim and rows < WORD:
        lines += ["", "* rows that the slice lacks read as mismatch at both strobes"]
        lines += [f"R{net}{row} {net}{row} VSS 1meg" for net in ("MN", "MT", "WSEL") for row in range(rows, WORD)]
    fine = ["clk", "vddm", "se", "test", "stn", "stl", "vref", "sl0", "slb0"]
    fine += [f"ml{row}" for row in range(rows)] + [f"mn{row}" for row in range(rows)]
    if REFERENCE_LINE:
        fine += [f"rl{row}" for row in range(rows)]
    if cosim:
        coarse = [f"wl{row}" for row in range(rows)] + [f"match{bit}" for bit in range(WORD)]
        coarse += ["match_valid"] + [f"speed_word{bit}" for bit in range(WORD)] + [f"fail_word{bit}" for bit in range(WORD)] + ["test_done"]
    else:
        fine += [f"mt{row}" for row in range(rows)] + [f"wl{row}" for row in range(rows)]
        coarse = []
    probes = {net: f"xmacro.{net}" for net in ("stn", "stl", "sl0", "slb0")}
    probes |= {f"ml{row}": f"xmacro.ml{row}" for row in range(rows)} | {f"wl{row}": f"xmacro.wl{row}" for row in range(rows)}
    probes |= {f"rl{row}": f"xmacro.xrow{row}.rl" for row in range(rows)}
    saved = [f"v({probes.get(net, net)})" for net in fine + coarse] + (["i(vmacro)"] if cosim else [])
    lines += [
        "",
        ".ic v(vref)={0.5*vdd}",
        *([".ic " + " ".join(f"v(xmacro.xrow{row}.rl)={{0.5*vdd}}" for row in range(rows))] if REFERENCE_LINE else []),
        *start_state(name, rows),
        "",
        ".save " + " ".join(saved),
        f".tran 0.1n {stop_ns(name):g}n uic" if cosim else f".tran 0.1n {stop_ns(name):g}n 0 {MAX_STEP_NS:g}n uic",
        "",
        ".control",
        "set num_threads=1",
    ]
    if setup.get("shifted") is not None:
        row = setup["shifted"]
        lines += [f"* both stacks of every cell of row {row} at +150 mV: the kit's delvto holds the corner and the mismatch draw",
                  "* Devices by their names in the row's extraction, found from their nets (benches/extracted.py)."]
        for column, names in extracted.stack_devices().items():
            for device in ("xmdl", "xmsl", "xmdr", "xmsr"):
                path = f"@m.xmacro.xrow{row}.{names[device]}.msky130_fd_pr__nfet_01v8[delvto]"
                lines += [f"* xc{column}.{device}", f"let shift = {path}", f"alter {path} = shift + 0.15"]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage time space totiter traniter tranpoints trantime",
        "",
        "* fine: every time point",
        *[f"let {net} = v({probes.get(net, net)})" for net in fine],
    ]
    if cosim:
        lines += ["let i_vmacro = i(vmacro)"]
    lines += ["wrdata fine.txt " + " ".join(fine + (["i_vmacro"] if cosim else []))]
    if coarse:
        lines += [
            "",
            "* coarse: controller outputs every 0.1 ns",
            *[f"let {net} = v({probes.get(net, net)})" for net in coarse],
            "linearize " + " ".join(coarse),
            "wrdata coarse.txt " + " ".join(coarse),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    stale = []
    for name in BENCHES:
        path, text = HERE / f"{name}.sp", deck(name)
        if "--check" in sys.argv:
            if not path.is_file() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        sys.exit(f"out of date with benches/decks.py: {', '.join(stale)}")


if __name__ == "__main__":
    main()
