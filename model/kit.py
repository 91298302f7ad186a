"""Threshold mismatch of the kit's 1.8 V devices, read from its model cards."""

import math
import os
import re


class KitError(RuntimeError):
    pass


class _Zeros(dict):
    # every switch and corner shift that the expression names is zero, but the mismatch ones
    def __missing__(self, key):
        return 0.0


def _continuous_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "continuous")
    if not os.path.isdir(path):
        raise KitError(f"no model cards under {path}")
    return path


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from error


def _subckt_text(cards, device):
    start = re.search(rf"^\.subckt\s+{device}\s", cards, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise KitError(f"no subcircuit {device} in the model cards")
    end = re.search(r"^\.model\s", cards[start.end():], re.MULTILINE | re.IGNORECASE)
    if not end:
        raise KitError(f"subcircuit {device} has no model card")
    text = cards[start.start():start.end() + end.start()]
    # join continuation lines, drop comments
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return re.sub(r"\n\+", " ", "\n".join(lines))


def _expression(text, name):
    match = re.search(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|'[^']*')", text)
    if not match:
        raise KitError(f"no expression for {name}")
    return match.group(1)[1:-1]


def _evaluate(expression, values):
    expression = re.sub(r"AGAUSS\s*\([^)]*\)", "z", expression, flags=re.IGNORECASE)
    try:
        values["sqrt"] = math.sqrt
        return float(eval(expression, {"__builtins__": {}}, values))
    except Exception as error:
        raise KitError(f"cannot evaluate {expression!r}: {error}") from error


def vt_sigma(device, width, length):
    """Vt sigma in volts of one instance (W and L in um, mult = 1), Pelgrom-style as the kit draws it."""
    folder = _continuous_dir()
    cards = _read(os.path.join(folder, "models_fet.spice"))
    globals_text = _read(os.path.join(folder, "models_global.spice"))
    coefficient_name = f"sw_mm_vth0_{device}"
    found = re.search(rf"\b{coefficient_name}\s*=\s*([-+0-9.eE]+)", globals_text)
    if not found:
        raise KitError(f"no {coefficient_name} in models_global.spice")

    text = _subckt_text(cards, device)
    delvto = _expression(text, "delvto")
    if re.search(r"\bswx_vth\b", delvto):
        delvto = delvto.replace("swx_vth", "(" + _expression(text, "swx_vth") + ")")
    if coefficient_name not in delvto:
        raise KitError(f"the delvto of {device} draws no mismatch from {coefficient_name}")

    values = _Zeros(l=length, w=width, mult=1.0, MC_MM_SWITCH=1.0, mismatch_factor=1.0)
    values[coefficient_name] = float(found.group(1))
    values["z"] = 1.0
    shifted = _evaluate(delvto, values)
    values["z"] = 0.0
    sigma = shifted - _evaluate(delvto, values)
    if not 1e-4 < sigma < 0.2:
        raise KitError(f"Vt sigma of {device} {width}/{length} reads {sigma} V")
    return sigma
