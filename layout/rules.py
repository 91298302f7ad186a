"""Layers, grid, cell frame and the gdstk helpers that every drawn block of the row uses."""

import gdstk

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

# VSR of the bank's row, which its cells' stacks return to, at met1's least spacing from ML and WL
VSR_RAIL = (ML_RAIL[1] + 0.14, WL_RAIL[0] - 0.14)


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
    spans = {"VSS": VSS_RAIL, "ML": ML_RAIL, "WL": WL_RAIL, "VDD": VDD_RAIL, "RL": RL_RAIL, "VSR": VSR_RAIL}
    for name in rails:
        low, high = spans[name]
        box(cell, MET1, 0, low, width, high)
    box(cell, NWELL, 0, NWELL_BOTTOM, width, CELL_HEIGHT + 0.32)
    tap_strip(cell, width, CELL_HEIGHT - 0.135, "n")
    if "VSS" in rails:
        tap_strip(cell, width, -0.135, "p")
    box(cell, BOUNDARY, 0, 0, width, CELL_HEIGHT)



def unlabelled(cell):
    """A copy without labels and pins, to place inside a larger cell."""
    copy = cell.copy(cell.name)
    copy.remove(*copy.labels)
    copy.remove(*[polygon for polygon in copy.polygons if (polygon.layer, polygon.datatype) in PIN.values()])
    return copy


def label_x(cell, text):
    return next(label.origin[0] for label in cell.labels if label.text == text)




def placed(y0, mirrored, low, high):
    """A span of a row core's y, once the core stands at y0, mirrored about its middle or not."""
    return (y0 + CELL_HEIGHT - high, y0 + CELL_HEIGHT - low) if mirrored else (y0 + low, y0 + high)
