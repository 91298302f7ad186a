"""The reference line RL at the far end of the row."""

import math

import gdstk

from rules import (CELL_HEIGHT, LI1, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL_BOTTOM, POLY, PSDM, RL_RAIL,
                   VDD_RAIL, VSS_RAIL, box, centre, contact, label, supply_frame, transistors, via_stack)

REF_LINE_WIDTH = 13.6

# ref_line sizes as in its schematic; the line's load devices are split into fingers of this width
REF_LINE_SIZES = {"TG": 2.0, "inverter_n": 0.42, "inverter_p": 0.84, "dummy": 0.5, "DON": 8.4, "SOFF": 8.4, "DOFF": 4.8}
TG_FINGERS = 2
LOAD_FINGER = 1.2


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

