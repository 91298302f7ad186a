"""The drawn blocks carry exactly their schematic's ports and abut on the cell pitch."""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import draw_row  # noqa: E402

SCHEMATICS = {
    "cam10t": ROOT / "cells" / "cam10t.sp",
    "ml_precharge": ROOT / "cells" / "ml_precharge.sp",
    "row_cells": ROOT / "tests" / "cases" / "row_cells.sp",
    "row_stack": ROOT / "tests" / "cases" / "row_stack.sp",
    "sense_amp_pair": ROOT / "tests" / "cases" / "sense_amp_pair.sp",
    "sense_amp_latch": ROOT / "tests" / "cases" / "sense_amp_latch.sp",
    "sense_amp_sr": ROOT / "tests" / "cases" / "sense_amp_sr.sp",
    "sense_amp": ROOT / "cells" / "sense_amp.sp",
    "ref_line": ROOT / "cells" / "ref_line.sp",
    "row_amps": ROOT / "tests" / "cases" / "row_amps.sp",
    "dabtag_row": ROOT / "tests" / "cases" / "dabtag_row.sp",
}


def elements(path):
    """Ports and element lines of a netlist, comments and blank lines left out."""
    lines = path.read_text().replace("\n+", " ").splitlines()[1:]
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def ports(path, name):
    text = path.read_text().replace("\n+", " ")
    return re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)[1].split()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, str(ROOT / "layout" / "draw_row.py"), "--out", str(out)], check=True)
    return {name: gdstk.read_gds(out / f"{name}.gds") for name in SCHEMATICS}


@pytest.mark.parametrize("name", list(SCHEMATICS))
def test_labels_are_the_ports(drawn, name):
    top = drawn[name].top_level()
    assert [cell.name for cell in top] == [name]
    labels = {label.text for label in top[0].labels}
    assert labels == set(ports(SCHEMATICS[name], name))


def test_row_spans_its_cells(drawn):
    (low, high) = drawn["row_cells"].top_level()[0].bounding_box()
    assert high[0] - low[0] == pytest.approx(draw_row.CELLS_END, abs=0.2)
    assert draw_row.CELLS_END == pytest.approx(draw_row.PRECHARGE_WIDTH + 16 * draw_row.CELL_WIDTH)
    cam = drawn["cam10t"].top_level()[0]
    boundary = [p for p in cam.polygons if (p.layer, p.datatype) == draw_row.BOUNDARY]
    assert len(boundary) == 1
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    assert (x1 - x0, y1 - y0) == pytest.approx((draw_row.CELL_WIDTH, draw_row.CELL_HEIGHT))


def test_row_reference_is_the_schematic_row_without_its_wire():
    """The row's schematic carries the extracted wire as capacitors to VSS for a run on the
    schematic; the layout is matched with the same row less those capacitors."""
    schematic = elements(ROOT / "cells" / "dabtag_row.sp")
    reference = elements(SCHEMATICS["dabtag_row"])
    wire = [line for line in schematic if line[0].startswith("C")]
    assert wire and all(line[2] == "VSS" for line in wire)
    assert [line for line in schematic if not line[0].startswith("C")] == reference
