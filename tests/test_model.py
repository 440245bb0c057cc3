import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from pllbench import charge, model
from pllbench.common import BenchError


@pytest.fixture
def parameters():
    values = model.defaults()
    values.update(sens0=0.4, sens_step=-0.02, pull=-0.005, pull_curve=0.0)
    return values


# parameters and numbers

def test_spice_numbers_keep_milli_apart_from_mega():
    assert model.spice_number("64u") == pytest.approx(64e-6)
    assert model.spice_number("885meg") == pytest.approx(885e6)
    assert model.spice_number("58m") == pytest.approx(0.058)
    assert model.spice_number("1.3k") == pytest.approx(1300)
    assert model.spice_number("-2e-10") == pytest.approx(-2e-10)


def test_garbled_number_fails():
    with pytest.raises(BenchError):
        model.spice_number("fast")


def test_defaults_hold_every_named_parameter():
    values = model.defaults()
    names = [f"f_{place}{band}" for place in ("low", "mid", "high") for band in range(8)]
    names += ["sens0", "sens_step", "pull", "icp", "rfilter", "c1", "c2", "drop1", "drop2", "drop3", "cvcp", "reset_delay"]
    assert not [name for name in names if name not in values]
    assert values["icp"] == pytest.approx(64e-6)
    assert values["rfilter"] == pytest.approx(9e3)
    assert values["c1"] == pytest.approx(50e-12)
    assert values["drop1"] > values["drop2"] > values["drop3"]


def test_model_without_parameter_line_fails(tmp_path):
    path = tmp_path / "pll_model.sp"
    path.write_text(".subckt pll_model ref fb vdd vss\n.ends\n")
    with pytest.raises(BenchError):
        model.defaults(path)
    with pytest.raises(BenchError):
        model.defaults(tmp_path / "missing.sp")


def test_written_parameters_read_back(parameters, tmp_path):
    path = tmp_path / "fitted.sp"
    model.write_parameters(parameters, path)
    found = dict(re.findall(r"(\w+)=(\S+)", path.read_text()))
    assert set(found) == set(parameters)
    assert all(float(found[name]) == pytest.approx(value, rel=1e-8) for name, value in parameters.items())


# the model's frequency

def test_curve_passes_its_points_and_continues_straight():
    volts, frequencies = (0.5, 0.85, 1.2), (400e6, 500e6, 560e6)
    for vctrl, frequency in zip(volts, frequencies):
        assert math.exp(model.curve_point(vctrl, volts, frequencies)) == pytest.approx(frequency, rel=1e-12)

    def slope(vctrl):
        return (model.curve_point(vctrl + 1e-6, volts, frequencies) - model.curve_point(vctrl - 1e-6, volts, frequencies)) / 2e-6

    for edge, outside in ((0.5, 0.3), (1.2, 1.5)):
        assert slope(outside) == pytest.approx(slope(edge - 1e-4 if edge > 1 else edge + 1e-4), rel=1e-3)
        assert slope(outside) == pytest.approx(slope(outside + 0.05), rel=1e-6)


def test_sensitivity_has_the_sign_of_the_code(parameters):
    def sensitivity(trim):
        low = model.model_frequency(parameters, 4, 0.9, trim, vdd=1.8 * 0.99)
        high = model.model_frequency(parameters, 4, 0.9, trim, vdd=1.8 * 1.01)
        return math.log(high / low) / math.log(1.01 / 0.99)
    assert sensitivity(0b00000) == pytest.approx(0.4, abs=1e-9)
    assert sensitivity(0b11111) == pytest.approx(0.4 - 0.02 * 31, abs=1e-9)


def tables(parameters, low, high, bands=(3, 5)):
    """parameters with departures low(code) and high(code) at the tables' codes, measured in bands."""
    values = dict(parameters, sens_band_low=bands[0], sens_band_high=bands[1])
    values |= {f"sens_low{code}": low(code) for code in model.LOW_CODES}
    values |= {f"sens_high{code}": high(code) for code in model.HIGH_CODES}
    return values


def test_default_tables_leave_the_line(parameters):
    for band in (0, 3, 4, 7):
        assert model.code_sensitivity(parameters, 12, band) == pytest.approx(0.4 - 0.02 * 12, abs=1e-12)


@pytest.mark.parametrize("band, weight", [(3, 0.0), (4, 0.5), (5, 1.0), (1, 0.0), (7, 1.0)])
def test_sensitivity_is_linear_in_band_between_the_tables(parameters, band, weight):
    values = tables(parameters, lambda code: 0.03, lambda code: -0.05)
    found = model.code_sensitivity(values, 16, band)
    assert found == pytest.approx(0.4 - 0.02 * 16 + 0.03 * (1 - weight) - 0.05 * weight, abs=1e-12)


