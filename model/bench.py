"""Model bench: block simulations at one corner, the fit, and the drawn row it is compared with."""

import json
import os
import sys
import time

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    __package__ = "model"

from model import blocks, matchline  # noqa: E402
from model.spice import SimulationError  # noqa: E402


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise SimulationError(f"{name} names no file")
    return blocks.Condition(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                            os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"],
                            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def parameters(condition, folder):
    stack, leak = blocks.stack_and_leakage(condition, folder)
    row = blocks.row_search(condition, folder)
    amplifier = blocks.amplifier(condition, folder, row["stn_rise_ps"] * 1e-12)
    capacitance = blocks.capacitance(condition, folder)
    tree = {
        "format": matchline.FORMAT,
        "made_by": "model/bench.py, block simulations of cam10t, ml_precharge, sense_amp, ref_line "
                   "and the drawn row with its strobe chain",
        "condition": condition.describe(),
        "vref": condition.vdd / 2,
        "precharge_v": condition.vdd,
        "stack": stack,
        "leak": leak,
        "c_ml": {"v": capacitance["v"], "farad": capacitance["farad"]},
        "c_ml_near_vref_farad": capacitance["ml_near_vref_farad"],
        "c_rl_near_vref_farad": capacitance["rl_near_vref_farad"],
        "strobes": {"t_test": row["t_test_ns"] * 1e-9, "t_normal": row["t_normal_ns"] * 1e-9,
                    "t_late": row["t_late_ns"] * 1e-9},
        "search_line": row.pop("search_line"),
        "amplifier": {"trip_v": amplifier["trip_v"], "offset_sigma_v": amplifier["offset_sigma_v"],
                      "lag_s": amplifier["lag_s"],
                      "sensitivity": amplifier["sensitivity"]},
        "mismatch": blocks.mismatch_sigmas(condition.netlist),
        "row": row,
    }
    return tree


def main():
    started = time.process_time()
    condition = environment()
    folder = os.environ["SIGNOFF_DIR"]
    tree = parameters(condition, folder)
    path = os.path.join(folder, "parameters.json")
    with open(path, "w") as handle:
        json.dump(tree, handle, indent=1)

    # the model reads back only what the file holds
    model = matchline.load(path)
    model_diff = model.differential("t_normal")
    row_diff = tree["row"]["row_diff_mv"] / 1000
    if row_diff <= 0:
        raise SimulationError("row: the one-bit miss stood above RL at the normal strobe")
    error_pct = 100 * abs(model_diff - row_diff) / row_diff

    figures = {
        "diff_error_pct": error_pct,
        "model_diff_mv": 1000 * model_diff,
        "row_diff_mv": 1000 * row_diff,
        "model_crossing_ns": 1e9 * _crossing(model),
        "row_crossing_ns": tree["row"]["crossing_ns"],
        "t_test_ns": tree["row"]["t_test_ns"],
        "t_normal_ns": tree["row"]["t_normal_ns"],
        "t_late_ns": tree["row"]["t_late_ns"],
        "c_ml_ff": 1e15 * tree["c_ml_near_vref_farad"],
        "c_rl_ff": 1e15 * tree["c_rl_near_vref_farad"],
        "i_stack_ua": 1e6 * float(model.stack_current([model.vref])[0]),
        "i_leak_pa": 1e12 * float(model.leakage(model.vdd)),
        "trip_mv": 1000 * tree["amplifier"]["trip_v"],
        "sampling_lag_ps": 1e12 * tree["amplifier"]["lag_s"],
        "offset_sigma_mv": 1000 * tree["amplifier"]["offset_sigma_v"],
        "stack_sigma_mv": 1000 * tree["mismatch"]["data_v"],
        "row_ml_search_mv": tree["row"]["ml_search_mv"],
        "row_rl_stn_mv": tree["row"]["rl_stn_mv"],
        "model_diff_start_mv": 1000 * model.vref - 1000 * float(model.voltage([tree["row"]["t_normal_start_ns"] * 1e-9])[0]),
        "row_diff_start_mv": tree["row"]["row_diff_start_mv"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"python_cpu_s = {time.process_time() - started:.3g}")


def _crossing(model):
    times = model.strobes["t_late"] * (0.02 + 0.98 * np.linspace(0, 1, 400))
    volts = model.voltage(times)
    below = volts < model.vref
    if not below.any():
        raise SimulationError("model: the one-bit miss never crossed VREF before tL")
    return float(times[below.argmax()])


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, matchline.ParameterError, blocks.kit.KitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
