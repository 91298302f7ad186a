"""The drawn blocks carry exactly their schematic's ports, keep its devices and abut on the cell pitch."""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import row_footer  # noqa: E402
import rows  # noqa: E402
import rules  # noqa: E402
from ml_precharge import PRECHARGE_WIDTH  # noqa: E402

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
    "cam10t_shared": ROOT / "cells" / "cam10t_shared.sp",
    "row_footer": ROOT / "cells" / "row_footer.sp",
    "dabtag_row32": ROOT / "tests" / "cases" / "dabtag_row32.sp",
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
    assert high[0] - low[0] == pytest.approx(rows.CELLS_END, abs=0.2)
    assert rows.CELLS_END == pytest.approx(PRECHARGE_WIDTH + 16 * rules.CELL_WIDTH)
    for name in ("cam10t", "cam10t_shared"):
        assert boundary(drawn[name]) == pytest.approx((rules.CELL_WIDTH, rules.CELL_HEIGHT))


def test_row_reference_is_the_schematic_row_without_its_wire():
    """The row's schematic carries the extracted wire as capacitors to VSS for a run on the
    schematic; the layout is matched with the same row less those capacitors."""
    schematic = elements(ROOT / "cells" / "dabtag_row.sp")
    reference = elements(SCHEMATICS["dabtag_row"])
    wire = [line for line in schematic if line[0].startswith("C")]
    assert wire and all(line[2] == "VSS" for line in wire)
    assert [line for line in schematic if not line[0].startswith("C")] == reference


def boundary(library):
    """Width and height of the top cell's boundary box."""
    boxes = [p for p in library.top_level()[0].polygons if (p.layer, p.datatype) == rules.BOUNDARY]
    assert len(boxes) == 1
    (x0, y0), (x1, y1) = boxes[0].bounding_box()
    return x1 - x0, y1 - y0


def gates(library):
    """(length, width) of every channel, poly over diffusion, in the flattened top cell, sorted by place."""
    top = library.top_level()[0].copy("flat").flatten()
    poly = [p for p in top.polygons if (p.layer, p.datatype) == rules.POLY]
    diff = [p for p in top.polygons if (p.layer, p.datatype) == rules.DIFF]
    channels = gdstk.boolean(poly, diff, "and")
    found = []
    for channel in channels:
        (x0, y0), (x1, y1) = channel.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1 - x0, 3), round(y1 - y0, 3)))
    return sorted(found)


def schematic_size(path, device):
    line = next(line for line in path.read_text().splitlines() if line.split()[:1] == [device])
    sizes = dict(re.findall(r"\b([WL])=([0-9.]+)", line))
    return float(sizes["W"]), float(sizes["L"])


def test_footer_is_drawn_at_its_schematic_size(drawn):
    width, length = schematic_size(SCHEMATICS["row_footer"], "XMF")
    assert (row_footer.FOOTER_SIZES["W"], row_footer.FOOTER_SIZES["L"]) == pytest.approx((width, length))
    channels = gates(drawn["row_footer"])
    assert len(channels) == round(width / row_footer.FOOTER_FINGER)
    assert all(channel[2] == pytest.approx(length) for channel in channels)
    assert sum(channel[3] for channel in channels) == pytest.approx(width)


def test_schematic_size_of_a_garbled_line_fails(tmp_path):
    path = tmp_path / "footer.sp"
    path.write_text("XMF VSR FOOT VSS VSS sky130_fd_pr__nfet_01v8 W 9.6 L=0.18\n")
    with pytest.raises(KeyError):
        schematic_size(path, "XMF")
    with pytest.raises(StopIteration):
        schematic_size(path, "XMD")


def test_shared_cell_keeps_the_devices_of_cam10t(drawn):
    """cam10t_shared differs from cam10t in its wiring alone: every channel in the same place and size."""
    channels = gates(drawn["cam10t"])
    assert len(channels) == 10
    assert gates(drawn["cam10t_shared"]) == channels


def test_bank_row_places_the_footer_after_the_cells(drawn):
    width, height = boundary(drawn["dabtag_row32"])
    assert width == pytest.approx(boundary(drawn["dabtag_row"])[0] + row_footer.FOOTER_WIDTH)
    assert boundary(drawn["row_footer"]) == pytest.approx((row_footer.FOOTER_WIDTH, rules.CELL_HEIGHT))
    core = next(cell for cell in drawn["dabtag_row32"].cells if cell.name == "row32_core")
    placed = {reference.cell.name: reference.origin[0] for reference in core.references}
    assert placed["row_footer"] == pytest.approx(rows.CELLS_END)
    assert rows.FLOOR32[-1][2] == pytest.approx(width)


def test_bank_row_reference_is_its_schematic_without_wire():
    schematic = elements(ROOT / "cells" / "dabtag_row32.sp")
    reference = elements(SCHEMATICS["dabtag_row32"])
    expected = ports(ROOT / "cells" / "dabtag_row32.sp", "dabtag_row32")
    assert expected[expected.index("FOOT") + 1] == "VSR"
    assert ports(SCHEMATICS["dabtag_row32"], "dabtag_row32") == expected
    assert [line for line in schematic if not line[0].startswith("C")][1:] == reference[1:]
