"""A drawn row's extraction with its parallel fingers merged, for the benches that simulate it.

Magic writes each finger of a wide device as a transistor of its own. Fingers of one device share
their model, gate, bulk, width and length and join the same two nets, so they are merged here into
one kit instance with m = N (N times the current and the charge of one finger, as the kit's
subcircuit passes m to its device) and mult = N (the kit divides each draw of Vt mismatch by the
square root of mult, as for the mean of N independent fingers). Each merged instance carries the
mean junction geometry of its fingers, with the drain and source areas summed on the side where
they lie. Every capacitor and every device that has no parallel twin is copied as Magic wrote it,
with its name, so that decks can reach into the row by the extraction's names.

    python3 layout/merge_fingers.py build/extracted/dabtag_row.spice build/extracted/dabtag_row.merged.spice
    python3 layout/merge_fingers.py build/extracted/dabtag_row32.spice build/extracted/dabtag_row32.merged.spice

signoff matches the merged netlist with the row's schematic (cell key `extracted`).
"""

import sys
from collections import defaultdict
from pathlib import Path

GEOMETRY = ("ad", "as", "pd", "ps")


def transistor(line):
    """(name, [d, g, s, b], model, parameters) of a kit MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or "fet_" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise ValueError(f"unparsed parameter '{word}' in: {line}")
        parameters[key.lower()] = value
    if "m" in parameters or "mult" in parameters:
        raise ValueError(f"already multiplied: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The extraction with its parallel fingers merged; returns (netlist, fingers before, instances after)."""
    lines = text.splitlines()
    groups = defaultdict(list)
    for index, line in enumerate(lines):
        found = transistor(line)
        if found is None:
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        low, high = sorted((drain, source))
        key = (model, low, high, gate, bulk, parameters["w"], parameters["l"])
        # each finger as seen from the lower-named net: its area and perimeter on either side
        if drain == low:
            sides = (float(parameters.get("ad", 0)), float(parameters.get("pd", 0)),
                     float(parameters.get("as", 0)), float(parameters.get("ps", 0)))
        else:
            sides = (float(parameters.get("as", 0)), float(parameters.get("ps", 0)),
                     float(parameters.get("ad", 0)), float(parameters.get("pd", 0)))
        groups[key].append((index, name, sides))

    merged = {}
    for key, fingers in groups.items():
        if len(fingers) == 1:
            continue
        model, low, high, gate, bulk, width, length = key
        count = len(fingers)
        area_low = sum(f[2][0] for f in fingers) / count
        perimeter_low = sum(f[2][1] for f in fingers) / count
        area_high = sum(f[2][2] for f in fingers) / count
        perimeter_high = sum(f[2][3] for f in fingers) / count
        name = fingers[0][1]
        merged[fingers[0][0]] = (
            f"{name} {low} {gate} {high} {bulk} {model} w={width} l={length} "
            f"ad={area_low:.9g} pd={perimeter_low:.9g} as={area_high:.9g} ps={perimeter_high:.9g} "
            f"m={count} mult={count}")
        for index, *_ in fingers[1:]:
            merged[index] = None

    out = []
    for index, line in enumerate(lines):
        if index in merged:
            if merged[index] is not None:
                out.append(merged[index])
        else:
            out.append(line)
    before = sum(len(f) for f in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        sys.exit(f"{source}: no extraction of the drawn row (make extracted)")
    text, before, after = merge(source.read_text())
    if after == before:
        sys.exit(f"{source}: no parallel fingers found; the extraction is not the drawn row's")
    header = (f"* written by layout/merge_fingers.py from {source.name}: {before} transistors "
              f"as {after} instances\n")
    target.write_text(header + text)
    print(f"{target}: {before} transistors as {after} instances")


if __name__ == "__main__":
    main(sys.argv)
