#!/usr/bin/env python3
"""Draws the blocks of a DABTAG row and of the bank's row on sky130 and places them, under build/gds."""
import argparse
from pathlib import Path

import gdstk

from cam10t import draw_cam10t
from ml_precharge import draw_ml_precharge
from ref_line import draw_ref_line
from row_footer import draw_row_footer
from rows import draw_row, draw_row_amps, draw_row_cells, draw_row_core, draw_row_stack
from sense_amp import draw_sense_amp, draw_sense_latch, draw_sense_pair, draw_sense_sr

ROOT = Path(__file__).resolve().parent.parent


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
    core32, parts32 = draw_row_core(footer=True)
    row32_amps, placed_amp32 = draw_row_amps(core32, amp, footer=True)
    whole32, whole32_parts = draw_row(row32_amps, line, footer=True)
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
        "cam10t_shared": [draw_cam10t(shared=True)],
        "row_footer": [draw_row_footer()],
        "dabtag_row32": [whole32, *whole32_parts, core32, *parts32, placed_amp32, *amp_parts],
    }
    for name, members in cells.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(*members)
        library.write_gds(out / f"{name}.gds")


if __name__ == "__main__":
    main()
