"""Runs the model's block decks in ngspice and reads what they print."""

import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")


class SimulationError(RuntimeError):
    pass


def deck(name, **tokens):
    """A deck under model/decks with its @TOKEN@ fields filled."""
    with open(os.path.join(DECKS, name)) as handle:
        text = handle.read()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"{name}: fields left unfilled: {', '.join(sorted(set(left)))}")
    return text


def run(text, name, folder):
    """Writes NAME.sp in FOLDER, runs it on one thread, and returns its figures."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as log:
        output = log.read()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (see {log_path})")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered \
                or "timestep too small" in lowered or "failed" in lowered and "meas" in lowered:
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, output


def need(figures, name, deck_name):
    if name not in figures:
        raise SimulationError(f"{deck_name}: no figure {name}")
    return figures[name]
