"""Match-line model: C_ML(V) dV/dt = -(I_stack(V, Vt) + I_leak(V)) from the precharge level."""

import json
import math

import numpy as np
from scipy.interpolate import RegularGridInterpolator

FORMAT = "dabtag match-line parameters 1"
STEPS = 2000


class ParameterError(ValueError):
    pass


def _array(tree, *keys, ndim=1):
    node = tree
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise ParameterError(f"parameter {'.'.join(keys)} missing")
        node = node[key]
    try:
        value = np.asarray(node, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"parameter {'.'.join(keys)} is not numeric") from error
    if value.ndim != ndim or value.size == 0 or not np.all(np.isfinite(value)):
        raise ParameterError(f"parameter {'.'.join(keys)} is not a finite {ndim}-D array")
    return value


def _number(tree, *keys):
    return float(_array(tree, *keys, ndim=0))


def _rising(values, name):
    if len(values) < 2 or np.any(np.diff(values) <= 0):
        raise ParameterError(f"parameter {name} must rise strictly")


def load(path):
    try:
        with open(path) as handle:
            tree = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    return MatchLine(tree)


class MatchLine:
    """One row's match line at one corner, with its strobes and amplifiers."""

    def __init__(self, tree):
        if not isinstance(tree, dict) or tree.get("format") != FORMAT:
            raise ParameterError(f"not a parameter file of format '{FORMAT}'")
        self.tree = tree
        self.vdd = _number(tree, "condition", "vdd")
        self.vref = _number(tree, "vref")
        self.precharge = _number(tree, "precharge_v")

        # stack current against V(ML) and the shift of each device's threshold
        volts = _array(tree, "stack", "v_ml")
        shift_data = _array(tree, "stack", "shift_data_mv")
        shift_search = _array(tree, "stack", "shift_search_mv")
        current = _array(tree, "stack", "current_a", ndim=3)
        for values, name in ((volts, "stack.v_ml"), (shift_data, "stack.shift_data_mv"),
                             (shift_search, "stack.shift_search_mv")):
            _rising(values, name)
        if current.shape != (len(shift_data), len(shift_search), len(volts)):
            raise ParameterError("parameter stack.current_a does not match its axes")
        self.shift_data = shift_data
        self.shift_search = shift_search
        self.stack = RegularGridInterpolator((shift_data, shift_search, volts), current,
                                             bounds_error=False, fill_value=None)

        self.leak_v = _array(tree, "leak", "v_ml")
        self.leak_a = _array(tree, "leak", "current_a")
        self.c_v = _array(tree, "c_ml", "v")
        self.c_f = _array(tree, "c_ml", "farad")
        _rising(self.leak_v, "leak.v_ml")
        _rising(self.c_v, "c_ml.v")
        if len(self.leak_a) != len(self.leak_v) or len(self.c_f) != len(self.c_v):
            raise ParameterError("a table of leak or c_ml does not match its axis")
        if np.any(self.c_f <= 0):
            raise ParameterError("parameter c_ml.farad must be positive")

        self.line_t = _array(tree, "search_line", "t")
        self.line_v = _array(tree, "search_line", "v")
        _rising(self.line_t, "search_line.t")
        if len(self.line_v) != len(self.line_t) or self.line_t[0] >= 0:
            raise ParameterError("search_line must start before its 50% point")

        strobes = {name: _number(tree, "strobes", name) for name in ("t_test", "t_normal", "t_late")}
        if not 0 < strobes["t_test"] < strobes["t_normal"] < strobes["t_late"]:
            raise ParameterError("strobes must come in the order t_test, t_normal, t_late")
        self.strobes = strobes
        self.trip = _number(tree, "amplifier", "trip_v")
        self.offset_sigma = _number(tree, "amplifier", "offset_sigma_v")
        self.lag = _number(tree, "amplifier", "lag_s")
        self.sigma_data = _number(tree, "mismatch", "data_v")
        self.sigma_search = _number(tree, "mismatch", "search_v")
        if self.offset_sigma < 0 or self.sigma_data < 0 or self.sigma_search < 0:
            raise ParameterError("a sigma is negative")

    def mismatch_axis(self):
        """The search device's shifts that mismatch can reach, as the data device's axis."""
        return self.shift_search[self.shift_search <= self.shift_data[-1]]

    def capacitance(self, v):
        return np.interp(v, self.c_v, self.c_f)

    def leakage(self, v):
        return np.interp(v, self.leak_v, self.leak_a)

    def stack_current(self, v, shift_data_mv=0.0, shift_search_mv=0.0):
        v = np.atleast_1d(np.asarray(v, dtype=float))
        points = np.column_stack([np.full(v.shape, shift_data_mv), np.full(v.shape, shift_search_mv), v])
        # below 0 V the table ends; the line never gets there before the late strobe
        return np.where(v > 0, self.stack(points), 0.0)

    def gate_drop_mv(self, t):
        """How far the search device's gate stands below VDD at T, which acts as a threshold shift."""
        return 1000 * (self.vdd - np.interp(t, self.line_t, self.line_v))

    def voltage(self, times, shift_data_mv=0.0, shift_search_mv=0.0, conducting=True):
        """V(ML) at TIMES after the search line's 50% point, a stack conducting or a matching line."""
        shifts = np.array([[shift_data_mv, shift_search_mv]], dtype=float)
        return self.voltages(times, shifts, conducting)[0]

    def voltages(self, times, shifts, conducting=True, steps=STEPS):
        """V(ML) at TIMES for each row of SHIFTS (data, search, mV), by fourth-order Runge-Kutta."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        shifts = np.atleast_2d(np.asarray(shifts, dtype=float))
        start = float(self.line_t[0])
        stop = float(times.max())
        if stop <= start:
            raise ParameterError("a strobe comes before the search line starts")
        grid = np.linspace(start, stop, steps + 1)
        step = grid[1] - grid[0]

        def slope(t, v):
            current = self.leakage(v)
            if conducting:
                points = np.column_stack([shifts[:, 0], shifts[:, 1] + self.gate_drop_mv(t), v])
                current = current + np.where(v > 0, self.stack(points), 0.0)
            return -current / self.capacitance(v)

        v = np.full(len(shifts), self.precharge)
        trace = [v]
        for t in grid[:-1]:
            k1 = slope(t, v)
            k2 = slope(t + step / 2, v + step / 2 * k1)
            k3 = slope(t + step / 2, v + step / 2 * k2)
            k4 = slope(t + step, v + step * k3)
            v = v + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            trace.append(v)
        trace = np.array(trace)
        if not np.all(np.isfinite(trace)):
            raise ParameterError("integration gave a non-finite voltage")
        return np.array([[np.interp(t, grid, trace[:, k]) for t in times] for k in range(len(shifts))])

    def differential(self, strobe="t_normal", shift_data_mv=0.0, shift_search_mv=0.0):
        """RL - ML of a one-bit miss at a strobe, RL at VREF."""
        return self.vref - self.voltage([self.strobes[strobe]], shift_data_mv, shift_search_mv)[0]

    def strobe_table(self):
        """V(ML) where the amplifiers sample at tT, tN and tL, over the grid of shifts, and of a matching line."""
        # the amplifiers decide some tens of picoseconds after their strobe's edge
        names = ("t_test", "t_normal", "t_late")
        times = [self.strobes[name] + self.lag for name in names]
        if getattr(self, "_table", None) is not None:
            return self._table
        search_axis = self.mismatch_axis()
        data, search = np.meshgrid(self.shift_data, search_axis, indexing="ij")
        levels = self.voltages(times, np.column_stack([data.ravel(), search.ravel()]))
        grid = levels.T.reshape(len(names), len(self.shift_data), len(search_axis))
        matching = self.voltage(times, conducting=False)
        method = "cubic" if min(len(self.shift_data), len(search_axis)) >= 4 else "linear"
        self._table = {name: (RegularGridInterpolator((self.shift_data, search_axis), grid[k], method=method,
                                                      bounds_error=False, fill_value=None), matching[k])
                       for k, name in enumerate(names)}
        return self._table


def rates(test, use, rows=4096, seed=1):
    """Slow-row and search-failure rates of rows whose speed word is taken at TEST and used at USE.

    A row has 32 stacks, each a data and a search device with its own threshold, and two
    amplifiers with their own offset. One-bit misses in test and use exercise every stack, the
    matching searches the row's matching line.
    """
    generator = np.random.default_rng(seed)
    data_z = generator.standard_normal((rows, 32))
    search_z = generator.standard_normal((rows, 32))
    normal_z = generator.standard_normal(rows)
    late_z = generator.standard_normal(rows)

    def read(table, model, strobe, amplifier_z):
        interpolator, matching = table[strobe]
        points = np.column_stack([(data_z * model.sigma_data * 1000).ravel(),
                                  (search_z * model.sigma_search * 1000).ravel()])
        low = [model.shift_data[0], model.shift_search[0]]
        high = [model.shift_data[-1], model.mismatch_axis()[-1]]
        points = np.clip(points, low, high)
        level = interpolator(points).reshape(rows, 32)
        trip = model.trip + amplifier_z * model.offset_sigma
        miss_read_as_match = np.any(level - model.vref > trip[:, None], axis=1)
        match_read_as_miss = matching - model.vref < trip
        return miss_read_as_match, match_read_as_miss

    test_table = test.strobe_table()
    use_table = test_table if use is test else use.strobe_table()

    # test mode: MN at tT against MT at tL
    normal_miss, normal_match = read(test_table, test, "t_test", normal_z)
    late_miss, late_match = read(test_table, test, "t_late", late_z)
    flagged = (normal_miss & ~late_miss) | (normal_match & ~late_match)
    fail_word = late_miss | late_match

    # use: a flagged row takes MT at tL, the others MN at tN
    use_normal_miss, use_normal_match = read(use_table, use, "t_normal", normal_z)
    use_late_miss, use_late_match = read(use_table, use, "t_late", late_z)
    wrong = np.where(flagged, use_late_miss | use_late_match, use_normal_miss | use_normal_match)
    return {
        "rows": rows,
        "slow_row_rate": float(np.mean(flagged)),
        "fail_word_rate": float(np.mean(fail_word)),
        "search_failure_rate": float(np.mean(wrong)),
        "search_failure_bound": float(1 - 0.05 ** (1 / rows)) if not np.any(wrong) else math.nan,
    }