def test_sensitivity_is_linear_in_code_between_table_codes(parameters):
    values = tables(parameters, lambda code: 0.0, lambda code: 0.06 if code >= 16 else 0.0)
    assert model.code_sensitivity(values, 15, 5) == pytest.approx(0.4 - 0.02 * 15, abs=1e-12)
    assert model.code_sensitivity(values, 15.5, 5) == pytest.approx(0.4 - 0.02 * 15.5 + 0.03, abs=1e-12)
    assert model.code_sensitivity(values, 19, 5) == pytest.approx(0.4 - 0.02 * 19 + 0.06, abs=1e-12)
    values = tables(parameters, lambda code: 0.01 * code, lambda code: 0.0)
    assert model.code_sensitivity(values, 10, 3) == pytest.approx(0.4 - 0.02 * 10 + 0.1, abs=1e-12)


def test_same_band_tables_take_the_low_one_there(parameters):
    values = tables(parameters, lambda code: 0.03, lambda code: -0.05, bands=(4, 4))
    assert model.code_sensitivity(values, 16, 4) == pytest.approx(0.4 - 0.32 + 0.03, abs=1e-12)
    assert model.code_sensitivity(values, 16, 5) == pytest.approx(0.4 - 0.32 - 0.05, abs=1e-12)


def test_module_tables_hold_the_table_codes():
    text = model.OSCILLATOR.read_text()
    for side in ("low", "high"):
        declared = re.findall(rf"parameter real (sens_{side}\d+) =", text)
        assert declared == model.table_names(side)
        assert set(model.table_names(side)) <= set(model.defaults())


def test_trim_pull_at_fixed_vctrl(parameters):
    ratio = model.model_frequency(parameters, 4, 0.9, 0b11111) / model.model_frequency(parameters, 4, 0.9, 0b00000)
    assert ratio == pytest.approx(math.exp(-0.005 * 31), rel=1e-9)


def test_lock_point_reaches_the_target(parameters):
    vlock = model.lock_vctrl(parameters, 4, 800e6)
    assert model.model_frequency(parameters, 4, vlock) == pytest.approx(800e6, rel=1e-9)
    with pytest.raises(BenchError):
        model.lock_vctrl(parameters, 0, 5e9)


@pytest.mark.parametrize("nearer", [3, 4])
def test_band_pick_takes_the_nearer_band_either_way(parameters, nearer):
    values = dict(parameters)
    for band in range(8):
        values[f"f_mid{band}"] = 300e6 * 1.5 ** band
    values["f_mid3"], values["f_mid4"] = (790e6, 900e6) if nearer == 3 else (700e6, 810e6)
    assert model.pick_band(values, 800e6) == nearer


@pytest.mark.parametrize("frequencies, band", [((700e6, 900e6), 5), ((760e6, 990e6), 4)])
def test_band_search_reaches_the_target_or_keeps_the_nearer_one_below(frequencies, band):
    at = {band: 300e6 * 1.3 ** band for band in range(8)} | dict(zip((4, 5), frequencies))
    assert model.searched_band(at.get, 800e6) == band


# fitting

@pytest.mark.parametrize("slope", [0.3, -0.15])
def test_sensitivity_fit_known_answer(slope):
    scales = (-0.01, 0.01)
    frequencies = [800e6 * (1 + scale) ** slope for scale in scales]
    assert model.fit_sensitivity(scales, frequencies) == pytest.approx(slope, rel=1e-9)


def test_sensitivity_fit_refuses_bad_input():
    with pytest.raises(BenchError):
        model.fit_sensitivity((0.01,), (800e6,))
    with pytest.raises(BenchError):
        model.fit_sensitivity((0.01, 0.01), (800e6, 801e6))
    with pytest.raises(BenchError):
        model.fit_sensitivity((-0.01, 0.01), (0.0, 801e6))


def test_trim_line_known_answer():
    codes = (0, 16, 31)
    assert model.fit_trim(codes, [0.43 - 0.02 * code for code in codes]) == pytest.approx((0.43, -0.02))
    with pytest.raises(BenchError):
        model.fit_trim((16, 16), (0.1, 0.1))


@pytest.mark.parametrize("steps, most", [({(15, 16): -0.065, (7, 8): -0.036}, (15, 16)),
                                         ({(15, 16): -0.036, (7, 8): -0.065}, (7, 8)),
                                         ({(23, 24): 0.07}, (23, 24))])
