"""Block simulations that give the match-line model its parameters at one corner."""

import os
import re

import numpy as np

from . import kit
from .spice import SimulationError, deck, need, run

NFET = "sky130_fd_pr__nfet_01v8"

SHIFTS_MV = np.arange(-120.0, 241.0, 40.0)
# The search device's shift also stands for its gate below VDD while the search line rises,
# so that axis runs on to the whole supply.
SEARCH_SHIFTS_MV = np.concatenate([SHIFTS_MV, [350.0, 500.0, 700.0, 1000.0, 1400.0, 2000.0]])
SWEEP_STEP = 0.05


class Condition:
    """Process, supply and temperature of one set of block simulations."""

    def __init__(self, corner, process, vdd, temp, header, netlist):
        self.corner = corner
        self.process = process
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.header = header
        self.netlist = netlist

    def describe(self):
        return {"corner": self.corner, "process": self.process, "vdd": self.vdd, "temp": self.temp}


def stack_and_leakage(condition, folder):
    lines = []
    for i, data_mv in enumerate(SHIFTS_MV):
        for j, search_mv in enumerate(SEARCH_SHIFTS_MV):
            lines += [
                f"alter @m.xmiss.xmdl.msky130_fd_pr__nfet_01v8[delvto] = base_data + {data_mv / 1000:.4f}",
                f"alter @m.xmiss.xmsl.msky130_fd_pr__nfet_01v8[delvto] = base_search + {search_mv / 1000:.4f}",
                f"dc VML 0 {condition.vdd:.4f} {SWEEP_STEP}",
                f"wrdata stack_{i}_{j}.txt i(vmiss) i(vmatch)",
                "destroy all",
            ]
    lines += ["alter @m.xmiss.xmdl.msky130_fd_pr__nfet_01v8[delvto] = base_data",
              "alter @m.xmiss.xmsl.msky130_fd_pr__nfet_01v8[delvto] = base_search"]
    text = deck("stack.sp", HEADER=condition.header, NETLIST=condition.netlist, GRID="\n".join(lines))
    figures, _ = run(text, "stack", folder)
    if need(figures, "stored_v", "stack") < 1.5 * condition.vdd:
        raise SimulationError("stack: the cells did not hold their ones")

    volts = None
    table = []
    leak = None
    for i in range(len(SHIFTS_MV)):
        row = []
        for j in range(len(SEARCH_SHIFTS_MV)):
            data = _read_table(os.path.join(folder, f"stack_{i}_{j}.txt"), 3)
            if volts is None:
                volts = data[:, 0]
                leak = data[:, 2]
            elif len(data) != len(volts):
                raise SimulationError(f"stack: sweep {i},{j} has {len(data)} points, not {len(volts)}")
            # the sweep source's current flows into ML, so a pull-down reads positive
            row.append(data[:, 1])
        table.append(row)
    table = np.array(table)
    if not np.all(np.isfinite(table)) or table[:, :, -1].min() <= 0:
        raise SimulationError("stack: no pull-down current at full supply")
    return {
        "v_ml": volts.tolist(),
        "shift_data_mv": SHIFTS_MV.tolist(),
        "shift_search_mv": SEARCH_SHIFTS_MV.tolist(),
        "current_a": table.tolist(),
    }, {"v_ml": volts.tolist(), "current_a": leak.tolist()}


