#!/usr/bin/env python3
"""Draws the blocks of one DABTAG row on sky130 and places its cell part, under build/gds."""
import argparse
import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5)}
PIN = {LI1: (67, 16), MET1: (68, 16), MET2: (69, 16)}

GRID = 0.005

# Cell frame, shared by every block of the row. The supply rails and their taps are centred on
# the bottom and top edges, so that rows stack with every other one mirrored and share them.
CELL_WIDTH = 4.0
CELL_HEIGHT = 4.825
VSS_RAIL = (-0.145, 0.145)
ML_RAIL = (1.03, 1.32)
WL_RAIL = (1.835, 2.125)
RL_RAIL = (1.89, 2.18)
VDD_RAIL = (CELL_HEIGHT - 0.145, CELL_HEIGHT + 0.145)
NWELL_BOTTOM = 3.215
PRECHARGE_WIDTH = 2.0
CELLS_IN_ROW = 16
PREB_PAD = (0.2, 3.6, 0.52, 3.92)

# Row floor plan from the left end, x in um. ML enters the amplifiers from the cells and RL from
# the reference line at the far end, so both lines span both amplifiers side by side, and ML
# never runs over the reference line's own devices. The STN amplifier is mirrored, so the two
# input pairs meet in the middle and each line crosses one amplifier's latch to reach them.
REF_LINE_WIDTH = 13.6
PAIR_WIDTH = 6.5
LATCH_WIDTH = 6.1
SR_WIDTH = 6.4
SENSE_AMP_WIDTH = PAIR_WIDTH + LATCH_WIDTH + SR_WIDTH
CELLS_END = PRECHARGE_WIDTH + CELLS_IN_ROW * CELL_WIDTH
AMP_GAP = 0.4
AMPS_START = CELLS_END + AMP_GAP
AMPS_END = AMPS_START + 2 * SENSE_AMP_WIDTH
FLOOR = [
    ("ml_precharge", 0.0, PRECHARGE_WIDTH),
    ("cam10t x 16", PRECHARGE_WIDTH, CELLS_END),
    ("sense_amp STN", AMPS_START, AMPS_START + SENSE_AMP_WIDTH),
    ("sense_amp STL", AMPS_START + SENSE_AMP_WIDTH, AMPS_END),
    ("ref_line", AMPS_END, AMPS_END + REF_LINE_WIDTH),
]

# sense_amp input pair and tail as in its schematic. Each input device is split into four fingers
# set A A B B B B A A between two dummies, so both have one centroid.
SENSE_AMP_SIZES = {"pair": 8.0, "tail": 6.0, "latch_n": 0.75, "latch_p": 0.42, "reset_out": 0.6, "reset_drain": 0.42,
                   "sr_n": 0.42, "sr_hold": 0.42, "sr_set_finger": 0.75}
PAIR_FINGERS = 4

# Kick capacitors of the amplifier over its input pair, from the left edge: IN's, then REF's.
# Unrelated met3 must stay 1.34 um from a MIM (capm.11 in Magic's rules), so IN comes up to
# met4 at the left edge and REF over the latch, and both reach the top plates on met4 straps.
# The two risers sit on opposite sides, because side by side they coupled IN to REF by 0.5 fF.
# The tops stay 0.74 um under the cell's top edge, so that mirrored rows keep 1.34 um from a MIM
# to the next row's bottom plate. REF's riser is as far from XCCR as IN's is from XCCI.
KICK_CAP = 1.96
KICK_CAP_LEFT = 2.1
KICK_CAP_BOTTOM = 2.125
KICK_CAP_GAP = 0.84
IN_RISER_X = 0.45
REF_RISER_X = 8.51

# met1 tracks of the amplifier, besides ML and RL
TAIL_TRACK = (1.46, 1.75)
IN_DRAIN_TRACK = (2.32, 2.61)
REF_DRAIN_TRACK = (0.52, 0.81)
REF_OUT_TRACK = (2.75, 3.04)
IN_OUT_TRACK = (3.18, 3.47)
STB_TRACK = (4.17, 4.46)
OUT_TRACK = (3.64, 3.87)
OUTB_TRACK = (4.02, 4.25)

# ref_line sizes as in its schematic; the line's load devices are split into fingers of this width
REF_LINE_SIZES = {"TG": 2.0, "inverter_n": 0.42, "inverter_p": 0.84, "dummy": 0.5, "DON": 8.4, "SOFF": 8.4, "DOFF": 4.8}
TG_FINGERS = 2
LOAD_FINGER = 1.2

# met2 columns of cam10t, from its left edge
COLUMNS = {"SL": 0.385, "BL": 0.93, "BLB": CELL_WIDTH - 0.93, "SLB": CELL_WIDTH - 0.385}


def centre(span):
    return (span[0] + span[1]) / 2


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def contact(cell, cut, x, y, below=None, above=None, stretch="x", stretch_above=None):
    """One cut centred on (x, y) with the layers it joins around it."""
    size = 0.15 if cut == VIA else 0.17
    half = size / 2
    box(cell, cut, x - half, y - half, x + half, y + half)
    for layer, (wide, narrow), way in ((below, enclosure(cut, True), stretch),
                                       (above, enclosure(cut, False), stretch_above or stretch)):
        if layer is None:
            continue
        dx, dy = (wide, narrow) if way == "x" else (narrow, wide)
        box(cell, layer, x - half - dx, y - half - dy, x + half + dx, y + half + dy)


def enclosure(cut, lower):
    # (along the stretch, across it) for the layer below and above each cut
    table = {
        LICON: ((0.08, 0.05), (0.085, 0.0)),
        MCON: ((0.0, 0.0), (0.06, 0.03)),
        VIA: ((0.085, 0.085), (0.085, 0.085)),
    }
    return table[cut][0 if lower else 1]


def poly_contact(cell, x, y, stretch="x", stretch_above=None):
    contact(cell, LICON, x, y, POLY, LI1, stretch, stretch_above)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via_stack(cell, x, y):
    """li1 up to met2 on one spot."""
    contact(cell, MCON, x, y, None, None)
    box(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    contact(cell, VIA, x, y, None, MET2)


def transistors(cell, x0, y0, width, segments, implant, stacked=False):
    """A horizontal diffusion strip of the given width (channel width) crossed by vertical gates.

    segments lists ("c", length) for a contacted region, ("d", length) for a plain one and
    ("g", length) for a gate. Returns the centres of the contacts and gates in order. A stacked
    strip gets a column of contacts over its whole width in each contacted region.
    """
    x = x0
    contacts, gates = [], []
    for kind, length in segments:
        centre = x + length / 2
        if kind == "c" and stacked:
            y = y0 + 0.06
            while y + 0.17 + 0.04 <= y0 + width:
                contact(cell, LICON, centre, y + 0.085)
                y += 0.34
            box(cell, LI1, centre - 0.085, y0 - 0.02, centre + 0.085, y - 0.34 + 0.17 + 0.08)
            contacts.append(centre)
        elif kind == "c":
            contact(cell, LICON, centre, y0 + width / 2, None, LI1, stretch="y")
            contacts.append(centre)
        elif kind == "g":
            gates.append((centre, length))
        x += length
    box(cell, DIFF, x0, y0, x, y0 + width)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x + 0.125, y0 + width + 0.125)
    for centre, length in gates:
        box(cell, POLY, centre - length / 2, y0 - 0.13, centre + length / 2, y0 + width + 0.13)
    return contacts, gates


def tap_strip(cell, width, y0, kind):
    """A well or substrate tap under a supply rail, set in from the cell's sides.

    Its implant runs to the sides, so that abutted cells share one implant strip.
    """
    x0, x1 = 0.2, width - 0.2
    box(cell, TAP, x0, y0, x1, y0 + 0.27)
    implant = NSDM if kind == "n" else PSDM
    box(cell, implant, 0, y0 - 0.125, width, y0 + 0.27 + 0.125)
    box(cell, LI1, x0, y0, x1, y0 + 0.27)
    x = x0 + 0.25
    while x + 0.085 + 0.12 <= x1:
        contact(cell, LICON, x, y0 + 0.135)
        contact(cell, MCON, x, y0 + 0.135)
        x += 0.5


