"""The footer of the bank's row: one NMOS from VSR to VSS on FOOT, folded across the row's height."""

import gdstk

from rules import (BOUNDARY, CELL_HEIGHT, LI1, LICON, MCON, MET1, MET2, NPC, NSDM, POLY, VSR_RAIL, VSS_RAIL,
                   box, centre, contact, label, tap_strip, transistors, via_stack)

# cells/row_footer.sp's device, in fingers as tall as the space under the well allows
FOOTER_SIZES = {"W": 9.6, "L": 0.18}
FOOTER_FINGER = 2.4
FOOTER_WIDTH = 2.84
FOOTER_BOTTOM = 0.42


def draw_row_footer(labels=True):
    cell = gdstk.Cell("row_footer")
    width = FOOTER_WIDTH
    fingers = round(FOOTER_SIZES["W"] / FOOTER_FINGER)
    assert abs(fingers * FOOTER_FINGER - FOOTER_SIZES["W"]) < 1e-9

    # VSS and VSR rails and the substrate tap; the row carries ML, VDD and the well over the footer
    box(cell, MET1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(cell, MET1, 0, VSR_RAIL[0], width, VSR_RAIL[1])
    tap_strip(cell, width, -0.135, "p")
    box(cell, BOUNDARY, 0, 0, width, CELL_HEIGHT)

    # VSS | FOOT | VSR | FOOT | VSS ..., sources at both ends
    length = FOOTER_SIZES["L"]
    segments = [("c", 0.29)]
    for index in range(fingers):
        segments += [("g", length), ("c", 0.29 if index == fingers - 1 else 0.28)]
    strip = sum(size for _, size in segments)
    left = (width - strip) / 2
    bottom, top = FOOTER_BOTTOM, FOOTER_BOTTOM + FOOTER_FINGER
    contacts, gates = transistors(cell, left, bottom, FOOTER_FINGER, segments, NSDM, stacked=True)

    # sources down to the tap, drains up to the VSR rail
    vsr_y = centre(VSR_RAIL)
    for index, x in enumerate(contacts):
        if index % 2 == 0:
            box(cell, LI1, x - 0.085, 0, x + 0.085, bottom)
        else:
            contact(cell, MCON, x, vsr_y)

    # gates joined by one bar above the strip, up to the FOOT column on met2
    bar = (top + 0.14, top + 0.41)
    for x, size in gates:
        box(cell, POLY, x - size / 2, top, x + size / 2, bar[0])
    box(cell, POLY, gates[0][0] - size / 2, bar[0], gates[-1][0] + size / 2, bar[1])
    foot_x = contacts[len(contacts) // 2]
    contact(cell, LICON, foot_x, centre(bar), None, LI1)
    box(cell, NPC, foot_x - 0.185, bar[0] - 0.05, foot_x + 0.185, bar[1] + 0.05)
    via_stack(cell, foot_x, centre(bar))
    box(cell, MET2, foot_x - 0.1, 0, foot_x + 0.1, CELL_HEIGHT)

    if labels:
        label(cell, MET1, "VSS", 0.05, VSS_RAIL[0], 0.3, VSS_RAIL[1])
        label(cell, MET1, "VSR", 0.05, VSR_RAIL[0], 0.3, VSR_RAIL[1])
        label(cell, MET2, "FOOT", foot_x - 0.1, CELL_HEIGHT - 0.4, foot_x + 0.1, CELL_HEIGHT - 0.1)
    return cell
