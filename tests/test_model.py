import json
import math
import os

import numpy as np
import pytest

from model import blocks, kit, matchline
from model.spice import SimulationError

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def case(name):
    return os.path.join(CASES, name)


# constant current: V = VDD - I t / C, from 1 ps before the search line's 50% point
def test_constant_current_discharge():
    model = matchline.load(case("constant_current.json"))
    expected = 1.8 - 1e-4 * (0.3e-9 + 1e-12) / 5e-14
    assert model.voltage([0.3e-9])[0] == pytest.approx(expected, abs=1e-3)
    normal = 1.8 - 1e-4 * (0.6e-9 + 1e-12) / 5e-14
    assert model.differential("t_normal") == pytest.approx(0.9 - normal, abs=1e-3)


def test_matching_line_holds_without_leakage():
    model = matchline.load(case("constant_current.json"))
    assert model.voltage([0.6e-9], conducting=False)[0] == pytest.approx(1.8, abs=1e-6)


def test_leakage_pulls_down(tmp_path):
    tree = json.load(open(case("constant_current.json")))
    tree["leak"]["current_a"] = [1e-6, 1e-6]
    path = tmp_path / "leak.json"
    path.write_text(json.dumps(tree))
    model = matchline.load(str(path))
    droop = 1.8 - model.voltage([0.5e-9], conducting=False)[0]
    assert droop == pytest.approx(1e-6 * (0.5e-9 + 1e-12) / 5e-14, rel=1e-3)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(matchline.ParameterError):
        matchline.load(str(tmp_path / "none.json"))


def test_truncated_parameter_file():
    with pytest.raises(matchline.ParameterError):
        matchline.load(case("truncated.json"))


def test_table_off_its_axes():
    with pytest.raises(matchline.ParameterError):
        matchline.load(case("wrong_shape.json"))


def test_strobes_out_of_order(tmp_path):
    tree = json.load(open(case("constant_current.json")))
    tree["strobes"]["t_normal"] = 0.1e-9
    path = tmp_path / "order.json"
    path.write_text(json.dumps(tree))
    with pytest.raises(matchline.ParameterError):
        matchline.load(str(path))


# the cell's comment gives about 29 mV for 0.6/0.18, and the amplifier's 4.5 mV for 8/0.15
def test_kit_sigma_of_stack_and_input_pair():
    assert kit.vt_sigma("sky130_fd_pr__nfet_01v8", 0.6, 0.18) == pytest.approx(0.0287, rel=0.02)
    assert kit.vt_sigma("sky130_fd_pr__nfet_01v8", 8.0, 0.15) == pytest.approx(0.0045, rel=0.03)


def test_kit_without_its_cards(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.vt_sigma("sky130_fd_pr__nfet_01v8", 0.6, 0.18)


# tT after the crossing at 0.45 ns flags nothing, tT before it flags every row
def test_rates_both_ways():
    model = matchline.load(case("constant_current.json"))
    result = matchline.rates(model, model, rows=64)
    assert result["slow_row_rate"] == 0.0
    assert result["search_failure_rate"] == 0.0

    tree = json.load(open(case("constant_current.json")))
    tree["strobes"]["t_test"] = 0.2e-9
    early = matchline.MatchLine(tree)
    result = matchline.rates(early, early, rows=64)
    assert result["slow_row_rate"] == 1.0
    assert math.isfinite(result["search_failure_rate"])


# 20 uA into 50 fF falls 0.4 V/ns
def test_capacitance_from_a_known_fall():
    time = np.linspace(0, 5e-9, 2001)
    line = 1.8 - 0.4e9 * time
    volts, farad = blocks.capacitance_from_fall(time, line, 1.75, 0.2, 20e-6)
    assert np.allclose(farad, 50e-15, rtol=1e-3)
    assert volts[0] > volts[-1]


def test_capacitance_of_a_line_that_stops():
    time = np.linspace(0, 5e-9, 2001)
    line = np.maximum(1.8 - 0.4e9 * time, 1.0)
    with pytest.raises(SimulationError):
        blocks.capacitance_from_fall(time, line, 1.75, 0.2, 20e-6)
