"""The match-line precharge at the left end of the row."""

import gdstk

from rules import (CELL_HEIGHT, DIFF, LI1, LICON, MCON, MET1, MET2, ML_RAIL, POLY, PSDM, VDD_RAIL, box, contact,
                   label, placed, poly_contact, supply_frame, via_stack)

PRECHARGE_WIDTH = 2.0
PREB_PAD = (0.2, 3.6, 0.52, 3.92)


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



def preb_label(cell, y0, mirrored):
    x = (PREB_PAD[0] + PREB_PAD[2]) / 2
    low, high = placed(y0, mirrored, CELL_HEIGHT - 0.4, CELL_HEIGHT - 0.1)
    label(cell, MET2, "PREB", x - 0.1, low, x + 0.1, high)
