#!/usr/bin/env python3
"""Writes the datasheet's table of rows from a sign-off run's spec/values.csv.

usage: datasheet_table.py VALUES_CSV REVISION [DATASHEET]

The table goes between the two marker lines of the datasheet (doc/datasheet.md by default).
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dabtag.limits.toml"
START = "<!-- rows table: written by doc/datasheet_table.py -->"
END = "<!-- end of rows table -->"
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
SIGMA = re.compile(r"^(\w+), sigma of (\d+) samples$")

# what each bench simulates; signoff's own netlist column names the configuration's key, and the
# array, slice, strobe and write benches hold the drawn row's extraction through it
SOURCES = {
    "array": "extracted row",
    "trim_mc": "extracted row",
    "trim_slice": "extracted row",
    "trim_nominal": "extracted row",
    "strobe": "extracted row",
    "write_margin": "extracted row",
    "sa_offset": "schematic",
    "model": "model against the extracted row",
    "ctrl_bench": "RTL",
    "ctrl_reset": "RTL",
    "ctrl_flow": "routed layout",
}


def number(text):
    value = float(text)
    return f"{value:.4g}"


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"no values file {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) < {"row", "where", "value", "unit"}:
        raise SystemExit(f"{path}: not a values file of signoff")
    values = {}
    for line in rows:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise SystemExit(f"{path}: unreadable value {line['value']!r} of row {line['row']}")
        where = line["where"]
        sample, sigma = SAMPLE.match(where), SIGMA.match(where)
        if sample:
            corner, label = sample.group(1), "sample"
        elif sigma:
            corner, label = sigma.group(1), f"sigma of {sigma.group(2)} samples"
        else:
            corner, label = where, ""
        values.setdefault(line["row"], {}).setdefault(corner, []).append((value, label))
    return values


def cell(entries, spec):
    if not entries:
        return ""
    if len(entries) == 1:
        value, label = entries[0]
        return number(value) + (f" ({label})" if label else "")
    figures = [value for value, _ in entries]
    worst = min(figures) if "min" in spec else max(figures)
    return f"{number(worst)} (worst of {len(figures)} samples, {number(min(figures))} to {number(max(figures))})"


def table(values, revision):
    limits = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    lines = [
        f"Figures from CI's run on a clean clone of revision {revision}; an empty cell is a corner at which "
        "the specification does not take that row.",
        "",
        "| Row | Limit | " + " | ".join(corners) + " | Unit | Source |",
        "|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for spec in limits["spec"]:
        bench = spec["figure"].split(".")[0]
        bound = []
        if "min" in spec:
            bound.append(f"at least {spec['min']}")
        if "max" in spec:
            bound.append(f"at most {spec['max']}")
        limit = " and ".join(bound) + (" (stretch)" if spec.get("stretch") else "")
        measured = values.get(spec["name"], {})
        cells = [cell(measured.get(corner, []), spec) for corner in corners]
        if not any(cells):
            cells = ["not measured"] + [""] * (len(corners) - 1)
        lines.append(f"| {spec['about']} | {limit} | " + " | ".join(cells) + f" | {spec.get('unit', '')} | {SOURCES.get(bench, 'unknown')} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__.strip().split("\n\n")[1])
    values = read_values(argv[0])
    datasheet = Path(argv[2]) if len(argv) == 3 else ROOT / "doc" / "datasheet.md"
    text = datasheet.read_text()
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise SystemExit(f"{datasheet}: the two marker lines of the rows table are missing or out of order")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    datasheet.write_text(head + START + "\n" + table(values, argv[1]) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