def label(cell, layer, text, x0, y0, x1, y1):
    box(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def supply_frame(cell, width, rails=("VSS", "ML", "WL", "VDD")):
    spans = {"VSS": VSS_RAIL, "ML": ML_RAIL, "WL": WL_RAIL, "VDD": VDD_RAIL, "RL": RL_RAIL}
    for name in rails:
        low, high = spans[name]
        box(cell, MET1, 0, low, width, high)
    box(cell, NWELL, 0, NWELL_BOTTOM, width, CELL_HEIGHT + 0.32)
    tap_strip(cell, width, CELL_HEIGHT - 0.135, "n")
    if "VSS" in rails:
        tap_strip(cell, width, -0.135, "p")
    box(cell, BOUNDARY, 0, 0, width, CELL_HEIGHT)


def draw_cam10t(labels=True):
    cell = gdstk.Cell("cam10t")
    supply_frame(cell, CELL_WIDTH)
    middle = CELL_WIDTH / 2

    # storage: BL | WL | VL | VR gate | VSS | VL gate | VR | WL | BLB
    storage_y = 2.255
    contacts, gates = transistors(cell, 0.785, storage_y, 0.42, [
        ("c", 0.29), ("g", 0.15), ("c", 0.28), ("g", 0.15), ("c", 0.69),
        ("g", 0.15), ("c", 0.28), ("g", 0.15), ("c", 0.29)], NSDM)
    bl_x, vl_x, vss_x, vr_x, blb_x = contacts
    storage_mid = storage_y + 0.21

    # pull-ups: VL | VR gate | VDD | VL gate | VR, longer gates on the same poly lines
    pull_y = 4.0
    pull_contacts, _ = transistors(cell, 1.17, pull_y, 0.42, [
        ("c", 0.285), ("g", 0.25), ("c", 0.59), ("g", 0.25), ("c", 0.285)], PSDM)
    pull_mid = pull_y + 0.21

    # compare stacks: VSS | SL | NR | VR gate | ML | VL gate | NL | SLB | VSS
    compare_y = 0.875
    compare_contacts, compare_gates = transistors(cell, 0.965, compare_y, 0.6, [
        ("c", 0.29), ("g", 0.18), ("d", 0.21), ("g", 0.18), ("c", 0.35),
        ("g", 0.18), ("d", 0.21), ("g", 0.18), ("c", 0.29)], NSDM)
    compare_mid = compare_y + 0.3

    # gate lines VR and VL, from the pull-ups through storage and down into the stacks
    # with a jog inward, so that the ML diffusion between the data devices stays short
    for storage_gate, compare_gate in ((gates[1], compare_gates[1]), (gates[2], compare_gates[2])):
        x, _ = storage_gate
        cx, _ = compare_gate
        box(cell, POLY, x - 0.075, 1.815, x + 0.075, pull_y - 0.13)
        box(cell, POLY, min(x - 0.075, cx - 0.09), 1.815, max(x + 0.075, cx + 0.09), 1.965)
        box(cell, POLY, cx - 0.09, compare_y + 0.6, cx + 0.09, 1.965)

    # Cross-coupling: both gate contacts sit between the gate lines, one above the other. Each
    # pad takes its wide enclosure along y, and the upper one keeps licon.9 and poly.2 clear
    # of the pull-ups' wider gate ends.
    vr_gate_x, vl_gate_x = gates[1][0], gates[2][0]
    vr_pad_y, vl_pad_y = pull_y - 1.05, pull_y - 0.51
    box(cell, POLY, vr_gate_x + 0.075, vr_pad_y - 0.165, middle + 0.135, vr_pad_y + 0.165)
    box(cell, POLY, middle - 0.135, vl_pad_y - 0.165, vl_gate_x - 0.075, vl_pad_y + 0.165)
    contact(cell, LICON, middle, vr_pad_y, None, LI1)
    contact(cell, LICON, middle, vl_pad_y, None, LI1)
    box(cell, NPC, middle - 0.185, vr_pad_y - 0.185, middle + 0.185, vl_pad_y + 0.185)
    vl_column = (min(vl_x, pull_contacts[0]) - 0.085, max(vl_x, pull_contacts[0]) + 0.085)
    vr_column = (min(vr_x, pull_contacts[2]) - 0.085, max(vr_x, pull_contacts[2]) + 0.085)
    box(cell, LI1, vl_column[0], storage_mid - 0.085, vl_column[1], pull_mid + 0.085)
    box(cell, LI1, vr_column[0], storage_mid - 0.085, vr_column[1], pull_mid + 0.085)
    box(cell, LI1, vl_column[0], vl_pad_y - 0.085, middle + 0.165, vl_pad_y + 0.085)
    box(cell, LI1, middle - 0.165, vr_pad_y - 0.085, vr_column[1], vr_pad_y + 0.085)

    # pull-up sources to the well tap strip
    box(cell, LI1, middle - 0.085, pull_mid, middle + 0.085, VDD_RAIL[0] + 0.1)

    # word line gates, contacted below storage onto the WL rail
    wl_y = storage_y - 0.275
    for x, _ in (gates[0], gates[3]):
        box(cell, POLY, x - 0.075, storage_y - 0.44, x + 0.075, storage_y)
        poly_contact(cell, x, wl_y, stretch="y", stretch_above="x")
        contact(cell, MCON, x, wl_y)

    # storage ground, over to the left stack's ground column
    left_ground, _, right_ground = compare_contacts
    vss_track = (1.555, 1.725)
    box(cell, LI1, vss_x - 0.085, vss_track[0], vss_x + 0.085, storage_mid)
    box(cell, LI1, left_ground - 0.085, vss_track[0], vss_x + 0.085, vss_track[1])
    for x in (left_ground, right_ground):
        top = vss_track[1] if x == left_ground else compare_mid + 0.085
        box(cell, LI1, x - 0.085, 0, x + 0.085, top)

    # match line
    contact(cell, MCON, compare_contacts[1], compare_mid)

    # search gates, brought out under the stacks to the SL and SLB columns
    sl_x = COLUMNS["SL"]
    bar = (compare_y - 0.41, compare_y - 0.14)
    for gate, column in ((compare_gates[0], sl_x), (compare_gates[3], CELL_WIDTH - sl_x)):
        x, length = gate
        box(cell, POLY, x - length / 2, bar[0], x + length / 2, compare_y)
        box(cell, POLY, min(x - length / 2, column - 0.165), bar[0], max(x + length / 2, column + 0.165), bar[1])
        poly_contact(cell, column, compare_y - 0.275)
        via_stack(cell, column, compare_y - 0.275)

    # bit lines
    for x in (bl_x, blb_x):
        box(cell, LI1, x - 0.085, storage_mid - 0.17, x + 0.085, storage_mid + 0.17)
        via_stack(cell, x, storage_mid)

    # pin columns and labels
    for x in COLUMNS.values():
        box(cell, MET2, x - 0.1, 0, x + 0.1, CELL_HEIGHT)
    if labels:
        for name, x in COLUMNS.items():
            label(cell, MET2, name, x - 0.1, CELL_HEIGHT - 0.4, x + 0.1, CELL_HEIGHT - 0.1)
        for name, (low, high) in (("VSS", VSS_RAIL), ("ML", ML_RAIL), ("WL", WL_RAIL), ("VDD", VDD_RAIL)):
            label(cell, MET1, name, 0.05, low, 0.3, high)
    return cell


def draw_ml_precharge(labels=True):
    cell = gdstk.Cell("ml_precharge")
    width = PRECHARGE_WIDTH
    supply_frame(cell, width, rails=("VDD",))

    # one pfet, channel across x: ML drain below, VDD source above
    left, right = 0.7, 1.7
    drain = (3.395, 3.685)
    gate = (3.685, 3.835)
    source = (3.835, 4.125)
    box(cell, DIFF, left, drain[0], right, source[1])
    box(cell, PSDM, left - 0.125, drain[0] - 0.125, right + 0.125, source[1] + 0.125)
    box(cell, POLY, 0.22, gate[0], right + 0.13, gate[1])
    preb_x = (PREB_PAD[0] + PREB_PAD[2]) / 2
    poly_contact(cell, preb_x, 3.76, stretch="y")
    via_stack(cell, preb_x, 3.76)
    box(cell, MET1, *PREB_PAD)
    box(cell, MET2, preb_x - 0.1, 0, preb_x + 0.1, CELL_HEIGHT)

    xs = (0.845, 1.185, 1.525)
    for x in xs:
        contact(cell, LICON, x, (drain[0] + drain[1]) / 2 - 0.005)
        contact(cell, LICON, x, (source[0] + source[1]) / 2 + 0.005)
    box(cell, LI1, xs[0] - 0.17, 3.45, xs[-1] + 0.17, 3.62)
    box(cell, LI1, xs[0] - 0.17, 3.90, xs[-1] + 0.17, VDD_RAIL[0] + 0.1)
    for x in (xs[0], xs[-1]):
        contact(cell, MCON, x, 3.535)
    box(cell, MET1, xs[0] - 0.115, 3.39, xs[-1] + 0.115, 3.69)

    # drain down to the match-line rail of the cells
    box(cell, MET1, 1.0, ML_RAIL[0], 1.3, 3.685)
    box(cell, MET1, 1.0, ML_RAIL[0], width, ML_RAIL[1])

    if labels:
        label(cell, MET1, "ML", 1.0, ML_RAIL[0], 1.3, ML_RAIL[1])
        preb_label(cell, 0, False)
        label(cell, MET1, "VDD", 0.05, VDD_RAIL[0], 0.3, VDD_RAIL[1])
    return cell


def draw_ref_line():
    cell = gdstk.Cell("ref_line")
    width = REF_LINE_WIDTH
    supply_frame(cell, width, rails=("VSS", "VDD"))
    sizes = REF_LINE_SIZES

    # Load strip: the odd on finger first (inner | off | inner | on), then units of
    # RL | on | inner | off | inner | off | inner | on, then the off data devices on RL.
    on_fingers = round(sizes["DON"] / LOAD_FINGER)
    rl_fingers = round(sizes["DOFF"] / LOAD_FINGER)
    assert on_fingers % 2 == 1 and round(sizes["SOFF"] / LOAD_FINGER) == on_fingers
    assert math.isclose(on_fingers * LOAD_FINGER, sizes["DON"]) and math.isclose(rl_fingers * LOAD_FINGER, sizes["DOFF"])
    plan = ["inner", "off", "inner", "on"]
    for _ in range(on_fingers // 2):
        plan += ["RL", "on", "inner", "off", "inner", "off", "inner", "on"]
    plan += ["RL", "rl_off"] * rl_fingers + ["RL"]
    segments = []
    for index, part in enumerate(plan):
        if part in ("RL", "inner"):
            segments.append(("c", 0.29 if index in (0, len(plan) - 1) else 0.28))
        else:
            segments.append(("g", 0.18))
    bottom, finger = 0.75, LOAD_FINGER
    top = bottom + finger
    mid = bottom + finger / 2
    contacts, gates = transistors(cell, 0.3, bottom, finger, segments, NSDM)
    load_end = 0.3 + sum(length for _, length in segments)
    regions = [part for part in plan if part in ("RL", "inner")]
    kinds = [part for part in plan if part not in ("RL", "inner")]

    # RL regions up to the RL rail; each run of inner regions strapped in li1 and tapped at
    # its right end onto an inner bus below
    for x, net in zip(contacts, regions):
        if net == "RL":
            box(cell, LI1, x - 0.085, mid - 0.17, x + 0.085, RL_RAIL[0] + 0.23)
            contact(cell, MCON, x, RL_RAIL[0] + 0.145)
    runs, run = [], []
    for x, net in zip(contacts, regions):
        if net == "inner":
            run.append(x)
        elif run:
            runs.append(run)
            run = []
    inner_taps = []
    for run in runs:
        left, right = run[0], run[-1]
        box(cell, LI1, left - 0.085, mid - 0.085, right + 0.085, mid + 0.085)
        box(cell, LI1, right - 0.085, 0.72, right + 0.085, mid + 0.17)
        contact(cell, MCON, right, 0.805)
        inner_taps.append(right)
    box(cell, MET1, inner_taps[0] - 0.115, 0.66, inner_taps[-1] + 0.115, 0.95)

    # on devices: one poly bar above, tied to VDD; it clears the other gates' ends by 0.21
    on_gates = [gate for gate, kind in zip(gates, kinds) if kind == "on"]
    bar = (top + 0.34, top + 0.61)
    for x, length in on_gates:
        box(cell, POLY, x - length / 2, top, x + length / 2, bar[0])
    box(cell, POLY, on_gates[0][0] - 0.09, bar[0], on_gates[-1][0] + 0.09, bar[1])
    for x, net in zip(contacts, regions):
        if net == "RL" and on_gates[0][0] < x < on_gates[-1][0]:
            contact(cell, LICON, x, (bar[0] + bar[1]) / 2, None, LI1)
            box(cell, NPC, x - 0.185, bar[0] - 0.05, x + 0.185, bar[1] + 0.05)
            box(cell, LI1, x - 0.085, (bar[0] + bar[1]) / 2, x + 0.085, VDD_RAIL[0] + 0.1)

    # Off devices: bars below each group between on gates, tied to the substrate tap. The lone
    # first gate has its contact on a stub to its left, since a bar one gate wide can't hold one.
    groups, current = [], []
    for gate, kind in zip(gates, kinds):
        if kind == "on":
            if current:
                groups.append(current)
            current = []
        else:
            current.append(gate)
    groups.append(current)
    low = (0.32, 0.59)
    for group in groups:
        left = group[0][0] - 0.09
        right = group[-1][0] + 0.09
        for x, length in group:
            box(cell, POLY, x - length / 2, low[0], x + length / 2, bottom)
        if len(group) == 1:
            left -= 0.25
            tie = left + 0.165
        else:
            tie = (left + right) / 2
        box(cell, POLY, left, low[0], right, low[1])
        contact(cell, LICON, tie, 0.455, None, LI1, stretch="y")
        box(cell, NPC, tie - 0.185, 0.27, tie + 0.185, 0.64)
        box(cell, LI1, tie - 0.085, 0, tie + 0.085, 0.455)

    # Transmission gate, two fingers a device: RL | gate | VREF | gate | RL, TGN under TGP
    two = [("c", 0.29), ("g", 0.15), ("c", 0.28), ("g", 0.15), ("c", 0.29)]
    gate_x = load_end + 0.5
    tg_finger = sizes["TG"] / TG_FINGERS
    p_bottom = NWELL_BOTTOM + 0.18
    n_mid, p_mid = bottom + tg_finger / 2, p_bottom + tg_finger / 2
    (rl_left, vref_x, rl_right), tgn_gates = transistors(cell, gate_x, bottom, tg_finger, two, NSDM, stacked=True)
    _, tgp_gates = transistors(cell, gate_x, p_bottom, tg_finger, two, PSDM, stacked=True)

    # Two inverters on one strip: pre | PREB | supply | pre | pre_b. Their NMOS sit higher than
    # the gate's, so the pre bar can pass under the PREB line's end.
    inverter_x = gate_x + 1.7
    inverter_bottom = 1.0
    n_width, p_width = sizes["inverter_n"], sizes["inverter_p"]
    (pre_x, vss_x, pre_b_x), (preb_line, pre_line) = transistors(cell, inverter_x, inverter_bottom, n_width, two, NSDM)
    transistors(cell, inverter_x, p_bottom, p_width, two, PSDM)
    inverter_mid, inverter_p_mid = inverter_bottom + n_width / 2, p_bottom + p_width / 2
    for x, _ in (preb_line, pre_line):
        box(cell, POLY, x - 0.075, inverter_bottom + n_width, x + 0.075, p_bottom)

    # dummy on RL, its gate on pre_b
    dummy_x = inverter_x + 1.45
    (dummy_left, dummy_right), (dummy_gate,) = transistors(cell, dummy_x, inverter_bottom, sizes["dummy"],
                                                         [("c", 0.29), ("g", 0.15), ("c", 0.29)], NSDM)
    end = dummy_x + 0.73

    # one implant over each band, since the strips sit closer than twice the implant spacing
    box(cell, NSDM, 0.3 - 0.125, bottom - 0.125, end + 0.125, top + 0.125)
    box(cell, PSDM, gate_x - 0.125, p_bottom - 0.125, inverter_x + 1.16 + 0.125, p_bottom + tg_finger + 0.125)

    # pre: TGN's gates down to a bar under the strips, over to the second inverter's gate line
    pre_bar = (0.32, 0.59)
    for x, _ in tgn_gates:
        box(cell, POLY, x - 0.075, pre_bar[0], x + 0.075, bottom)
    box(cell, POLY, pre_line[0] - 0.075, pre_bar[0], pre_line[0] + 0.075, inverter_bottom)
    box(cell, POLY, tgn_gates[0][0] - 0.075, pre_bar[0], pre_line[0] + 0.075, pre_bar[1])
    contact(cell, LICON, pre_x, centre(pre_bar), None, LI1)
    box(cell, NPC, pre_x - 0.185, pre_bar[0] - 0.05, pre_x + 0.185, pre_bar[1] + 0.05)
    box(cell, LI1, pre_x - 0.085, centre(pre_bar), pre_x + 0.085, inverter_p_mid)

    # PREB: TGP's gates on a bar under their strip, over to the first inverter's gate line, with
    # the met2 column's contact between the two
    preb_bar = (p_bottom - 0.4, p_bottom - 0.13)
    box(cell, POLY, tgp_gates[0][0] - 0.075, preb_bar[0], preb_line[0] + 0.075, preb_bar[1])
    preb_x = gate_x + 1.43
    contact(cell, LICON, preb_x, centre(preb_bar), None, LI1, stretch="y")
    box(cell, NPC, preb_x - 0.185, centre(preb_bar) - 0.185, preb_x + 0.185, centre(preb_bar) + 0.185)
    via_stack(cell, preb_x, centre(preb_bar))

    # pre_b: over to a pad on the dummy's gate above the RL rail
    dummy_top = inverter_bottom + sizes["dummy"]
    pad_y = 2.6
    box(cell, POLY, dummy_gate[0] - 0.075, dummy_top, dummy_gate[0] + 0.075, pad_y)
    box(cell, POLY, dummy_gate[0] - 0.135, pad_y - 0.165, dummy_gate[0] + 0.135, pad_y + 0.165)
    contact(cell, LICON, dummy_gate[0], pad_y, None, LI1)
    box(cell, NPC, dummy_gate[0] - 0.185, pad_y - 0.185, dummy_gate[0] + 0.185, pad_y + 0.185)
    box(cell, LI1, pre_b_x - 0.085, pad_y - 0.085, dummy_gate[0], pad_y + 0.085)
    box(cell, LI1, pre_b_x - 0.085, inverter_mid, pre_b_x + 0.085, inverter_p_mid)

    # RL: both gate columns from TGN to TGP and the dummy's sides onto the RL rail
    for x in (rl_left, rl_right):
        box(cell, LI1, x - 0.085, n_mid, x + 0.085, p_mid)
        contact(cell, MCON, x, centre(RL_RAIL))
    for x in (dummy_left, dummy_right):
        box(cell, LI1, x - 0.085, inverter_mid - 0.17, x + 0.085, RL_RAIL[0] + 0.23)
        contact(cell, MCON, x, centre(RL_RAIL))
    box(cell, MET1, 0, RL_RAIL[0], dummy_right + 0.145, RL_RAIL[1])

    # supplies of the inverters
    box(cell, LI1, vss_x - 0.085, 0, vss_x + 0.085, inverter_mid)
    box(cell, LI1, vss_x - 0.085, inverter_p_mid, vss_x + 0.085, VDD_RAIL[0] + 0.1)

    # VREF and PREB columns on met2, shared by the rows above and below
    for y in (n_mid, p_mid):
        via_stack(cell, vref_x, y)
    for x in (vref_x, preb_x):
        box(cell, MET2, x - 0.1, 0, x + 0.1, CELL_HEIGHT)

    label(cell, MET1, "RL", 0.05, RL_RAIL[0], 0.3, RL_RAIL[1])
    label(cell, MET2, "VREF", vref_x - 0.1, CELL_HEIGHT - 0.4, vref_x + 0.1, CELL_HEIGHT - 0.1)
    label(cell, MET2, "PREB", preb_x - 0.1, CELL_HEIGHT - 0.4, preb_x + 0.1, CELL_HEIGHT - 0.1)
    label(cell, MET1, "VSS", 0.05, VSS_RAIL[0], 0.3, VSS_RAIL[1])
    label(cell, MET1, "VDD", 0.05, VDD_RAIL[0], 0.3, VDD_RAIL[1])
    return cell


def draw_sense_pair():
    """The input pair and tail of sense_amp, with ML (IN) and RL (REF) passing over them."""
    cell = gdstk.Cell("sense_amp_pair")
    supply_frame(cell, PAIR_WIDTH, rails=("VSS", "ML", "RL", "VDD"))
    finger = SENSE_AMP_SIZES["pair"] / PAIR_FINGERS
    tail_fingers = round(SENSE_AMP_SIZES["tail"] / finger)
    assert PAIR_FINGERS == 4
    plan = ["t", "dummy", "t", "A", "da", "A", "t", "B", "db", "B", "t", "B", "db", "B", "t", "A", "da", "A", "t", "dummy", "t"]
    for index in range(tail_fingers):
        plan += ["T", "vss" if index % 2 == 0 else "t"]
    gate_kinds = ("A", "B", "T", "dummy")
    segments = []
    for index, part in enumerate(plan):
        if part in gate_kinds:
            segments.append(("g", 0.15))
        else:
            segments.append(("c", 0.29 if index in (0, len(plan) - 1) else 0.28))
    bottom = 0.73
    top = bottom + finger
    contacts, gates = transistors(cell, 0.3, bottom, finger, segments, NSDM, stacked=True)
    # implant out to the side where the other amplifier's pair abuts, so the two merge
    box(cell, NSDM, 0, bottom - 0.125, 0.3, top + 0.125)
    regions = [part for part in plan if part not in gate_kinds]
    kinds = [part for part in plan if part in gate_kinds]

    # drains, tail and ground of the strip
    # the drain tracks run on to the latch beside the pair
    tracks = {"t": TAIL_TRACK, "da": IN_DRAIN_TRACK, "db": REF_DRAIN_TRACK}
    for net, (low, high) in tracks.items():
        xs = [x for x, region in zip(contacts, regions) if region == net]
        for x in xs:
            box(cell, LI1, x - 0.085, low + 0.06, x + 0.085, high - 0.06)
            contact(cell, MCON, x, (low + high) / 2)
        box(cell, MET1, xs[0] - 0.115, low, PAIR_WIDTH if net != "t" else xs[-1] + 0.115, high)
    for x, region in zip(contacts, regions):
        if region == "vss":
            box(cell, LI1, x - 0.085, 0, x + 0.085, bottom)

    # gates above the strip in groups: A down to ML, B down to RL, T to the STB column
    groups = []
    for gate, kind in zip(gates, kinds):
        if groups and groups[-1][0] == kind and kind != "dummy":
            groups[-1][1].append(gate)
        else:
            groups.append((kind, [gate]))
    bar = (top + 0.14, top + 0.41)
    pad_y = (bar[0] + bar[1]) / 2
    stb_x = None
    for kind, members in groups:
        if kind == "dummy":
            # The gate goes to the tail region on its right, so the dummy is shorted on every
            # terminal and drops out of LVS; a gate on VSS left it in as a fourth device.
            (x, length), = members
            box(cell, POLY, x - 0.135, 0.29, x + 0.135, bottom - 0.1)
            contact(cell, LICON, x, 0.455, None, LI1)
            box(cell, NPC, x - 0.185, 0.27, x + 0.185, 0.64)
            box(cell, LI1, x + 0.13, 0.37, x + 0.3, bottom)
            continue
        left, right = members[0][0] - 0.075, members[-1][0] + 0.075
        for x, length in members:
            box(cell, POLY, x - length / 2, top, x + length / 2, bar[0])
        box(cell, POLY, left, bar[0], right, bar[1])
        centre = (left + right) / 2
        contact(cell, LICON, centre, pad_y, None, LI1)
        box(cell, NPC, centre - 0.185, bar[0] - 0.05, centre + 0.185, bar[1] + 0.05)
        via_stack(cell, centre, pad_y)
        if kind == "T":
            stb_x = centre
            box(cell, MET2, centre - 0.1, 0, centre + 0.1, CELL_HEIGHT)
            continue
        rail = ML_RAIL if kind == "A" else RL_RAIL
        rail_y = (rail[0] + rail[1]) / 2
        box(cell, MET2, centre - 0.1, rail_y, centre + 0.1, pad_y)
        contact(cell, VIA, centre, rail_y, None, MET2)

    label(cell, MET1, "IN", 0.05, ML_RAIL[0], 0.3, ML_RAIL[1])
    label(cell, MET1, "REF", 0.05, RL_RAIL[0], 0.3, RL_RAIL[1])
    label(cell, MET2, "STB", stb_x - 0.1, CELL_HEIGHT - 0.4, stb_x + 0.1, CELL_HEIGHT - 0.1)
    for name, net in (("in_drain", "da"), ("ref_drain", "db")):
        x = next(x for x, region in zip(contacts, regions) if region == net)
        label(cell, MET1, name, x - 0.085, tracks[net][0], x + 0.085, tracks[net][1])
    label(cell, MET1, "VSS", 0.05, VSS_RAIL[0], 0.3, VSS_RAIL[1])
    label(cell, MET1, "VDD", 0.05, VDD_RAIL[0], 0.3, VDD_RAIL[1])
    return cell


def draw_sense_latch():
    """The cross-coupled latch of sense_amp and its resets, beside the pair, with ML and RL passing."""
    cell = gdstk.Cell("sense_amp_latch")
    width = LATCH_WIDTH
    sizes = SENSE_AMP_SIZES
    supply_frame(cell, width, rails=("VSS", "ML", "RL", "VDD"))
    two = [("c", 0.29), ("g", 0.15), ("c", 0.28), ("g", 0.15), ("c", 0.29)]

    # latch NMOS as two islands, since their sources differ, under the latch PMOS on the same gate lines
    n_bottom, p_bottom = 1.8, NWELL_BOTTOM + 0.18
    n_top = n_bottom + sizes["latch_n"]
    (io_x, da_x), (ref_gate,) = transistors(cell, 0.9, n_bottom, sizes["latch_n"],
                                            [("c", 0.29), ("g", 0.15), ("c", 0.28)], NSDM)
    (db_x, ro_x), (in_gate,) = transistors(cell, 1.89, n_bottom, sizes["latch_n"],
                                           [("c", 0.28), ("g", 0.15), ("c", 0.29)], NSDM)
    box(cell, NSDM, 0.9 - 0.125, n_bottom - 0.125, ro_x + 0.145 + 0.125, n_top + 0.125)
    (_, vdd_x, _), _ = transistors(cell, 0.9, p_bottom, sizes["latch_p"],
                                   [("c", 0.29), ("g", 0.15), ("c", 0.83), ("g", 0.15), ("c", 0.29)], PSDM)
    for x, _ in (ref_gate, in_gate):
        box(cell, POLY, x - 0.075, n_top, x + 0.075, p_bottom)
    n_mid, p_mid = n_bottom + sizes["latch_n"] / 2, p_bottom + sizes["latch_p"] / 2
    for x in (io_x, ro_x):
        box(cell, LI1, x - 0.085, n_mid - 0.17, x + 0.085, p_mid + 0.17)
    box(cell, LI1, vdd_x - 0.085, p_mid, vdd_x + 0.085, VDD_RAIL[0] + 0.1)

    # Cross-coupling between the bands: the in_out gate reaches the in_out column in li1, and
    # the ref_out gate, brought out to the left of that column, reaches ref_out on its met1 track.
    pad_y = centre(REF_OUT_TRACK)
    in_pad = in_gate[0] - 0.205
    box(cell, POLY, in_pad - 0.135, pad_y - 0.165, in_gate[0] + 0.075, pad_y + 0.165)
    contact(cell, LICON, in_pad, pad_y, None, None)
    box(cell, NPC, in_pad - 0.185, pad_y - 0.185, in_pad + 0.185, pad_y + 0.185)
    box(cell, LI1, io_x - 0.085, pad_y - 0.085, in_pad + 0.165, pad_y + 0.085)
    ref_pad = io_x - 0.42
    box(cell, POLY, ref_pad - 0.135, pad_y - 0.165, ref_gate[0] + 0.075, pad_y + 0.165)
    contact(cell, LICON, ref_pad, pad_y, None, LI1, stretch="y")
    box(cell, NPC, ref_pad - 0.185, pad_y - 0.185, ref_pad + 0.185, pad_y + 0.185)

    # resets: output nodes and drain nodes to VDD on STB, gates joined by one bar above
    reset_x = 3.1
    (p2_io, p2_vdd, p2_ro), p2_gates = transistors(cell, reset_x, p_bottom, sizes["reset_out"], two, PSDM)
    drain_x = reset_x + 1.16 + 0.27
    (p3_da, p3_vdd, p3_db), p3_gates = transistors(cell, drain_x, p_bottom, sizes["reset_drain"], two, PSDM)
    box(cell, PSDM, 0.9 - 0.125, p_bottom - 0.125, drain_x + 1.16 + 0.125,
        p_bottom + max(sizes["reset_out"], sizes["latch_p"]) + 0.125)
    p2_top = p_bottom + sizes["reset_out"]
    bar = (p2_top + 0.185, p2_top + 0.455)
    for x, length in p2_gates + p3_gates:
        box(cell, POLY, x - length / 2, p_bottom, x + length / 2, bar[0])
    box(cell, POLY, p2_gates[0][0] - 0.075, bar[0], p3_gates[-1][0] + 0.075, bar[1])
    stb_x = p2_ro
    contact(cell, LICON, stb_x, centre(bar), None, LI1)
    box(cell, NPC, stb_x - 0.185, bar[0] - 0.05, stb_x + 0.185, bar[1] + 0.05)
    for x in (p2_vdd, p3_vdd):
        box(cell, LI1, x - 0.085, p_bottom + 0.1, x + 0.085, VDD_RAIL[0] + 0.1)
    via_stack(cell, stb_x, centre(STB_TRACK))
    box(cell, MET2, stb_x - 0.1, 0, stb_x + 0.1, CELL_HEIGHT)

    # tracks: ref_out and in_out between the bands, the drains from the pair, STB above
    p2_mid = p_bottom + sizes["reset_out"] / 2
    box(cell, LI1, p2_io - 0.085, centre(IN_OUT_TRACK) - 0.085, p2_io + 0.085, p2_mid)
    box(cell, LI1, p2_ro - 0.085, centre(REF_OUT_TRACK) - 0.085, p2_ro + 0.085, p2_mid)
    box(cell, LI1, p3_da - 0.085, centre(IN_DRAIN_TRACK) - 0.085, p3_da + 0.085, p_mid)
    box(cell, LI1, da_x - 0.085, n_mid, da_x + 0.085, centre(IN_DRAIN_TRACK) + 0.085)
    box(cell, LI1, db_x - 0.085, centre(REF_DRAIN_TRACK) - 0.085, db_x + 0.085, n_mid)
    for x, track in ((ref_pad, REF_OUT_TRACK), (ro_x, REF_OUT_TRACK), (p2_ro, REF_OUT_TRACK),
                     (io_x, IN_OUT_TRACK), (p2_io, IN_OUT_TRACK),
                     (da_x, IN_DRAIN_TRACK), (p3_da, IN_DRAIN_TRACK), (db_x, REF_DRAIN_TRACK)):
        contact(cell, MCON, x, centre(track))
    db_via = IN_OUT_TRACK[1] + 0.53
    box(cell, LI1, p3_db - 0.085, p_mid, p3_db + 0.085, db_via + 0.085)
    via_stack(cell, p3_db, db_via)
    box(cell, MET2, p3_db - 0.1, centre(REF_DRAIN_TRACK), p3_db + 0.1, db_via)
    contact(cell, VIA, p3_db, centre(REF_DRAIN_TRACK), None, MET2)
    box(cell, MET1, ref_pad - 0.115, REF_OUT_TRACK[0], width, REF_OUT_TRACK[1])
    box(cell, MET1, io_x - 0.115, IN_OUT_TRACK[0], width, IN_OUT_TRACK[1])
    box(cell, MET1, 0, IN_DRAIN_TRACK[0], p3_da + 0.115, IN_DRAIN_TRACK[1])
    box(cell, MET1, 0, REF_DRAIN_TRACK[0], p3_db + 0.16, REF_DRAIN_TRACK[1])
    box(cell, MET1, 0, STB_TRACK[0], stb_x + 0.16, STB_TRACK[1])
    shield(cell, 0, width, [0.3])

    label(cell, MET1, "IN", width - 0.3, ML_RAIL[0], width - 0.05, ML_RAIL[1])
    label(cell, MET1, "REF", width - 0.3, RL_RAIL[0], width - 0.05, RL_RAIL[1])
    label(cell, MET1, "in_drain", 0.05, IN_DRAIN_TRACK[0], 0.3, IN_DRAIN_TRACK[1])
    label(cell, MET1, "ref_drain", 0.05, REF_DRAIN_TRACK[0], 0.3, REF_DRAIN_TRACK[1])
    label(cell, MET1, "in_out", p2_io - 0.085, IN_OUT_TRACK[0], p2_io + 0.085, IN_OUT_TRACK[1])
    label(cell, MET1, "ref_out", p2_ro - 0.3, REF_OUT_TRACK[0], p2_ro - 0.15, REF_OUT_TRACK[1])
    label(cell, MET2, "STB", stb_x - 0.1, 0.1, stb_x + 0.1, 0.4)
    label(cell, MET1, "VSS", 0.05, VSS_RAIL[0], 0.3, VSS_RAIL[1])
    label(cell, MET1, "VDD", 0.05, VDD_RAIL[0], 0.3, VDD_RAIL[1])
    return cell


def shield(cell, x0, x1, taps):
    """A VSS track between ML and RL, tied down to the substrate tap strip in li1 at taps."""
    box(cell, MET1, x0, TAIL_TRACK[0], x1, TAIL_TRACK[1])
    y = (TAIL_TRACK[0] + TAIL_TRACK[1]) / 2
    for x in taps:
        box(cell, LI1, x - 0.085, 0, x + 0.085, y + 0.085)
        contact(cell, MCON, x, y)


def draw_sense_sr():
    """The set-reset latch of sense_amp: two NAND gates on in_out and ref_out, beside the latch."""
    cell = gdstk.Cell("sense_amp_sr")
    width = SR_WIDTH
    sizes = SENSE_AMP_SIZES
    supply_frame(cell, width, rails=("VSS", "ML", "RL", "VDD"))
    p_bottom = NWELL_BOTTOM + 0.18
    out_track, outb_track = OUT_TRACK, OUTB_TRACK

    # NMOS stacks OUT-[OUTB]-set_mid-[in_out]-VSS-[ref_out]-reset_mid-[OUT]-OUTB under the hold
    # PMOS, which share the OUTB and OUT gate lines; wide ends leave room for li1 beside the gates
    n_bottom = 0.42
    ends = [("c", 0.6), ("g", 0.15), ("d", 0.26), ("g", 0.15), ("c", 0.35), ("g", 0.15), ("d", 0.26), ("g", 0.15), ("c", 0.6)]
    (out_x, vss_x, outb_x), gates = transistors(cell, 0.5, n_bottom, sizes["sr_n"], ends, NSDM)
    (g_outb, _), (g_in, _), (g_ref, _), (g_out, _) = gates
    hold = [("c", 0.6), ("g", 0.15), ("c", g_out - g_outb - 0.15), ("g", 0.15), ("c", 0.6)]
    (_, hold_vdd, _), _ = transistors(cell, 0.5, p_bottom, sizes["sr_hold"], hold, PSDM)
    for x in (g_outb, g_out):
        box(cell, POLY, x - 0.075, n_bottom + sizes["sr_n"], x + 0.075, p_bottom)
    n_mid, p_mid = n_bottom + sizes["sr_n"] / 2, p_bottom + sizes["sr_hold"] / 2
    box(cell, LI1, out_x - 0.085, n_mid - 0.17, out_x + 0.085, centre(out_track) + 0.085)
    box(cell, LI1, outb_x - 0.085, n_mid - 0.17, outb_x + 0.085, centre(outb_track) + 0.085)
    box(cell, LI1, vss_x - 0.085, 0, vss_x + 0.085, n_mid)
    box(cell, LI1, hold_vdd - 0.085, p_mid, hold_vdd + 0.085, VDD_RAIL[0] + 0.1)

    # in_out gate: pad between ML and RL, up to the in_out track on met2
    in_pad = g_in + 0.045
    box(cell, POLY, g_in - 0.075, n_bottom + sizes["sr_n"], g_in + 0.075, centre(TAIL_TRACK))
    box(cell, POLY, in_pad - 0.165, centre(TAIL_TRACK) - 0.135, in_pad + 0.165, centre(TAIL_TRACK) + 0.135)
    contact(cell, LICON, in_pad, centre(TAIL_TRACK), None, LI1)
    box(cell, NPC, in_pad - 0.185, centre(TAIL_TRACK) - 0.185, in_pad + 0.185, centre(TAIL_TRACK) + 0.185)
    for y in (centre(TAIL_TRACK), centre(IN_OUT_TRACK)):
        contact(cell, VIA, in_pad, y, None, None)
        box(cell, MET2, in_pad - 0.16, y - 0.13, in_pad + 0.16, y + 0.13)
    contact(cell, MCON, in_pad, centre(TAIL_TRACK))
    box(cell, MET1, in_pad - 0.16, centre(TAIL_TRACK) - 0.13, in_pad + 0.16, centre(TAIL_TRACK) + 0.13)
    box(cell, MET2, in_pad - 0.1, centre(TAIL_TRACK), in_pad + 0.1, centre(IN_OUT_TRACK))

    # ref_out gate: pad on the ref_out track
    ref_pad = g_ref - 0.045
    box(cell, POLY, g_ref - 0.075, n_bottom + sizes["sr_n"], g_ref + 0.075, centre(REF_OUT_TRACK))
    box(cell, POLY, ref_pad - 0.135, centre(REF_OUT_TRACK) - 0.165, ref_pad + 0.135, centre(REF_OUT_TRACK) + 0.165)
    contact(cell, LICON, ref_pad, centre(REF_OUT_TRACK), None, LI1)
    contact(cell, MCON, ref_pad, centre(REF_OUT_TRACK))

    # OUT gate to the OUT column in li1 above RL
    hop_y = centre(IN_DRAIN_TRACK)
    out_pad = g_out + 0.035
    box(cell, POLY, out_pad - 0.135, hop_y - 0.165, out_pad + 0.135, hop_y + 0.165)
    contact(cell, LICON, out_pad, hop_y, None, None)
    box(cell, LI1, out_pad - 0.085, hop_y - 0.165, out_pad + 0.085, hop_y + 0.165)
    box(cell, LI1, out_x - 0.085, hop_y - 0.085, out_pad + 0.085, hop_y + 0.085)
    box(cell, NPC, ref_pad - 0.185, hop_y - 0.185, out_pad + 0.185, centre(REF_OUT_TRACK) + 0.185)

    # OUTB gate to the OUTB track above the hold PMOS
    top_pad = p_bottom + sizes["sr_hold"] + 0.32
    box(cell, POLY, g_outb - 0.075, p_bottom + sizes["sr_hold"], g_outb + 0.075, top_pad)
    box(cell, POLY, g_outb - 0.135, top_pad - 0.165, g_outb + 0.135, top_pad + 0.165)
    contact(cell, LICON, g_outb, top_pad, None, LI1, stretch="y", stretch_above="x")
    box(cell, NPC, g_outb - 0.185, top_pad - 0.185, g_outb + 0.185, top_pad + 0.185)
    contact(cell, MCON, g_outb, centre(outb_track))

    # set and reset PMOS of two fingers each, gates joined below onto in_out and ref_out
    x = 0.5 + sum(length for _, length in ends) + 0.27
    two = [("c", 0.29), ("g", 0.15), ("c", 0.28), ("g", 0.15), ("c", 0.29)]
    finger = sizes["sr_set_finger"]
    p_top = p_bottom + finger
    pad_y = p_bottom - 0.32
    outs = []
    for track, net in ((IN_OUT_TRACK, "out"), (REF_OUT_TRACK, "outb")):
        (left, vdd, right), (first, second) = transistors(cell, x, p_bottom, finger, two, PSDM)
        box(cell, POLY, first[0] - 0.075, pad_y - 0.135, second[0] + 0.075, pad_y + 0.135)
        for gate_x, _ in (first, second):
            box(cell, POLY, gate_x - 0.075, pad_y, gate_x + 0.075, p_bottom)
        contact(cell, LICON, vdd, pad_y, None, None)
        box(cell, NPC, vdd - 0.185, pad_y - 0.185, vdd + 0.185, pad_y + 0.185)
        box(cell, LI1, vdd - 0.085, min(pad_y - 0.08, centre(track)) - 0.085, vdd + 0.085, max(pad_y + 0.08, centre(track)) + 0.085)
        contact(cell, MCON, vdd, centre(track))
        box(cell, LI1, vdd - 0.085, p_bottom + finger / 2, vdd + 0.085, VDD_RAIL[0] + 0.1)
        drain_track = out_track if net == "out" else outb_track
        for drain in (left, right):
            box(cell, LI1, drain - 0.085, p_bottom + finger / 2, drain + 0.085, centre(drain_track) + 0.085)
            contact(cell, MCON, drain, centre(drain_track))
        outs.append((left, vdd, right))
        x += 1.16 + 0.27
    box(cell, PSDM, 0.5 - 0.125, p_bottom - 0.125, x - 0.27 + 0.125, p_top + 0.125)

    # tracks
    contact(cell, MCON, out_x, centre(out_track))
    contact(cell, MCON, outb_x, centre(outb_track))
    box(cell, MET1, 0, IN_OUT_TRACK[0], outs[0][1] + 0.145, IN_OUT_TRACK[1])
    box(cell, MET1, 0, REF_OUT_TRACK[0], outs[1][1] + 0.145, REF_OUT_TRACK[1])
    box(cell, MET1, out_x - 0.145, out_track[0], outs[0][2] + 0.145, out_track[1])
    box(cell, MET1, g_outb - 0.145, outb_track[0], outs[1][2] + 0.145, outb_track[1])
    shield(cell, 0, in_pad - 0.3, [0.3])
    shield(cell, in_pad + 0.3, width, [0.5 + sum(length for _, length in ends) + 0.135])

    label(cell, MET1, "in_out", 0.05, IN_OUT_TRACK[0], 0.3, IN_OUT_TRACK[1])
    label(cell, MET1, "ref_out", 0.05, REF_OUT_TRACK[0], 0.3, REF_OUT_TRACK[1])
    label(cell, MET1, "OUT", outs[0][2] - 0.085, out_track[0], outs[0][2] + 0.085, out_track[1])
    label(cell, MET1, "IN", 0.05, ML_RAIL[0], 0.3, ML_RAIL[1])
    label(cell, MET1, "REF", 0.05, RL_RAIL[0], 0.3, RL_RAIL[1])
    label(cell, MET1, "VSS", 0.05, VSS_RAIL[0], 0.3, VSS_RAIL[1])
    label(cell, MET1, "VDD", 0.05, VDD_RAIL[0], 0.3, VDD_RAIL[1])
    return cell


def unlabelled(cell):
    """A copy without labels and pins, to place inside a larger cell."""
    copy = cell.copy(cell.name)
    copy.remove(*copy.labels)
    copy.remove(*[polygon for polygon in copy.polygons if (polygon.layer, polygon.datatype) in PIN.values()])
    return copy


def label_x(cell, text):
    return next(label.origin[0] for label in cell.labels if label.text == text)


def riser(cell, x, y):
    """met1 up to met4 on one spot, with the metal3 and metal4 islands large enough alone."""
    contact(cell, VIA, x, y, None, None)
    box(cell, MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET3, x - 0.26, y - 0.26, x + 0.26, y + 0.26)
    box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET4, x - 0.26, y - 0.26, x + 0.26, y + 0.26)


def kick_capacitors(cell, stb_x):
    """XCCI and XCCR on one met3 bottom plate on STB, their top plates strapped on met4 to IN and REF."""
    size, bottom = KICK_CAP, KICK_CAP_BOTTOM
    lefts = (KICK_CAP_LEFT, KICK_CAP_LEFT + size + KICK_CAP_GAP)

    # Bottom plate with a tab 0.5 um below the capacitors, so that STB's via2 keeps clear of them
    # and the plate covers no more of RL than it must
    box(cell, MET3, lefts[0] - 0.14, bottom - 0.14, lefts[1] + size + 0.14, bottom + size + 0.14)
    box(cell, MET3, stb_x - 0.185, bottom - 0.5, stb_x + 0.185, bottom - 0.14)
    stb_y = bottom - 0.3
    box(cell, MET2, stb_x - 0.185, stb_y - 0.185, stb_x + 0.185, stb_y + 0.185)
    box(cell, VIA2, stb_x - 0.1, stb_y - 0.1, stb_x + 0.1, stb_y + 0.1)

    # top plates with a 3 x 3 via3 array each
    for left in lefts:
        box(cell, CAPM, left, bottom, left + size, bottom + size)
        middle_x, middle_y = left + size / 2, bottom + size / 2
        for column in (-1, 0, 1):
            for row in (-1, 0, 1):
                x, y = middle_x + 0.4 * column, middle_y + 0.4 * row
                box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(cell, MET4, middle_x - 0.6, middle_y - 0.6, middle_x + 0.6, middle_y + 0.6)

    # IN's riser on ML reaches XCCI from the left, REF's on RL reaches XCCR from the right
    for rail, riser_x, left in ((ML_RAIL, IN_RISER_X, lefts[0]), (RL_RAIL, REF_RISER_X, lefts[1])):
        y, x = centre(rail), left + size / 2
        riser(cell, riser_x, y)
        box(cell, MET4, min(riser_x, x - 0.165), y - 0.165, max(riser_x, x + 0.165), y + 0.165)
        box(cell, MET4, x - 0.165, y - 0.165, x + 0.165, bottom + size / 2)


def draw_sense_amp():
    """sense_amp whole: pair, latch and set-reset latch abutted, with STB joined and the kick capacitors."""
    pair, latch, sr = draw_sense_pair(), draw_sense_latch(), draw_sense_sr()
    stb_x, out_x = label_x(pair, "STB"), PAIR_WIDTH + LATCH_WIDTH + label_x(sr, "OUT")
    parts = [unlabelled(part) for part in (pair, latch, sr)]
    amp = gdstk.Cell("sense_amp")
    for part, x in zip(parts, (0, PAIR_WIDTH, PAIR_WIDTH + LATCH_WIDTH)):
        amp.add(gdstk.Reference(part, (x, 0)))
    stb_y = (STB_TRACK[0] + STB_TRACK[1]) / 2
    contact(amp, VIA, stb_x, stb_y, None, MET2)
    box(amp, MET1, stb_x - 0.16, STB_TRACK[0], PAIR_WIDTH + 0.3, STB_TRACK[1])
    kick_capacitors(amp, stb_x)
    box(amp, BOUNDARY, 0, 0, SENSE_AMP_WIDTH, CELL_HEIGHT)

    label(amp, MET1, "IN", 0.05, ML_RAIL[0], 0.3, ML_RAIL[1])
    label(amp, MET1, "REF", 0.05, RL_RAIL[0], 0.3, RL_RAIL[1])
    label(amp, MET2, "STB", stb_x - 0.1, CELL_HEIGHT - 0.4, stb_x + 0.1, CELL_HEIGHT - 0.1)
    label(amp, MET1, "OUT", out_x - 0.085, OUT_TRACK[0], out_x + 0.085, OUT_TRACK[1])
    label(amp, MET1, "VSS", 0.05, VSS_RAIL[0], 0.3, VSS_RAIL[1])
    label(amp, MET1, "VDD", 0.05, VDD_RAIL[0], 0.3, VDD_RAIL[1])
    return amp, parts


def draw_row_amps(core, amp):
    """The row's cell part with both amplifiers: STN mirrored, so the two input pairs meet."""
    row = gdstk.Cell("row_amps")
    row.add(gdstk.Reference(core, (0, 0)))

    # gap after the cells keeps WL off RL; rails, well and tap implants run through it
    for low, high in (VSS_RAIL, ML_RAIL, VDD_RAIL):
        box(row, MET1, CELLS_END, low, AMPS_START, high)
    box(row, NWELL, CELLS_END, NWELL_BOTTOM, AMPS_START, CELL_HEIGHT + 0.32)
    box(row, NSDM, CELLS_END, CELL_HEIGHT - 0.26, AMPS_START, CELL_HEIGHT + 0.26)
    box(row, PSDM, CELLS_END, -0.26, AMPS_START, 0.26)

    stb_x, out_x = label_x(amp, "STB"), label_x(amp, "OUT")
    placed_amp = unlabelled(amp)
    middle = AMPS_START + SENSE_AMP_WIDTH
    row.add(gdstk.Reference(placed_amp, (middle, 0), rotation=math.pi, x_reflection=True))
    row.add(gdstk.Reference(placed_amp, (middle, 0)))
    box(row, BOUNDARY, 0, 0, AMPS_END, CELL_HEIGHT)

    row_labels(row, 0, False, "")
    preb_label(row, 0, False)
    supply_labels(row)
    top = (CELL_HEIGHT - 0.4, CELL_HEIGHT - 0.1)
    for name, x in (("STN", middle - stb_x), ("STL", middle + stb_x)):
        label(row, MET2, name, x - 0.1, top[0], x + 0.1, top[1])
    for name, x in (("MN", middle - out_x), ("MT", middle + out_x)):
        label(row, MET1, name, x - 0.085, OUT_TRACK[0], x + 0.085, OUT_TRACK[1])
    label(row, MET1, "RL", middle + 0.05, RL_RAIL[0], middle + 0.3, RL_RAIL[1])
    return row, placed_amp


def draw_row(row_amps, ref_line):
    """The whole row: the cell part and amplifiers, then the reference line at the far end."""
    amps_part, line_part = unlabelled(row_amps), unlabelled(ref_line)
    row = gdstk.Cell("dabtag_row")
    row.add(gdstk.Reference(amps_part, (0, 0)))
    row.add(gdstk.Reference(line_part, (AMPS_END, 0)))
    box(row, BOUNDARY, 0, 0, AMPS_END + REF_LINE_WIDTH, CELL_HEIGHT)

    # the labels of the row so far, less RL, which is now inside; VREF and PREB from the line
    kept = [text for text in row_amps.labels if text.text != "RL"]
    for text in kept:
        row.add(text.copy())
    pins = [polygon for polygon in row_amps.polygons if (polygon.layer, polygon.datatype) in PIN.values()]
    for polygon in pins:
        if not any(polygon.contain(text.origin) for text in row_amps.labels if text.text == "RL"):
            row.add(polygon.copy())
    for text in ref_line.labels:
        if text.text in ("VREF", "PREB"):
            x, y = text.origin
            label(row, MET2, text.text, AMPS_END + x - 0.1, y - 0.15, AMPS_END + x + 0.1, y + 0.15)
    return row, [amps_part, line_part]


def draw_row_core():
    """The precharge and 16 cells abutted, as they start the row from its left end."""
    precharge = draw_ml_precharge(labels=False)
    cam = draw_cam10t(labels=False)
    core = gdstk.Cell("row_core")
    core.add(gdstk.Reference(precharge, (0, 0)))
    for index in range(CELLS_IN_ROW):
        core.add(gdstk.Reference(cam, (PRECHARGE_WIDTH + index * CELL_WIDTH, 0)))
    box(core, BOUNDARY, 0, 0, CELLS_END, CELL_HEIGHT)
    return core, [precharge, cam]


def placed(y0, mirrored, low, high):
    """A span of a row core's y, once the core stands at y0, mirrored about its middle or not."""
    return (y0 + CELL_HEIGHT - high, y0 + CELL_HEIGHT - low) if mirrored else (y0 + low, y0 + high)


def row_labels(cell, y0, mirrored, suffix, columns=True):
    if columns:
        low, high = placed(y0, mirrored, CELL_HEIGHT - 0.4, CELL_HEIGHT - 0.1)
        for index in range(CELLS_IN_ROW):
            x0 = PRECHARGE_WIDTH + index * CELL_WIDTH
            for name, x in COLUMNS.items():
                label(cell, MET2, f"{name}{index}", x0 + x - 0.1, low, x0 + x + 0.1, high)
    for name, rail in (("ML", ML_RAIL), ("WL", WL_RAIL)):
        low, high = placed(y0, mirrored, *rail)
        label(cell, MET1, name + suffix, PRECHARGE_WIDTH + 1.2, low, PRECHARGE_WIDTH + 1.6, high)


def preb_label(cell, y0, mirrored):
    x = (PREB_PAD[0] + PREB_PAD[2]) / 2
    low, high = placed(y0, mirrored, CELL_HEIGHT - 0.4, CELL_HEIGHT - 0.1)
    label(cell, MET2, "PREB", x - 0.1, low, x + 0.1, high)


def supply_labels(cell, y0=0, mirrored=False):
    for name, rail in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
        low, high = placed(y0, mirrored, *rail)
        label(cell, MET1, name, PRECHARGE_WIDTH + 1.2, low, PRECHARGE_WIDTH + 1.6, high)


def draw_row_cells(core):
    row = gdstk.Cell("row_cells")
    row.add(gdstk.Reference(core, (0, 0)))
    row_labels(row, 0, False, "")
    preb_label(row, 0, False)
    supply_labels(row)
    return row


def draw_row_stack(core):
    """Three row cores, the middle one mirrored, to check that rows share rails and columns.

    The outer rails stay apart as in the array, where they meet at its sides, so every rail is labelled.
    """
    stack = gdstk.Cell("row_stack")
    for index in range(3):
        mirrored = index % 2 == 1
        y0 = index * CELL_HEIGHT
        stack.add(gdstk.Reference(core, (0, y0 + CELL_HEIGHT if mirrored else y0), x_reflection=mirrored))
        row_labels(stack, y0, mirrored, str(index), columns=index == 0)
        supply_labels(stack, y0, mirrored)
    preb_label(stack, 0, False)
    return stack


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    core, parts = draw_row_core()
    amp, amp_parts = draw_sense_amp()
    row_amps, placed_amp = draw_row_amps(core, amp)
    line = draw_ref_line()
    whole, whole_parts = draw_row(row_amps, line)
    cells = {
        "cam10t": [draw_cam10t()],
        "ml_precharge": [draw_ml_precharge()],
        "ref_line": [line],
        "sense_amp_pair": [draw_sense_pair()],
        "sense_amp_latch": [draw_sense_latch()],
        "sense_amp_sr": [draw_sense_sr()],
        "sense_amp": [amp, *amp_parts],
        "row_amps": [row_amps, core, *parts, placed_amp, *amp_parts],
        "dabtag_row": [whole, *whole_parts, core, *parts, placed_amp, *amp_parts],
        "row_cells": [draw_row_cells(core), core, *parts],
        "row_stack": [draw_row_stack(core), core, *parts],
    }
    for name, members in cells.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(*members)
        library.write_gds(out / f"{name}.gds")


if __name__ == "__main__":
    main()
