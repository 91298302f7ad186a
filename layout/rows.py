"""The row and its parts for LVS, placed from the drawn blocks."""

import math

import gdstk

from cam10t import COLUMNS, draw_cam10t
from ml_precharge import PRECHARGE_WIDTH, draw_ml_precharge, preb_label
from ref_line import REF_LINE_WIDTH
from row_footer import FOOTER_WIDTH, draw_row_footer
from rules import (BOUNDARY, CELL_HEIGHT, CELL_WIDTH, MET1, MET2, ML_RAIL, NSDM, NWELL, NWELL_BOTTOM, PIN, PSDM,
                   RL_RAIL, VDD_RAIL, VSR_RAIL, VSS_RAIL, WL_RAIL, box, label, label_x, placed, unlabelled)
from sense_amp import OUT_TRACK, SENSE_AMP_WIDTH

CELLS_IN_ROW = 16

# Row floor plan from the left end, x in um. ML enters the amplifiers from the cells and RL from
# the reference line at the far end, so both lines span both amplifiers side by side, and ML
# never runs over the reference line's own devices. The STN amplifier is mirrored, so the two
# input pairs meet in the middle and each line crosses one amplifier's latch to reach them.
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

# the bank's row: the footer after the last cell, and the amplifiers and line moved along by its width
FLOOR32 = [
    ("ml_precharge", 0.0, PRECHARGE_WIDTH),
    ("cam10t_shared x 16", PRECHARGE_WIDTH, CELLS_END),
    ("row_footer", CELLS_END, CELLS_END + FOOTER_WIDTH),
    *[(name, left + FOOTER_WIDTH, right + FOOTER_WIDTH) for name, left, right in FLOOR[2:]],
]


def draw_row_amps(core, amp, footer=False):
    """The row's cell part with both amplifiers: STN mirrored, so the two input pairs meet."""
    row = gdstk.Cell("row32_amps" if footer else "row_amps")
    row.add(gdstk.Reference(core, (0, 0)))
    cells_end = CELLS_END + FOOTER_WIDTH if footer else CELLS_END
    amps_start = cells_end + AMP_GAP

    # gap after the cells keeps WL off RL; rails, well and tap implants run through it
    for low, high in (VSS_RAIL, ML_RAIL, VDD_RAIL):
        box(row, MET1, cells_end, low, amps_start, high)
    box(row, NWELL, cells_end, NWELL_BOTTOM, amps_start, CELL_HEIGHT + 0.32)
    box(row, NSDM, cells_end, CELL_HEIGHT - 0.26, amps_start, CELL_HEIGHT + 0.26)
    box(row, PSDM, cells_end, -0.26, amps_start, 0.26)

    stb_x, out_x = label_x(amp, "STB"), label_x(amp, "OUT")
    placed_amp = unlabelled(amp)
    middle = amps_start + SENSE_AMP_WIDTH
    row.add(gdstk.Reference(placed_amp, (middle, 0), rotation=math.pi, x_reflection=True))
    row.add(gdstk.Reference(placed_amp, (middle, 0)))
    box(row, BOUNDARY, 0, 0, amps_start + 2 * SENSE_AMP_WIDTH, CELL_HEIGHT)

    row_labels(row, 0, False, "")
    preb_label(row, 0, False)
    supply_labels(row)
    top = (CELL_HEIGHT - 0.4, CELL_HEIGHT - 0.1)
    for name, x in (("STN", middle - stb_x), ("STL", middle + stb_x)):
        label(row, MET2, name, x - 0.1, top[0], x + 0.1, top[1])
    for name, x in (("MN", middle - out_x), ("MT", middle + out_x)):
        label(row, MET1, name, x - 0.085, OUT_TRACK[0], x + 0.085, OUT_TRACK[1])
    label(row, MET1, "RL", middle + 0.05, RL_RAIL[0], middle + 0.3, RL_RAIL[1])
    if footer:
        footer_labels(row)
    return row, placed_amp


def draw_row(row_amps, ref_line, footer=False):
    """The whole row: the cell part and amplifiers, then the reference line at the far end."""
    amps_part, line_part = unlabelled(row_amps), unlabelled(ref_line)
    row = gdstk.Cell("dabtag_row32" if footer else "dabtag_row")
    amps_end = AMPS_END + FOOTER_WIDTH if footer else AMPS_END
    row.add(gdstk.Reference(amps_part, (0, 0)))
    row.add(gdstk.Reference(line_part, (amps_end, 0)))
    box(row, BOUNDARY, 0, 0, amps_end + REF_LINE_WIDTH, CELL_HEIGHT)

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
            label(row, MET2, text.text, amps_end + x - 0.1, y - 0.15, amps_end + x + 0.1, y + 0.15)
    return row, [amps_part, line_part]


def draw_row_core(footer=False):
    """The precharge and 16 cells abutted, as they start the row from its left end.

    The bank's row has cam10t_shared in place of cam10t, and the footer after the last cell.
    """
    precharge = draw_ml_precharge(labels=False)
    cam = draw_cam10t(labels=False, shared=footer)
    core = gdstk.Cell("row32_core" if footer else "row_core")
    core.add(gdstk.Reference(precharge, (0, 0)))
    for index in range(CELLS_IN_ROW):
        core.add(gdstk.Reference(cam, (PRECHARGE_WIDTH + index * CELL_WIDTH, 0)))
    if not footer:
        box(core, BOUNDARY, 0, 0, CELLS_END, CELL_HEIGHT)
        return core, [precharge, cam]

    # ML, VDD and the well pass over the footer
    row_footer = draw_row_footer(labels=False)
    core.add(gdstk.Reference(row_footer, (CELLS_END, 0)))
    end = CELLS_END + FOOTER_WIDTH
    for low, high in (ML_RAIL, VDD_RAIL):
        box(core, MET1, CELLS_END, low, end, high)
    box(core, NWELL, CELLS_END, NWELL_BOTTOM, end, CELL_HEIGHT + 0.32)
    box(core, NSDM, CELLS_END, CELL_HEIGHT - 0.26, end, CELL_HEIGHT + 0.26)
    box(core, BOUNDARY, 0, 0, end, CELL_HEIGHT)
    return core, [precharge, cam, row_footer]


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


def footer_labels(cell):
    label(cell, MET1, "VSR", PRECHARGE_WIDTH + 1.2, VSR_RAIL[0], PRECHARGE_WIDTH + 1.6, VSR_RAIL[1])
    x = CELLS_END + label_x(draw_row_footer(), "FOOT")
    label(cell, MET2, "FOOT", x - 0.1, CELL_HEIGHT - 0.4, x + 0.1, CELL_HEIGHT - 0.1)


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

