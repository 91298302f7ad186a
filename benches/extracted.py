"""Names inside the drawn row's extraction, for decks that reach into an extracted row."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the netlist that the benches simulate: Magic's extraction with its parallel fingers merged
# (make extracted: `signoff extract signoff/dabtag_row.toml dabtag_row`, then layout/merge_fingers.py)
ROW = ROOT / "build" / "extracted" / "dabtag_row.merged.spice"
# the bank's row, whose search devices return to VSR
ROW32 = ROOT / "build" / "extracted" / "dabtag_row32.merged.spice"
COLUMNS = 16
STACK_SIZE = {"w": "0.6", "l": "0.18"}


def net(path, name):
    """A net of a block inside the row: the extraction flattens xc0/vl to xc0_vl."""
    return f"{path}_{name}"


def devices(text):
    """Each transistor line of a flat extraction as (name, drain, gate, source, model, parameters)."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found.append((words[0], words[1], words[2], words[3], words[5], parameters))
    return found


def stack_devices(path=ROW, ground="VSS"):
    """The four compare-stack devices of every cell, by their nets: {column: {device: name}}, where
    device is the schematic's name (xmdl, xmsl, xmdr, xmsr) and name the extraction's, in lower case.
    ground is the net that the search devices return to."""
    if not Path(path).is_file():
        sys.exit(f"{path}: no extraction of the drawn row (make extracted)")
    found = devices(Path(path).read_text())
    names = {}
    for column in range(COLUMNS):
        cell = f"xc{column}"
        wanted = {
            "xmdl": (net(cell, "vl"), {"ML", net(cell, "nl")}),
            "xmsl": (f"SLB{column}", {net(cell, "nl"), ground}),
            "xmdr": (net(cell, "vr"), {"ML", net(cell, "nr")}),
            "xmsr": (f"SL{column}", {net(cell, "nr"), ground}),
        }
        names[column] = {}
        for device, (gate, sides) in wanted.items():
            matches = [name for name, drain, g, source, model, parameters in found
                       if g == gate and {drain, source} == sides and model == "sky130_fd_pr__nfet_01v8"]
            if len(matches) != 1:
                sys.exit(f"{path}: {len(matches)} devices for {cell}.{device}, one expected")
            parameters = next(p for n, *_, p in found if n == matches[0])
            if any(parameters.get(key) != value for key, value in STACK_SIZE.items()):
                sys.exit(f"{path}: {cell}.{device} ({matches[0]}) is not a 0.6/0.18 stack device")
            names[column][device] = matches[0].lower()
    return names
