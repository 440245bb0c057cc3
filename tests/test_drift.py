import argparse
import math

import numpy as np
import pytest

import measure
from pllbench import drift
from pllbench.common import BenchError

LEVELS = np.linspace(0.3, 1.5, 9)
SLOPE = 0.4
BASE = 500e6
# the ring slows by 0.05% per degree in this made-up curve
COEFFICIENT = -5e-4


def curve(temp=27, levels=LEVELS):
    return BASE * np.exp(SLOPE * levels) * (1 + COEFFICIENT * (temp - 27))


# temperature of the corner's header

def test_header_gets_the_new_temperature():
    text = "* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n"
    changed = drift.temperature_header(text, -40)
    assert ".temp -40\n" in changed and ".temp 27" not in changed
    assert changed.count(".include models.spice") == 1 and ".param vdd=1.8" in changed


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.8\n", "* tt\n.temp 27\n.TEMP 27\n"])
def test_header_without_one_temperature_fails(text):
    with pytest.raises(BenchError, match="temp lines"):
        drift.temperature_header(text, 125)


def test_labels_keep_the_sign():
    assert [drift.label(temp) for temp in drift.TEMPERATURES] == ["m40c", "27c", "125c"]


# one curve

def test_held_vctrl_on_an_exponential_curve():
    target = 800e6
    expected = math.log(target / BASE) / SLOPE
    vctrl, reached = drift.held_vctrl(LEVELS, curve(), target)
    assert reached and vctrl == pytest.approx(expected, abs=1e-3)


def test_a_target_above_the_curve_reads_as_a_vctrl_above_it():
    target = BASE * math.exp(SLOPE * 1.7)
    vctrl, reached = drift.held_vctrl(LEVELS, curve(), target)
    assert not reached and vctrl == pytest.approx(1.7, abs=1e-6)
    vctrl, reached = drift.held_vctrl(LEVELS, curve(), BASE * math.exp(SLOPE * 0.1))
    assert not reached and vctrl == pytest.approx(0.1, abs=1e-6)


def test_frequency_at_a_fixed_vctrl():
    assert drift.frequency_at(LEVELS, curve(), 0.77) == pytest.approx(BASE * math.exp(SLOPE * 0.77), rel=1e-9)
    assert drift.frequency_at(LEVELS, curve(), 1.6) == pytest.approx(BASE * math.exp(SLOPE * 1.6), rel=1e-9)


def test_a_stopped_ring_cuts_the_curve():
    frequencies = curve()
    frequencies[6] = np.nan
    vctrl, frequency = drift.finite_curve(LEVELS, frequencies)
    assert len(vctrl) == 6 and vctrl[-1] == LEVELS[5]
    with pytest.raises(measure.MeasureError, match="only 2 levels"):
        drift.finite_curve(LEVELS, np.concatenate([curve()[:2], [np.nan] * 7]))


@pytest.mark.parametrize("frequencies", [curve()[::-1], curve()[:-1]])
def test_a_garbled_curve_fails(frequencies):
    with pytest.raises(measure.MeasureError):
        drift.held_vctrl(LEVELS, frequencies, 800e6)


def test_headroom_is_the_nearer_edge_and_negative_outside():
    assert drift.headroom(0.4, (0.25, 1.45)) == pytest.approx(0.15)
    assert drift.headroom(1.35, (0.25, 1.45)) == pytest.approx(0.10)
    assert drift.headroom(1.5, (0.25, 1.45)) == pytest.approx(-0.05)
    assert drift.headroom(0.2, (0.25, 1.45)) == pytest.approx(-0.05)
    with pytest.raises(measure.MeasureError):
        drift.headroom(0.8, (1.2, 0.5))


# budget over temperature

def windows(high=1.5):
    return {temp: (0.25, high) for temp in drift.TEMPERATURES}


def test_budget_gives_drift_and_held_vctrl_at_each_temperature():
    target = 800e6
    curves = {temp: (LEVELS, curve(temp)) for temp in drift.TEMPERATURES}
    held, found = drift.budget(curves, windows(), drift.COLD, target)
    assert held == pytest.approx(math.log(target / (BASE * (1 - 67 * COEFFICIENT))) / SLOPE, abs=1e-3)
    hot = (1 + 98 * COEFFICIENT) / (1 - 67 * COEFFICIENT)
    assert found[drift.HOT]["drift"] == pytest.approx(100 * (hot - 1), abs=0.01)
    assert found[drift.HOT]["drift"] < -7.5
    assert found[drift.COLD]["drift"] == pytest.approx(0, abs=0.01)
    # the hot ring needs -ln(hot) / SLOPE more vctrl
    assert found[drift.HOT]["vctrl"] - held == pytest.approx(-math.log(hot) / SLOPE, abs=2e-3)
    assert found[drift.HOT]["reached"]
    assert drift.worst(found) == (drift.HOT, drift.HOT)


