#!/usr/bin/env python3
"""Prints the ctrl_flow figures from the flow's route metrics and the two timing reports of flow/timing.tcl."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path}: no count of violations after detailed routing")
    return value


def sections(text, path):
    """Splits a report into the corner and each command's output, in order."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("corner "):
        raise ReportError(f"{path}: no corner line")
    corner = lines[0].split(None, 1)[1].strip() if len(lines[0].split()) > 1 else ""
    commands = []
    for line in lines[1:]:
        if line.startswith("== "):
            commands.append((line[3:].strip(), []))
        elif commands:
            commands[-1][1].append(line)
    return corner, commands


def output(commands, prefix, path):
    """The output of the one command that starts with prefix."""
    matching = [lines for command, lines in commands if command.split()[:len(prefix.split())] == prefix.split()]
    if len(matching) != 1:
        raise ReportError(f"{path}: {len(matching)} outputs of {prefix}")
    return [line.strip() for line in matching[0] if line.strip()]


def slack(commands, kind, path):
    prefix = f"report_worst_slack -{kind}"
    lines = output(commands, prefix, path)
    if len(lines) != 1:
        raise ReportError(f"{path}: {len(lines)} lines under {prefix}")
    match = SLACK.match(lines[0])
    if not match or match.group(1) != kind or not NUMBER.match(match.group(2)):
        raise ReportError(f"{path}: unread line under {prefix}: {lines[0]}")
    return float(match.group(2))


def corner_slacks(path, corner):
    found, commands = sections(read_text(path), path)
    if found != corner:
        raise ReportError(f"{path}: corner {found}, expected {corner}")

    # times must be in ns, the unit of the figures
    if ["time", "1ns"] not in [line.split() for line in output(commands, "report_units", path)]:
        raise ReportError(f"{path}: time unit is not 1ns")

    # a warning of check_setup (an unclocked register, a port without a delay) voids the slacks
    warnings = output(commands, "check_setup", path)
    if warnings:
        raise ReportError(f"{path}: check_setup: {'; '.join(warnings)}")

    return slack(commands, "max", path), slack(commands, "min", path)


def figures(route_json, slow_report, fast_report):
    result = [("route_violations", route_violations(route_json))]
    for corner, report in zip(CORNERS, (slow_report, fast_report)):
        setup, hold = corner_slacks(report, corner)
        result.append((f"setup_slack_{corner}_ns", setup))
        result.append((f"hold_slack_{corner}_ns", hold))
    return result


def main(arguments):
    if len(arguments) != 3:
        print("usage: figures.py ROUTE_JSON SLOW_REPORT FAST_REPORT", file=sys.stderr)
        return 2
    try:
        result = figures(*arguments)
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
