"""The CAM cell cam10t, and cam10t_shared of the bank's row with its stacks on VSR."""

import gdstk

from rules import (CELL_HEIGHT, CELL_WIDTH, LI1, LICON, MCON, MET1, MET2, ML_RAIL, NPC, NSDM, POLY, PSDM, VDD_RAIL,
                   VSR_RAIL, VSS_RAIL, WL_RAIL, box, centre, contact, label, poly_contact, supply_frame, transistors,
                   via_stack)

# met2 columns of cam10t, from its left edge
COLUMNS = {"SL": 0.385, "BL": 0.93, "BLB": CELL_WIDTH - 0.93, "SLB": CELL_WIDTH - 0.385}

# cam10t_shared's storage ground column, midway between the left stack's source and the ML contact
SHARED_GROUND_X = 1.555


def draw_cam10t(labels=True, shared=False):
    """cam10t, or with shared the bank's cam10t_shared, whose search devices return to VSR."""
    cell = gdstk.Cell("cam10t_shared" if shared else "cam10t")
    rails = ("VSS", "ML", "WL", "VDD")
    if shared:
        rails += ("VSR",)
    supply_frame(cell, CELL_WIDTH, rails)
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
    if shared:
        # The storage ground comes down on its own column between the left stack's search and data
        # gates, so that both stack sources can leave the substrate tap for the VSR rail.
        ground_x = SHARED_GROUND_X
        box(cell, LI1, ground_x - 0.085, vss_track[0], vss_x + 0.085, vss_track[1])
        box(cell, LI1, ground_x - 0.085, 0, ground_x + 0.085, vss_track[1])
        vsr_y = centre(VSR_RAIL)
        for x in (left_ground, right_ground):
            box(cell, LI1, x - 0.085, compare_mid, x + 0.085, vsr_y + 0.085)
            contact(cell, MCON, x, vsr_y)
    else:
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
        for name in rails:
            low, high = {"VSS": VSS_RAIL, "ML": ML_RAIL, "WL": WL_RAIL, "VDD": VDD_RAIL, "VSR": VSR_RAIL}[name]
            label(cell, MET1, name, 0.05, low, 0.3, high)
    return cell