def test_budget_marks_a_temperature_outside_the_window():
    target = 800e6
    curves = {temp: (LEVELS, curve(temp)) for temp in drift.TEMPERATURES}
    _, found = drift.budget(curves, windows(high=1.25), drift.COLD, target)
    assert found[drift.HOT]["headroom"] < 0 < found[drift.COLD]["headroom"]


def test_worst_is_found_in_either_order():
    first = {-40: {"drift": 3.0, "headroom": 0.2}, 125: {"drift": -4.0, "headroom": 0.1}}
    second = {125: {"drift": -4.0, "headroom": 0.1}, -40: {"drift": 3.0, "headroom": 0.2}}
    assert drift.worst(first) == drift.worst(second) == (125, 125)
    first = {-40: {"drift": -5.0, "headroom": 0.05}, 125: {"drift": 4.0, "headroom": 0.3}}
    second = {125: {"drift": 4.0, "headroom": 0.3}, -40: {"drift": -5.0, "headroom": 0.05}}
    assert drift.worst(first) == drift.worst(second) == (-40, -40)
    with pytest.raises(measure.MeasureError):
        drift.worst({})


def test_codes_that_miss_the_target_at_their_own_end_fail():
    curves = {temp: (LEVELS, curve(temp)) for temp in drift.TEMPERATURES}
    with pytest.raises(measure.MeasureError, match="do not reach 2000 MHz"):
        drift.budget(curves, windows(), drift.HOT, 2000e6)


# model hold

def hold_table(path, vdd=1.8, ratio=8, slip=False, vctrl=0.9):
    time = np.arange(0, 400e-9, 5e-12)
    reference = vdd * (np.sin(2 * np.pi * 100e6 * time - 1e-3) > 0)
    feedback_rate = 100e6 * (1.01 if slip else 1.0)
    feedback = vdd * (np.sin(2 * np.pi * feedback_rate * time - 1e-3) > 0)
    output = vdd * (np.sin(2 * np.pi * ratio * feedback_rate * time - 1.0) > 0)
    columns = {"time": time, "ref": reference, "fb": feedback, "clk_out": output, "vctrl": np.full_like(time, vctrl),
               "phase": ratio * feedback_rate * time}
    names = ["ref", "fb", "clk_out", "vctrl", "phase"]
    lines = [" ".join(["time", *names])] + [" ".join(f"{columns[name][index]:.9e}" for name in ["time", *names])
                                            for index in range(len(time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hold_judges_a_locked_table(tmp_path):
    found = drift.judge_hold(hold_table(tmp_path / "loop.txt", vctrl=1.234), 1.8, 8)
    assert found["locked"] == 1 and found["vctrl"] == pytest.approx(1.234, abs=1e-6)


def test_hold_judges_a_slipping_table(tmp_path):
    found = drift.judge_hold(hold_table(tmp_path / "loop.txt", slip=True), 1.8, 8)
    assert found["locked"] == 0 and found["period_error_pct"] == pytest.approx(1.0, rel=0.05)


def test_hold_without_a_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no simulation output"):
        drift.judge_hold(tmp_path / "loop.txt", 1.8, 8)


# command

def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="not set"):
        drift.drift(argparse.Namespace())


def test_end_fit_moves_only_the_top_point(monkeypatch):
    seen = {}

    def fake_fit(where, tuning_volts=None):
        seen.update(tuning_volts)
        return {"icp": 1.0}, {}

    saved = dict(drift.model.TUNING_VOLTS)
    monkeypatch.setattr(drift.model, "fit", fake_fit)
    assert drift.end_fit({}) == {"icp": 1.0}
    assert seen == saved | {"high": drift.TOP_POINT_V}
    assert drift.model.TUNING_VOLTS == saved


def table_parameters(high_departure):
    parameters = {"sens0": 0.4, "sens_step": -0.02, "sens_band_low": 3, "sens_band_high": 5}
    parameters |= {name: 0.0 for name in drift.model.table_names("low")}
    parameters |= {name: high_departure for name in drift.model.table_names("high")}
    return parameters


def test_held_sensitivity_reads_the_tables_of_its_band():
    # band 5 takes the high table alone, band 3 the low table alone
    parameters = table_parameters(0.05)
    assert drift.held_sensitivity(parameters, {"band": 5, "trim": 10}) == pytest.approx(0.4 - 0.2 + 0.05)
    assert drift.held_sensitivity(parameters, {"band": 3, "trim": 10}) == pytest.approx(0.4 - 0.2)
    assert drift.held_sensitivity(parameters, {"band": 4, "trim": 10}) == pytest.approx(0.4 - 0.2 + 0.025)


def test_held_sensitivity_without_its_tables_fails():
    parameters = table_parameters(0.0)
    del parameters[drift.model.table_names("high")[0]]
    with pytest.raises(KeyError):
        drift.held_sensitivity(parameters, {"band": 5, "trim": 10})