def test_carry_steps_known_answer_either_way(steps, most):
    codes = model.HIGH_CODES
    values, level = [], 0.4
    for previous, code in zip((None, *codes), codes):
        if previous is not None:
            level += steps.get((previous, code), -0.019 * (code - previous))
        values.append(level)
    found = model.carry_steps(codes, values)
    assert set(found) == set(model.CARRY_PAIRS)
    assert max(found, key=found.get) == most
    assert found[most] == pytest.approx(abs(steps[most]), abs=1e-12)
    assert found[(16, 17)] == pytest.approx(0.019, abs=1e-12)


@pytest.mark.parametrize("codes, values", [((0, 16, 31), (0.4, 0.1, -0.2)), ((0, 7, 8, 9), (0.4, 0.3, 0.2)),
                                           ((0, 6, 6, 7), (0.4, 0.3, 0.3, 0.2)), ((0, 6), (0.4,))])
def test_carry_steps_refuse_missing_or_garbled_codes(codes, values):
    with pytest.raises(BenchError):
        model.carry_steps(codes, values)


@pytest.mark.parametrize("zero, step, null", [(0.43, -0.02, 21.5), (0.2, -0.04, 5.0), (0.02, -0.1, 0.2)])
def test_null_of_a_line_known_answer(zero, step, null):
    codes = model.HIGH_CODES
    assert model.null_code(codes, [zero + step * code for code in codes]) == pytest.approx(null, abs=1e-9)


def test_null_is_interpolated_between_the_codes_about_it():
    assert model.null_code((0, 8, 16, 31), (0.3, 0.1, -0.3, -0.5)) == pytest.approx(10.0)
    assert model.null_code((0, 8, 16, 31), (0.3, 0.0, -0.3, -0.5)) == pytest.approx(8.0)


@pytest.mark.parametrize("codes, values", [((0, 16, 31), (0.3, 0.1, 0.05)), ((0, 16, 31), (-0.1, -0.2, -0.3)),
                                           ((0, 16, 16), (0.3, 0.1, -0.2)), ((0, 31, 16), (0.3, -0.2, 0.1)),
                                           ((0, 16, 31), (0.3, float("nan"), -0.2)), ((0, 16), (0.3, 0.1, -0.2))])
def test_null_refuses_missing_or_garbled_points(codes, values):
    with pytest.raises(BenchError):
        model.null_code(codes, values)


def test_departures_from_the_line():
    assert model.table_departures((0, 16, 31), (0.45, 0.1, -0.2), 0.43, -0.02) == pytest.approx([0.02, -0.01, -0.01])
    with pytest.raises(BenchError):
        model.table_departures((0, 16), (0.45, 0.1, -0.2), 0.43, -0.02)


def test_walk_holds_its_supply_and_waits_out_each_trim_change():
    segments = model.code_walk((31, 16, 0), lambda code: 0.72, -0.01)
    assert [segment.trim for segment in segments] == [31, 16, 0]
    assert [segment.vctrl for segment in segments] == [0.72] * 3
    assert [segment.scale for segment in segments] == [-0.01] * 3
    assert segments[0].stop == pytest.approx(model.START_SETTLE_S + model.WALK_WINDOW_S)
    assert segments[0].stop - segments[0].settle == pytest.approx(2e-9 + model.WALK_WINDOW_S)
    assert segments[2].stop - segments[1].stop == pytest.approx(model.TRIM_SETTLE_S + model.WALK_WINDOW_S)
    assert segments[2].settle == model.TRIM_SETTLE_S