def _read_table(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < columns or len(data) < 5:
        raise SimulationError(f"{path}: not a table of {columns} columns")
    return data


def device(netlist, subckt, name):
    """Kit device, W and L (um) of one instance in a subcircuit of the simulated netlist."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise SimulationError(f"cannot read {netlist}: {error}") from error
    body = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SimulationError(f"no subcircuit {subckt} in {netlist}")
    line = re.search(rf"^{name}\s+(?:\S+\s+){{4}}(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", body.group(0),
                     re.MULTILINE | re.IGNORECASE)
    if not line:
        raise SimulationError(f"no device {name} in {subckt}")
    sizes = dict((key.lower(), float(value)) for key, value in
                 re.findall(r"\b([WwLl])\s*=\s*([0-9.]+)", line.group(2)))
    if "w" not in sizes or "l" not in sizes:
        raise SimulationError(f"{subckt} {name} has no W or L")
    return line.group(1), sizes["w"], sizes["l"]


def mismatch_sigmas(netlist):
    """Vt sigma of the conducting stack's data and search devices, as drawn in cam10t."""
    return {
        "data_v": kit.vt_sigma(*device(netlist, "cam10t", "XMDL")),
        "search_v": kit.vt_sigma(*device(netlist, "cam10t", "XMSL")),
    }


# amplifier devices whose threshold moves the trip point
AMPLIFIER_DEVICES = ["xmin", "xmref", "xmlni", "xmlnr", "xmlpi", "xmlpr"]
TRIP_SPAN = 0.1
TRIP_STEPS = 11
SENSITIVITY_SHIFT = 0.02


def _bisection(label, vref):
    """Control lines that bisect the input step at which the amplifier first reads a match."""
    return f"""
set low = -{TRIP_SPAN}
set high = {TRIP_SPAN}
foreach end -{TRIP_SPAN} {TRIP_SPAN}
  let value = {vref} + $end
  alter vin dc = $&value
  tran 10p 1.8n
  meas tran answer find v(out) at=1.75n
  let wrong = (($end < 0) & (answer > $half)) | (($end > 0) & (answer < $half))
  if wrong
    echo "trip: the amplifier does not read both ends of the span ({label})"
    quit 1
  end
  destroy all
end
repeat {TRIP_STEPS}
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let value = {vref} + $middle
  alter vin dc = $&value
  tran 10p 1.8n
  meas tran answer find v(out) at=1.75n
  if answer > $half
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let trip_mv = 500*($low + $high)
echo "trip_{label}_mv = $&trip_mv"
"""


LAG_CURRENT = 90e-6
LAG_START = 0.1


def _sampling_lag(vref):
    """Control lines that find where a falling input's crossing of RL flips the decision."""
    return f"""
alter vin dc = {vref + LAG_START}
set low = 1.0e-9
set high = 1.45e-9
foreach start $low $high
  alter iin pulse = [ 0 {LAG_CURRENT} $start 10p 10p 5n 10n ]
  tran 10p 1.8n
  meas tran answer find v(out) at=1.75n
  if (($start = $low) & (answer > $half)) | (($start = $high) & (answer < $half))
    echo "trip: the falling input does not bracket the sampling instant"
    quit 1
  end
  destroy all
end
repeat {TRIP_STEPS}
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter iin pulse = [ 0 {LAG_CURRENT} $middle 10p 10p 5n 10n ]
  tran 10p 1.8n
  meas tran answer find v(out) at=1.75n
  if answer > $half
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let middle = ($low + $high)/2
set middle = "$&middle"
alter iin pulse = [ 0 {LAG_CURRENT} $middle 10p 10p 5n 10n ]
tran 10p 1.8n
let difference = v(in) - v(rl)
meas tran crossing when difference=0 fall=1 td=1n
meas tran edge when v(stb)=$half rise=1
let lag_ps = 1e12*(crossing - edge)
echo "lag_ps = $&lag_ps"
"""


def amplifier(condition, folder, strobe_rise):
    vref = condition.vdd / 2
    lines = [_bisection("nominal", vref)]
    for name in AMPLIFIER_DEVICES:
        kind = device(condition.netlist, "sense_amp", name)[0]
        path = f"@m.xsa.{name}.m{kind}[delvto]"
        lines += [f"let base = {path}", f"alter {path} = base + {SENSITIVITY_SHIFT}",
                  _bisection(name, vref), f"alter {path} = base"]
    lines.append(_sampling_lag(vref))
    text = deck("trip.sp", HEADER=condition.header, NETLIST=condition.netlist,
                VDD=f"{condition.vdd:.4f}", CONTROL="\n".join(lines),
                STROBE_TOP=f"{1.1e-9 + 1.25 * strobe_rise:.4e}")
    figures, _ = run(text, "trip", folder)
    nominal = need(figures, "trip_nominal_mv", "trip") / 1000
    variance = 0.0
    sensitivity = {}
    for name in AMPLIFIER_DEVICES:
        shifted = need(figures, f"trip_{name}_mv", "trip") / 1000
        slope = (shifted - nominal) / SENSITIVITY_SHIFT
        sensitivity[name] = slope
        variance += (slope * kit.vt_sigma(*device(condition.netlist, "sense_amp", name))) ** 2
    step = 2 * TRIP_SPAN / 2 ** TRIP_STEPS
    if abs(sensitivity["xmin"]) < 0.3 or abs(sensitivity["xmref"]) < 0.3:
        raise SimulationError("trip: the input pair does not move the trip point")
    lag = need(figures, "lag_ps", "trip") * 1e-12
    if not 0 < lag < 0.4e-9:
        raise SimulationError(f"trip: sampling lag of {lag * 1e12:.0f} ps")
    return {"trip_v": nominal, "offset_sigma_v": float(np.sqrt(variance)), "lag_s": lag,
            "resolution_v": step, "sensitivity": sensitivity}


CAPACITANCE_CURRENT = 20e-6
CAPACITANCE_STEP = 0.025


def capacitance(condition, folder):
    stop = 1.05e-9 + 1.3 * condition.vdd * 120e-15 / CAPACITANCE_CURRENT
    text = deck("capacitance.sp", HEADER=condition.header, NETLIST=condition.netlist,
                CURRENT=f"{CAPACITANCE_CURRENT:.3e}", STOP=f"{stop:.4e}")
    figures, _ = run(text, "capacitance", folder)
    vref = need(figures, "vref_mv", "capacitance") / 1000
    data = _read_table(os.path.join(folder, "lines.txt"), 3)
    after = data[:, 0] > 0.9e-9
    time, ml, rl = data[after, 0], data[after, 1], data[after, 2]

    ml_v, ml_c = capacitance_from_fall(time, ml, condition.vdd - 0.05, 0.1, CAPACITANCE_CURRENT)
    rl_v, rl_c = capacitance_from_fall(time, rl, vref - 0.02, vref - 0.32, CAPACITANCE_CURRENT)
    if not (np.all(ml_c > 5e-15) and np.all(ml_c < 1e-12)):
        raise SimulationError("capacitance: match-line capacitance out of range")
    near = np.abs(ml_v - vref) < 0.1
    return {
        "v": ml_v[::-1].tolist(), "farad": ml_c[::-1].tolist(),
        "rl_near_vref_farad": float(np.mean(rl_c[np.abs(rl_v - (vref - 0.1)) < 0.1])),
        "ml_near_vref_farad": float(np.mean(ml_c[near])),
    }


def capacitance_from_fall(time, line, top, bottom, current, step=CAPACITANCE_STEP):
    """C at each step of voltage from TOP down to BOTTOM, from the time a line takes to fall through it at CURRENT."""
    levels = np.arange(top, bottom, -step)
    falling = np.minimum.accumulate(line)
    if falling[0] < levels[0] or falling[-1] > levels[-1]:
        raise SimulationError(f"capacitance: the line did not fall from {top:.3f} to {bottom:.3f} V")
    crossing = np.interp(-levels, -falling, time)
    middle = (levels[:-1] + levels[1:]) / 2
    return middle, current * np.diff(crossing) / step


def row_search(condition, folder):
    """The drawn row's one-bit miss through the strobe chain: strobe taps and the transistors' differential."""
    text = deck("row.sp", HEADER=condition.header, NETLIST=condition.netlist)
    figures, _ = run(text, "row", folder)
    names = ["t_test_ns", "t_normal_ns", "t_late_ns", "search_delay_ns", "crossing_ns",
             "row_diff_mv", "ml_search_mv", "rl_stn_mv", "vref_mv", "wrong", "row_diff_start_mv",
             "rl_stn_start_mv", "t_normal_start_ns", "stn_rise_ps"]
    result = {name: need(figures, name, "row") for name in names}

    # the search line of the miss, from where it leaves the ground to where it settles
    data = _read_table(os.path.join(folder, "search_line.txt"), 2)
    time, volts = data[:, 0], data[:, 1]
    first = (time > 0.5e-9) & (time < 5e-9)
    time, volts = time[first], volts[first]
    half = condition.vdd / 2
    above = np.nonzero(volts > half)[0]
    if len(above) == 0 or above[0] == 0:
        raise SimulationError("row: the search line did not rise")
    k = above[0]
    edge = time[k - 1] + (half - volts[k - 1]) * (time[k] - time[k - 1]) / (volts[k] - volts[k - 1])
    start = np.nonzero(volts > 0.05 * condition.vdd)[0][0]
    settled = time < edge + 1e-9
    keep = (np.arange(len(time)) >= start) & settled
    result["search_line"] = {"t": (time[keep] - edge).tolist(), "v": volts[keep].tolist()}
    if not 0 < result["t_test_ns"] < result["t_normal_ns"] < result["t_late_ns"] < 5:
        raise SimulationError("row: strobe taps missing or out of order")
    if result["wrong"] != 0:
        raise SimulationError("row: the drawn row read its one-bit miss wrong")
    return result
