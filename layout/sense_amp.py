"""The sense amplifier: input pair, latch and set-reset latch abutted, with its kick capacitors."""

import gdstk

from rules import (BOUNDARY, CAPM, CELL_HEIGHT, LI1, LICON, MCON, MET1, MET2, MET3, MET4, ML_RAIL, NPC, NSDM,
                   NWELL_BOTTOM, POLY, PSDM, RL_RAIL, VDD_RAIL, VIA, VIA2, VIA3, VSS_RAIL, box, centre, contact,
                   label, label_x, supply_frame, transistors, unlabelled, via_stack)

PAIR_WIDTH = 6.5
LATCH_WIDTH = 6.1
SR_WIDTH = 6.4
SENSE_AMP_WIDTH = PAIR_WIDTH + LATCH_WIDTH + SR_WIDTH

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