def test_walk_deck_drives_its_inputs_at_the_supply(tmp_path):
    segments = model.code_walk((31, 16, 0), lambda code: 0.72, 0.01)
    deck = model.ring_deck({"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "vdd": 1.8}, 5, 16, segments)
    assert "vsup vdd 0 pwl(0 1.818 " in deck
    trim4 = re.search(r"^vtrim4 trim4 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    assert trim4[1] == "1.818" and trim4[-1] == "0"
    trim0 = re.search(r"^vtrim0 trim0 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    assert trim0[1] == "1.818" and trim0[-1] == "0" and "0" in trim0[3::2]
    assert re.search(r"^vband0 band0 0 1.818$", deck, re.MULTILINE)
    assert re.search(r"^vband1 band1 0 0$", deck, re.MULTILINE)


def test_ring_decks_take_klu(tmp_path):
    deck = model.ring_deck({"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "vdd": 1.8}, 5, 16,
                           model.tuning_segments())
    assert model.KLU in deck.splitlines()


def test_deck_on_a_fixed_supply_holds_its_inputs_level(tmp_path):
    segments = model.tuning_segments()
    deck = model.ring_deck({"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "vdd": 1.8}, 5, 16, segments)
    assert re.search(r"^vtrim4 trim4 0 1.8$", deck, re.MULTILINE)
    assert re.search(r"^vtrim0 trim0 0 0$", deck, re.MULTILINE)
    assert re.search(r"^vband2 band2 0 1.8$", deck, re.MULTILINE)


@pytest.mark.parametrize("slopes", [(0.3, -0.1), (-0.1, 0.3)])
def test_walked_sensitivities_known_answer(slopes):
    codes = (31, 0)
    low = [(800e6 * 0.99 ** slope, 1.74) for slope in slopes]
    high = [(800e6 * 1.01 ** slope, 1.78) for slope in slopes]
    found = model.walked_sensitivities(low, high, codes)
    for code, slope in zip(codes, slopes):
        assert found[code][0] == pytest.approx(slope, rel=1e-9)
        assert found[code][1] == pytest.approx(800e6, rel=1e-4)
        assert found[code][2] == pytest.approx(1.76)
    with pytest.raises(BenchError):
        model.walked_sensitivities(low[:-1], high, codes)


def test_pull_fit_known_answer():
    codes = (0, 16, 31)
    frequencies = [800e6 * math.exp(-0.005 * (code - 16) + 1e-4 * (code - 16) ** 2) for code in codes]
    assert model.fit_pull(codes, frequencies) == pytest.approx((-0.005, 1e-4), rel=1e-6)
    with pytest.raises(BenchError):
        model.fit_pull((0, 8, 31), frequencies)


def test_window_frequency_of_a_sine():
    time = np.arange(0, 40e-9, 5e-12)
    ring = np.sin(2 * np.pi * 800e6 * time + 0.3)
    assert model.window_frequency(time, ring, 10e-9, 30e-9) == pytest.approx(800e6, rel=1e-5)
    with pytest.raises(BenchError):
        model.window_frequency(time, ring, 10e-9, 11.5e-9)


def test_stepped_pwl_moves_at_segment_ends():
    segments = [model.Segment(10e-9, 0.5), model.Segment(20e-9, 0.85)]
    assert model.stepped_pwl(segments, lambda segment: segment.vctrl) == "pwl(0 0.5 1e-08 0.5 1.005e-08 0.85)"


# runs

def test_time_error_of_a_modulated_phase():
    frequency, amplitude, ripple = 800e6, 30e-12, 1e6
    time = np.arange(0, 4e-6, 100e-12)
    phase = frequency * (time + amplitude * np.sin(2 * np.pi * ripple * time))
    error = model.time_error(time, phase, 1e-6, 3e-6, frequency)
    assert np.sqrt(np.mean(error ** 2)) == pytest.approx(amplitude / math.sqrt(2), rel=0.01)


def test_time_error_refuses_bad_input():
    time = np.arange(0, 1e-6, 100e-12)
    with pytest.raises(BenchError):
        model.time_error(time, 800e6 * time, 0.5e-6, 2e-6, 800e6)
    with pytest.raises(BenchError):
        model.time_error(time, -800e6 * time, 0.1e-6, 0.9e-6, 800e6)


def test_closing_point_leads_the_second_feedback_edge():
    time = np.arange(0, 60e-9, 10e-12)
    fb = np.where((time % 10e-9) < 5e-9, 0.0, 1.8)
    pre, first, close = model.closing_point({"time": time, "fb": fb}, 1.8, 1e-9, 30e-9)
    assert first == pytest.approx(44e-9, abs=20e-12)
    assert close == pytest.approx(first - 3e-9)
    assert pre == pytest.approx(36e-9, abs=20e-12)
    with pytest.raises(BenchError):
        model.closing_point({"time": time, "fb": fb}, 1.8, 1e-9, 50e-9)


def test_missing_compiler_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError):
        model.compile_oscillator(tmp_path / "run")


def test_oscillator_module_follows_the_python_equation(parameters, tmp_path):
    assert shutil.which("ngspice") and shutil.which("openvaf"), "the model needs ngspice and openvaf"
    sensitivities = {}
    for trim in (0b00000, 0b11111):
        low = model.open_frequency(tmp_path / f"low{trim}", parameters, 4, 0.9, 1.8 * 0.99, trim=trim)
        high = model.open_frequency(tmp_path / f"high{trim}", parameters, 4, 0.9, 1.8 * 1.01, trim=trim)
        assert low == pytest.approx(model.model_frequency(parameters, 4, 0.9, trim, vdd=1.8 * 0.99), rel=1e-5)
        sensitivities[trim] = math.log(high / low) / math.log(1.01 / 0.99)
    assert sensitivities[0b00000] == pytest.approx(0.4, abs=0.002)
    assert sensitivities[0b11111] == pytest.approx(-0.22, abs=0.002)


def test_oscillator_module_follows_its_sensitivity_tables(parameters, tmp_path):
    assert shutil.which("ngspice") and shutil.which("openvaf"), "the model needs ngspice and openvaf"
    values = tables(parameters, lambda code: 0.002 * code, lambda code: 0.1 if code >= 16 else -0.05)
    for band, trim in ((4, 0b01111), (4, 0b10000), (3, 0b01010), (5, 0b00111)):
        low = model.open_frequency(tmp_path / f"low{band}{trim}", values, band, 0.9, 1.8 * 0.99, trim=trim)
        high = model.open_frequency(tmp_path / f"high{band}{trim}", values, band, 0.9, 1.8 * 1.01, trim=trim)
        found = math.log(high / low) / math.log(1.01 / 0.99)
        assert found == pytest.approx(model.code_sensitivity(values, trim, band), abs=0.002)


def test_final_code_reads_the_last_levels():
    table = {f"trim{index}": np.array([0.0, 1.8 * ((0b10110 >> index) & 1)]) for index in range(5)}
    assert model.final_code(table, "trim", 5, 1.8) == 0b10110
    table = {f"trim{index}": np.array([0.0, 1.8 * ((0b01101 >> index) & 1)]) for index in range(5)}
    assert model.final_code(table, "trim", 5, 1.8) == 0b01101


def stepped_ring(amplitude, tau, base=800e6, step=20e-9):
    """A ring whose ln f jumps by amplitude at step and decays with tau, and the response fitted to it."""
    time = np.arange(0, 60e-9, 1e-12)
    excess = np.where(time > step, amplitude * np.exp(-(time - step) / tau), 0.0)
    phase = np.cumsum(base * np.exp(excess)) * 1e-12
    return model.fast_response(time, np.sin(2 * np.pi * phase), step, 40e-9, base)


def test_fast_response_known_answer():
    amplitude, tau = 0.015, 3e-9
    found = stepped_ring(amplitude, tau)
    assert found[0] == pytest.approx(amplitude, rel=0.05)
    assert found[1] == pytest.approx(tau, rel=0.05)


def test_fast_response_of_a_response_within_two_periods():
    amplitude, tau = 0.015, 0.8e-9
    found = stepped_ring(amplitude, tau)
    assert found[0] * found[1] == pytest.approx(amplitude * tau, rel=0.2)
    assert found[1] == pytest.approx(tau, rel=0.5)


def test_fast_response_refuses_a_flat_ring():
    time = np.arange(0, 60e-9, 1e-12)
    with pytest.raises(BenchError):
        model.fast_response(time, np.sin(2 * np.pi * 800e6 * time), 20e-9, 40e-9, 800e6)


def test_step_response_of_a_decaying_error():
    times = np.arange(100) * 10e-9
    errors = 30e-12 + 900e-12 * np.exp(-times / 100e-9)
    found = model.step_response(times, errors, 0.0)
    assert found["peak_phase_error_ps"] == pytest.approx(900, rel=1e-3)
    assert found["static_phase_error_ps"] == pytest.approx(30, abs=0.5)
    assert found["settle_ns"] == pytest.approx(380, abs=10)


@pytest.mark.parametrize("settle, peak, expected", [(600, 900, 20), (520, 1200, 20), (480, 1000, 4), (500, 700, 30)])
def test_model_error_takes_the_larger_difference(settle, peak, expected):
    transistors = {"settle_ns": 500, "peak_phase_error_ps": 1000}
    found = model.model_error_pct({"settle_ns": settle, "peak_phase_error_ps": peak}, transistors)
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("high_first", [True, False])
def test_first_trip_picks_the_earlier_comparator(high_first):
    time = np.arange(0, 1e-6, 1e-9)
    early = np.where(time > 300e-9, 1.8, 0.0)
    late = np.where(time > 520e-9, 1.8, 0.0)
    high, low = (early, late) if high_first else (late, early)
    name, cycles = model.first_trip(time, high, low, 0.9, 100e-9)
    assert name == ("cmp_hi" if high_first else "cmp_lo")
    assert cycles == pytest.approx(20, abs=0.2)


def test_first_trip_without_trips_and_with_a_high_start():
    time = np.arange(0, 1e-6, 1e-9)
    quiet = np.zeros_like(time)
    assert model.first_trip(time, quiet, quiet, 0.9, 100e-9)[0] == "none"
    with pytest.raises(BenchError):
        model.first_trip(time, quiet + 1.8, quiet, 0.9, 100e-9)


def test_parameter_file_reads_over_the_defaults(tmp_path):
    path = tmp_path / "fitted.sp"
    path.write_text("* fitted\n.param icp=6.2e-05 sens0=0.5\n")
    values = model.read_parameters(path)
    assert values["icp"] == pytest.approx(62e-6)
    assert values["sens0"] == pytest.approx(0.5)
    assert values["c1"] == pytest.approx(50e-12)


@pytest.mark.parametrize("text", [".param icp=6.2e-05 speed=3\n", "icp=6.2e-05\n", ""])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "fitted.sp"
    path.write_text(text)
    with pytest.raises(BenchError):
        model.read_parameters(path)


@pytest.mark.parametrize("lag", [30e-12, -45e-12])
def test_static_phase_error_is_positive_when_fb_lags(lag):
    times = np.arange(40) * 10e-9
    errors = np.full(40, lag)
    errors[:5] = [1e-9, 0.6e-9, 0.3e-9, 0.2e-9, 0.15e-9]
    figures = model.step_response(times, errors, 0.0)
    assert figures["static_phase_error_ps"] == pytest.approx(lag * 1e12)
    assert figures["settle_ns"] == pytest.approx(50)


# pump charge per cycle

LAW = {"icp": 64e-6, "pulse_ratio": 0.9, "charge_offset": -0.4e-15, "charge_excess": 2.5e-15, "charge_centre": 6e-12,
       "charge_width": 35e-12}


def test_small_signal_gain_of_the_law():
    gain, balance = model.charge_gain(LAW)
    assert abs(model.charge_law(LAW, balance)) < 1e-22
    step = 0.01e-12
    numeric = (model.charge_law(LAW, balance + step) - model.charge_law(LAW, balance - step)) / (2 * step)
    assert gain == pytest.approx(numeric, rel=1e-4)
    assert 0.9 * 64e-6 + 2.5e-15 / 35e-12 * 0.9 < gain < 0.9 * 64e-6 + 2.5e-15 / 35e-12
    linear = LAW | {"charge_excess": 0.0, "charge_offset": 64e-6 * 5e-12}
    assert model.charge_gain(linear) == pytest.approx((0.9 * 64e-6, -5e-12 / 0.9), rel=1e-6)


def test_small_signal_gain_needs_a_zero_crossing():
    with pytest.raises(BenchError):
        model.charge_gain(LAW | {"charge_offset": 1e-12})


def test_cycle_charges_of_a_known_current():
    period = 10e-9
    time = np.arange(0, 50e-9, 1e-12)
    edges = 3e-9 + period * np.arange(4)
    current = np.where((time % period > 3e-9) & (time % period < 3.2e-9), 50e-6, 0.0) * (1 + (time // period))
    found = charge.cycle_charges(time, current, edges, 3)
    assert found == pytest.approx([10e-15, 20e-15, 30e-15], rel=0.02)
    with pytest.raises(BenchError):
        charge.cycle_charges(time, current, edges, 5)


def test_charge_wave_places_fb_at_each_lead():
    wave = charge.charge_wave([0, 25, -40], 2e-9)
    points = [float(value) for value in wave[4:-1].split()[0::2]]
    levels = wave[4:-1].split()[1::2]
    rises = [time for time, level, after in zip(points, levels, levels[1:]) if level == "0" and after == "{vdd}"]
    assert rises == pytest.approx([2e-9, 12.025e-9, 21.96e-9])


@pytest.mark.parametrize("lead", [60e-12, -45e-12])
def test_pump_charge_subcircuit_follows_the_law(lead, tmp_path):
    assert shutil.which("ngspice"), "the model needs ngspice"
    up_start, down_start = (1e-9, 1e-9 + lead) if lead > 0 else (1e-9 - lead, 1e-9)
    settings = " ".join(f"{name}={value:.9g}" for name, value in LAW.items())
    deck = "\n".join([
        "* pump charge law",
        f'.include "{model.MODEL}"',
        "vdd vdd 0 1.8",
        f"vup up_a 0 pulse(0 1 {up_start:.12g} 1p 1p {200e-12 + max(lead, 0):.12g} 10n)",
        f"vdn dn_a 0 pulse(0 1 {down_start:.12g} 1p 1p {200e-12 + max(-lead, 0):.12g} 10n)",
        "vcp vcp 0 0.85",
        f"xpump up_a dn_a vcp vdd 0 pump_charge {settings} overlap=201p",
        ".tran 1p 20n 0 5p",
        ".control", "run", "meas tran charge integ i(vcp) from=10n to=20n", ".endc", ".end"]) + "\n"
    (tmp_path / "law.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "law.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^charge\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert found, done.stdout[-400:]
    assert float(found.group(1)) == pytest.approx(model.charge_law(LAW, lead), rel=0.01)


def test_charge_sequence_holds_each_lead_and_reads_its_last_cycle():
    sequence, read = charge.charge_sequence((500, -20))
    assert sequence == [0] * charge.SETTLE_CYCLES + [500] * charge.HOLD_CYCLES + [-20] * charge.HOLD_CYCLES
    assert [sequence[index] for index in read] == [500, -20]
    assert read[-1] == len(sequence) - 1
    assert read[0] == charge.SETTLE_CYCLES + charge.HOLD_CYCLES - 1


def test_final_control_averages_the_last_cycles():
    time = np.arange(0, 400e-9, 10e-12)
    reference = 0.9 + 0.9 * np.sin(2 * np.pi * 100e6 * time - np.pi / 2 + 0.1)
    control = 0.80 + 0.05 * np.exp(-time / 40e-9) + 0.01 * np.sin(2 * np.pi * 100e6 * time)
    assert model.final_control(time, reference, control, 0.9) == pytest.approx(0.80, abs=2e-4)
    with pytest.raises(BenchError):
        model.final_control(time[:3000], reference[:3000], control[:3000], 0.9)


@pytest.mark.parametrize("preset, final", [(0.854, 0.847), (0.716, 0.720)])
def test_matched_preset_keeps_the_transistors_offset(parameters, preset, final):
    band = model.pick_band(parameters, 800e6)
    found = model.matched_preset(parameters, band, 800e6, preset, final)
    assert found - model.lock_vctrl(parameters, band, 800e6) == pytest.approx(preset - final, abs=1e-9)


# band and control voltage of the trim walks

WALK_NULLS = {3: 14, 4: 12, 5: 10}
WALK_MIDDLES = {band: 300e6 * 1.3 ** band for band in range(8)} | {3: 600e6, 4: 700e6, 5: 900e6}


def fake_ring(pull, nulls, shift=0.0):
    """A ring whose ln f is linear in vctrl and code, with its null at nulls[band] + shift (0.85 V - vctrl)."""
    calls = []

    def ring_segments(where, name, band, segments, trim=0b10000, step=10e-12):
        calls.append((name, band, [segment.vctrl for segment in segments]))
        found = []
        for segment in segments:
            code = trim if segment.trim is None else segment.trim
            frequency = WALK_MIDDLES[band] * math.exp(0.6 * (segment.vctrl - 0.85) + pull * (code - 16))
            null = nulls.get(band, 16) + shift * (0.85 - segment.vctrl)
            frequency *= (1 + segment.scale) ** (0.02 * (null - code))
            found.append((frequency, 1.7 * (1 + segment.scale)))
        return found, 1.0, None

    return ring_segments, calls


def fitted_walks(monkeypatch, tmp_path, pull, nulls=WALK_NULLS, shift=0.0):
    ring_segments, calls = fake_ring(pull, nulls, shift)
    monkeypatch.setattr(model, "ring_segments", ring_segments)
    monkeypatch.setattr(model, "pump_current", lambda where, direction: (50e-6 if direction == "up" else -50e-6, 1.0))
    monkeypatch.setattr(model, "linear_pump", lambda where, vlock, icp, *leads: ({}, {}))
    monkeypatch.setattr(model, "supply_response", lambda *arguments: {"sens_fast": 0.1, "sens_tau": 1e-9, "drop1": 0.2, "drop3": 0.05})
    parameters, figures = model.fit({"vdd": 1.8, "folder": tmp_path})
    return parameters, figures, {name: (band, vctrls) for name, band, vctrls in calls if "_walk_" in name or "_first_" in name}


def test_walks_stay_in_the_first_band_where_the_search_agrees(monkeypatch, tmp_path):
    parameters, figures, walks = fitted_walks(monkeypatch, tmp_path, pull=0.0)
    assert sorted(walks) == ["fit_first_high_down", "fit_first_high_up", "fit_first_low_down", "fit_first_low_up",
                             "fit_walk_high_down", "fit_walk_high_up", "fit_walk_low_down", "fit_walk_low_up"]
    assert len(walks["fit_first_high_up"][1]) == len(model.FIRST_CODES)
    assert len(walks["fit_walk_high_up"][1]) == len(model.HIGH_CODES)
    assert (figures["fit_band_800_first"], figures["fit_band_800"]) == (5, 5)
    assert (figures["fit_band_600_first"], figures["fit_band_600"]) == (3, 3)
    assert figures["fit_null_800_code"] == pytest.approx(10) and figures["fit_null_800_first_code"] == pytest.approx(10)
    assert figures["fit_null_600_code"] == pytest.approx(14)
    assert (parameters["sens_band_low"], parameters["sens_band_high"]) == (3, 5)
    assert parameters["pull"] == pytest.approx(0.0, abs=1e-5)


def test_walks_again_in_the_band_where_the_loop_locks(monkeypatch, tmp_path):
    parameters, figures, walks = fitted_walks(monkeypatch, tmp_path, pull=-0.01)
    assert walks["fit_first_high_up"][0] == 5 and walks["fit_walk_high_up"][0] == 4
    assert (figures["fit_band_800_first"], figures["fit_band_800"]) == (5, 4)
    assert figures["fit_null_800_first_code"] == pytest.approx(10)
    assert figures["fit_null_800_code"] == pytest.approx(12)
    assert (figures["fit_band_600_first"], figures["fit_band_600"]) == (3, 3)
    assert parameters["sens_band_high"] == 4
    assert parameters["pull"] == pytest.approx(-0.01, rel=1e-3)
    assert model.code_sensitivity(parameters, 12, 4) == pytest.approx(0.0, abs=1e-6)
    assert model.code_sensitivity(parameters, 11, 4) == pytest.approx(0.02, rel=1e-3)


def test_tables_are_walked_at_each_codes_lock_point(monkeypatch, tmp_path):
    """The null moves with vctrl, as at ss_hot, so the first walk at one vctrl misplaces it, and the table walk
    puts every code at the vctrl where the loop runs at 800 MHz with it."""
    parameters, figures, walks = fitted_walks(monkeypatch, tmp_path, pull=-0.01, nulls={4: 4, 5: 4}, shift=20.0)
    band, vctrls = walks["fit_walk_high_up"]
    codes = sorted(model.HIGH_CODES, reverse=True)
    for code, vctrl in zip(codes, vctrls):
        expected = 0.85 + (math.log(800e6 / WALK_MIDDLES[band]) + 0.01 * (code - 16)) / 0.6
        assert vctrl == pytest.approx(min(max(expected, 0.5), 1.2), abs=1e-4)
    assert walks["fit_walk_high_down"][1] == vctrls
    assert len(set(walks["fit_first_high_up"][1])) == 1
    # the null where 4 + 20 (0.85 - vctrl(code)) = code, vctrl(code) linear in code
    at_zero = 0.85 + (math.log(800e6 / WALK_MIDDLES[band]) - 0.16) / 0.6
    null = (4 + 20 * (0.85 - at_zero)) / (1 + 20 * 0.01 / 0.6)
    assert figures["fit_null_800_code"] == pytest.approx(null, abs=1e-3)
    assert figures["fit_null_800_code"] != pytest.approx(figures["fit_null_800_first_code"], abs=0.5)
    ending = model.ending_code(figures["fit_null_800_first_code"])
    expected = 0.85 + (math.log(800e6 / WALK_MIDDLES[band]) + 0.01 * (ending - 16)) / 0.6
    assert figures["fit_walk_vctrl_800_v"] == pytest.approx(expected, abs=1e-4)


def test_walk_vctrl_is_the_lock_point_held_in_the_fitted_span(parameters):
    band = 4
    slowest = model.model_frequency(parameters, band, parameters["v_low"], 12)
    fastest = model.model_frequency(parameters, band, parameters["v_high"], 12)
    assert model.walk_vctrl(parameters, band, slowest * 0.9, 12) == parameters["v_low"]
    assert model.walk_vctrl(parameters, band, fastest * 1.1, 12) == parameters["v_high"]
    middle = (slowest * fastest) ** 0.5
    assert model.model_frequency(parameters, band, model.walk_vctrl(parameters, band, middle, 12), 12) == pytest.approx(middle, rel=1e-9)


def test_walk_without_a_null_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="no null"):
        fitted_walks(monkeypatch, tmp_path, pull=-0.01, nulls={3: 14, 4: 12, 5: 40})


def test_ending_code_is_the_rounded_null_within_the_codes():
    assert [model.ending_code(null) for null in (-0.4, 10.26, 11.6, 33.0)] == [0, 10, 12, 31]


def test_the_full_fit_charge_run_reads_only_the_leads_that_the_model_takes(monkeypatch):
    asked = {}

    def gains(where, vlock, leads_ps, gain_leads_ps):
        asked.update(leads=leads_ps, gain_leads=gain_leads_ps)
        return {"charge_icp_ua": 60.0, "charge_zero_lead_fc": 0.1, "charge_gain_min": 1.0, "charge_gain_max": 1.0,
                "charge_cpu_s": 1.0}

    monkeypatch.setattr(model.charge, "gains", gains)
    law, _ = model.linear_pump({}, 0.9, 63e-6, model.FIT_CHARGE_LEADS_PS, (20,))
    assert set(asked["leads"]) == {0, 20, -20, 1000, -1000} and asked["gain_leads"] == (20,)
    assert law["pulse_ratio"] == pytest.approx(60 / 63)
    # the loop bench's fit keeps every lead
    model.linear_pump({}, 0.9, 63e-6)
    assert asked["leads"] == model.charge.LEADS_PS
