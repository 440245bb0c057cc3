import argparse
import math
import os
import re
import stat
import sys

import numpy as np
import pytest

import measure
from pllbench import calibration
from pllbench.common import BenchError

VDD = 1.8


def clock_wave(frequency, stop, step=5e-12, vdd=VDD):
    time = np.arange(0, stop, step)
    return time, vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time))


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def where(folder):
    return {"header": folder / "header.spice", "netlist": folder / "cells.spice", "folder": folder, "vdd": VDD,
            "corner": "tt", "temp": 27.0, "seed": 1}


# frequency and sensitivity

def test_fitted_frequency_of_known_edges():
    edges = 3e-9 + np.arange(40) / 800e6 + 1e-13 * np.sin(np.arange(40))
    assert calibration.fitted_frequency(edges) == pytest.approx(800e6, rel=1e-5)


def test_fitted_frequency_needs_edges():
    with pytest.raises(BenchError):
        calibration.fitted_frequency(np.arange(3) / 800e6)


@pytest.mark.parametrize("signed", [0.43, -0.18, 0.02])
def test_sensitivity_keeps_size_and_sign(signed):
    supplies = [0.99, 1.0, 1.01]
    frequencies = [800e6 * (1 + signed * (supply - 1)) for supply in supplies]
    assert calibration.sensitivity(supplies, frequencies) == pytest.approx(signed, abs=1e-6)


def test_sensitivity_does_not_depend_on_the_order_of_points():
    supplies = [1.01, 0.99, 1.0]
    frequencies = [600e6 * (1 + 0.3 * (supply - 1)) for supply in supplies]
    assert calibration.sensitivity(supplies, frequencies) == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("supplies, frequencies", [
    ([1.0], [800e6]),
    ([1.0, 1.0, 1.0], [799e6, 800e6, 801e6]),
    ([0.99, 1.0, 1.01], [799e6, 800e6]),
    ([0.99, 1.0, 1.01], [799e6, 0.0, 801e6]),
    ([0.99, 1.0, 1.01], [799e6, float("nan"), 801e6]),
])
def test_sensitivity_refuses_incomplete_points(supplies, frequencies):
    with pytest.raises(BenchError):
        calibration.sensitivity(supplies, frequencies)


# open-loop tables

def test_open_loop_table_gives_frequency_and_vddr(tmp_path):
    time, clock = clock_wave(812.5e6, 55e-9)
    write_table(tmp_path / "open.txt", {"time": time, "clk_out": clock, "vddr": np.full(len(time), 1.7625)})
    frequency, vddr = calibration.read_open_loop(tmp_path / "open.txt", VDD)
    assert frequency == pytest.approx(812.5e6, rel=1e-5)
    assert vddr == pytest.approx(1.7625, abs=1e-6)


def test_a_band_probe_reads_a_slow_band_from_few_edges(tmp_path):
    # 250 MHz gives five edges after the settling time in a 35 ns run: enough for a band probe, not for a measurement
    time, clock = clock_wave(250e6, calibration.SETTLE_S + calibration.SEARCH_MEASURE_S)
    write_table(tmp_path / "open.txt", {"time": time, "clk_out": clock, "vddr": np.full(len(time), 1.7)})
    frequency, _ = calibration.read_open_loop(tmp_path / "open.txt", VDD, calibration.SEARCH_EDGES)
    assert frequency == pytest.approx(250e6, rel=1e-3)
    with pytest.raises(BenchError, match="fewer than the 8"):
        calibration.read_open_loop(tmp_path / "open.txt", VDD)


def test_open_loop_table_without_a_running_ring_fails(tmp_path):
    time = np.arange(0, 55e-9, 5e-12)
    write_table(tmp_path / "open.txt", {"time": time, "clk_out": np.zeros(len(time)), "vddr": np.full(len(time), 1.76)})
    with pytest.raises(BenchError):
        calibration.read_open_loop(tmp_path / "open.txt", VDD)


def test_missing_or_garbled_open_loop_tables_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        calibration.read_open_loop(tmp_path / "open.txt", VDD)
    time, clock = clock_wave(800e6, 55e-9)
    write_table(tmp_path / "open.txt", {"time": time, "clk_out": clock})
    with pytest.raises(measure.MeasureError):
        calibration.read_open_loop(tmp_path / "open.txt", VDD)
    text = (tmp_path / "open.txt").read_text().replace("\n5.0", "\n5.0x", 1)
    (tmp_path / "open.txt").write_text(text.replace("clk_out", "clk_out vddr"))
    with pytest.raises(measure.MeasureError):
        calibration.read_open_loop(tmp_path / "open.txt", VDD)


# search for the null

@pytest.mark.parametrize("null, code", [(12.5, 12), (8.2, 8), (40, 31), (-3, 0), (0.5, 0), (30.5, 30)])
def test_successive_search_keeps_the_last_under_compensated_code(null, code):
    assert calibration.successive_search(lambda trial: trial < null) == code


def test_successive_search_tries_five_codes_from_the_top():
    trials = []
    calibration.successive_search(lambda trial: trials.append(trial) or trial < 9)
    assert trials == [0b10000, 0b01000, 0b01100, 0b01010, 0b01001]


# half-measurements

def comparators(hi_at, lo_at, stop=400e-9):
    time = np.arange(0, stop, 25e-12)
    high = np.where(time >= hi_at, VDD, 0.0) if hi_at else np.zeros(len(time))
    low = np.where(time >= lo_at, VDD, 0.0) if lo_at else np.zeros(len(time))
    return time, high, low


@pytest.mark.parametrize("hi_at, lo_at, sign", [(130e-9, 210e-9, 1), (210e-9, 130e-9, -1), (130e-9, None, 1), (None, 130e-9, -1)])
def test_first_trip_names_the_earlier_comparator(hi_at, lo_at, sign):
    time, high, low = comparators(hi_at, lo_at)
    found, moment = calibration.first_trip(time, high, low, VDD / 2, 100e-9, 390e-9)
    assert found == sign
    assert moment == pytest.approx(130e-9, abs=30e-12)


def test_first_trip_after_the_watch_is_a_timeout():
    time, high, low = comparators(395e-9, None)
    assert calibration.first_trip(time, high, low, VDD / 2, 100e-9, 390e-9) == (0, None)


def test_comparator_high_before_the_watch_fails():
    time, high, low = comparators(50e-9, None)
    with pytest.raises(BenchError):
        calibration.first_trip(time, high, low, VDD / 2, 100e-9, 390e-9)


def test_expected_trips_follow_the_decision_rule():
    # under-compensated: cmp_hi on the step down and cmp_lo on the step up
    assert calibration.expected_trip(-1, under=True) == 1
    assert calibration.expected_trip(1, under=True) == -1
    assert calibration.expected_trip(-1, under=False) == -1
    assert calibration.expected_trip(1, under=False) == 1


def pwl_times(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def change(pairs, rising):
    """Time at which a pwl first moves up (rising) or down after its start."""
    for (time, level), (_, following) in zip(pairs, pairs[1:]):
        if (following > level) if rising else (following < level):
            return time
    raise AssertionError("no such change")


@pytest.mark.parametrize("step, before, after", [(-1, 3, 1), (1, 1, 3)])
def test_half_deck_sequence(tmp_path, step, before, after):
    point = {"ratio": 8, "band": 5, "trim": 0, "supply": before, "vctrl": 0.9}
    start = (31e-9, 40e-9, 37e-9)
    deck, times = calibration.half_deck(where(tmp_path), point, start, step, watch=64)
    released, end = times["released"], times["end"]
    loop = pwl_times(deck, "vloop")
    reset = pwl_times(deck, "vreset")
    opened = change(loop[2:], rising=False)
    closed = change(reset[3:], rising=True)
    moved = change(pwl_times(deck, "vsel_after"), rising=True)
    dropped = change(pwl_times(deck, "vsel_before"), rising=False)
    assert f"vsel_after sel{after} " in deck and f"vsel_before sel{before} " in deck
    period = 1e-8
    assert times["opened"] == pytest.approx(opened)
    assert (opened - 40e-9) / period % 1 == pytest.approx(0.5 + calibration.LOGIC_DELAY / period)
    assert closed == pytest.approx(opened + period)
    assert closed <= moved < dropped
    assert released == pytest.approx(moved + 2 * period)
    assert change(reset[5:], rising=False) == pytest.approx(released)
    assert end == pytest.approx(released + 64 * period)



# reading a half and its sign

HALF_POINT = {"ratio": 8, "band": 5, "trim": 0, "supply": 3, "vctrl": 0.9}
HALF_START = (31e-9, 40e-9, 37e-9)


def pulse_train(time, first, period=1e-8, rise=100e-12):
    phase = np.mod(time - first, period)
    return VDD * np.clip(phase / rise, 0, 1) * (phase < period / 2)


def half_table(path, times, hi_cycles, lo_cycles, lead=50e-12, vctrl=0.9, stop=None):
    """A half's table with fb leading ref by lead and each comparator rising the given reference cycles after release."""
    time = np.arange(0, stop or times["released"] + 100e-9, 25e-12)
    columns = {"time": time, "ref": pulse_train(time, HALF_START[1]), "fb": pulse_train(time, HALF_START[1] - lead)}
    for name, cycles in (("cmp_hi", hi_cycles), ("cmp_lo", lo_cycles)):
        columns[name] = np.zeros(len(time)) if cycles is None else np.where(time >= times["released"] + cycles * 1e-8, VDD, 0.0)
    columns |= {"vctrl": np.full(len(time), vctrl), "vcp": np.full(len(time), vctrl), "vddr": np.full(len(time), 1.76)}
    write_table(path, columns)
    return path


def half_times(tmp_path):
    return calibration.half_deck(where(tmp_path), HALF_POINT, HALF_START, -1, watch=64)[1]


@pytest.mark.parametrize("hi_cycles, lo_cycles, trip", [(3.5, 7.0, 1), (7.0, 3.5, -1), (3.5, None, 1), (None, 3.5, -1)])
def test_half_reads_the_earlier_comparator_and_the_lock_phase(tmp_path, hi_cycles, lo_cycles, trip):
    times = half_times(tmp_path)
    path = half_table(tmp_path / "half.txt", times, hi_cycles, lo_cycles)
    sign, cycles, lag = calibration.read_half(path, HALF_POINT, HALF_START, times, VDD)
    assert sign == trip
    assert cycles == pytest.approx(3.5, abs=0.01)
    assert lag == pytest.approx(-50e-12, abs=1e-12)


def test_half_without_a_trip_is_a_timeout_of_the_whole_watch(tmp_path):
    times = half_times(tmp_path)
    path = half_table(tmp_path / "half.txt", times, None, None, stop=times["end"] + 1e-9)
    assert calibration.read_half(path, HALF_POINT, HALF_START, times, VDD)[:2] == (0, pytest.approx(64))


@pytest.mark.parametrize("step, trip, signed, match", [
    (-1, 1, 0.33, 1), (-1, 1, -0.22, 0), (-1, -1, -0.22, 1), (-1, -1, 0.33, 0),
    (1, -1, 0.33, 1), (1, 1, -0.22, 1), (1, 1, 0.33, 0), (-1, 0, 0.33, 0), (-1, 0, -0.22, 0), (-1, 1, 0.0, 0)])
def test_sign_match_follows_the_decision_rule(step, trip, signed, match):
    assert calibration.sign_match(step, trip, signed) == match


def test_missing_or_garbled_half_tables_fail(tmp_path):
    times = half_times(tmp_path)
    with pytest.raises(measure.MeasureError):
        calibration.read_half(tmp_path / "half.txt", HALF_POINT, HALF_START, times, VDD)
    path = half_table(tmp_path / "half.txt", times, 3.5, None)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace(" cmp_lo", "")] + [" ".join(line.split()[:3] + line.split()[4:]) for line in lines[1:]]))
    with pytest.raises(measure.MeasureError):
        calibration.read_half(path, HALF_POINT, HALF_START, times, VDD)
    path = half_table(tmp_path / "half.txt", times, 3.5, None)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace(" ", " garbled ", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        calibration.read_half(path, HALF_POINT, HALF_START, times, VDD)


@pytest.mark.parametrize("change", ["vctrl", "short", "early"])
def test_half_from_the_wrong_start_fails(tmp_path, change):
    times = half_times(tmp_path)
    if change == "vctrl":
        path = half_table(tmp_path / "half.txt", times, 3.5, None, vctrl=0.95)
    elif change == "short":
        path = half_table(tmp_path / "half.txt", times, 3.5, None, stop=times["released"] - 5e-9)
    else:
        path = half_table(tmp_path / "half.txt", times, -2.0, None)
    with pytest.raises(BenchError):
        calibration.read_half(path, HALF_POINT, HALF_START, times, VDD)


# the whole chain on a stand-in ngspice

FAKE_NGSPICE = r'''#!{python}
import re, sys
import numpy as np
deck = open(sys.argv[-1]).read()
vdd = float(re.search(r"alter vsup dc=([0-9.e+-]+)", deck).group(1))
hold = re.search(r"^vhold \S+ 0 ([0-9.e+-]+)", deck, re.M)
vctrl = float(re.search(r"^vtune \S+ 0 ([0-9.e+-]+)", deck, re.M).group(1))
band = sum(int(float(re.search(rf"^vband{{b}} band{{b}} 0 (\S+)", deck, re.M).group(1)) > 0) << b for b in range(3))
trim = sum(int(float(re.search(rf"^vtrim{{b}} trim{{b}} 0 (\S+)", deck, re.M).group(1)) > 0) << b for b in range(5))
vddr = float(hold.group(1)) if hold else vdd - 0.04
ring = {ring} + {slope} * (trim - 16)
frequency = {base} * 1.2 ** band * np.exp(0.42 * (vctrl - 0.85)) * (1 + ring * (vddr / 1.76 - 1) + {bias} * (vdd / 1.8 - 1))
time = np.arange(0, 55e-9, 5e-12)
clock = vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time))
with open("open.txt", "w") as stream:
    stream.write("time clk_out vddr\n")
    for row in zip(time, clock, np.full(len(time), vddr)):
        stream.write(" ".join(f"{{value:.12e}}" for value in row) + "\n")
print("Note: fake")
'''


@pytest.fixture
def fake_core(tmp_path, monkeypatch):
    def make(ring, bias, base=500e6, slope=0.0):
        binaries = tmp_path / "bin"
        binaries.mkdir(exist_ok=True)
        path = binaries / "ngspice"
        path.write_text(FAKE_NGSPICE.format(python=sys.executable, ring=ring, bias=bias, base=base, slope=slope))
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
        (tmp_path / "header.spice").write_text("* header\n")
        (tmp_path / "cells.spice").write_text("* cells\n")
        return calibration.Core(where(tmp_path), 2)
    return make


@pytest.mark.parametrize("ring, bias", [(0.43, 0.0), (-0.18, 0.05), (0.08, -0.03)])
def test_known_supply_paths_give_known_sensitivities(fake_core, ring, bias):
    core = fake_core(ring, bias)
    point, frequency = core.lock_point(8, 0b10000)
    assert frequency == pytest.approx(800e6, rel=calibration.FREQUENCY_TOLERANCE)
    assert calibration.CONTROL_WINDOW[0] <= point["vctrl"] <= calibration.CONTROL_WINDOW[1]
    signed, _, vddr = core.sensitivity(point)
    # vddr follows vdd less a fixed 40 mV drop, so the ring sees a slightly larger relative step
    assert signed == pytest.approx(ring * VDD / 1.76 + bias, abs=2e-3)
    vdd_only, _, _ = core.sensitivity(point, hold=vddr)
    assert vdd_only == pytest.approx(bias, abs=2e-3)


@pytest.mark.parametrize("base, ratio, band", [(520e6, 8, 2), (500e6, 8, 3), (520e6, 6, 1), (470e6, 6, 1), (430e6, 6, 2)])
def test_band_search_keeps_the_nearer_band(fake_core, base, ratio, band):
    middle = base * math.exp(0.42 * (calibration.VMID_SHARE * VDD - 0.85))
    nearest = min(range(8), key=lambda candidate: abs(math.log(ratio * 100e6 / (middle * 1.2 ** candidate))))
    assert nearest == band
    assert fake_core(0.0, 0.0, base).find_band(ratio, 0b10000, 2) == band


def fake_parameters(base, sens0=0.3):
    """Model parameters whose frequency at nominal supply follows the stand-in core of base."""
    volts = {"low": 0.5, "mid": 0.85, "high": 1.2}
    parameters = {"vdd_ref": VDD, "vddr_ref": VDD - 0.04, "drop1": 0.02, "drop2": 0.04, "drop3": 0.06,
                  "pull": 0.0, "pull_curve": 0.0, "sens0": sens0, "sens_step": 0.0, "sens_vdd": 0.0,
                  "sens_band_low": 3, "sens_band_high": 5}
    parameters |= {name: 0.0 for side in ("low", "high") for name in calibration.model.table_names(side)}
    parameters |= {f"v_{place}": volt for place, volt in volts.items()}
    parameters |= {f"f_{place}{band}": base * 1.2 ** band * math.exp(0.42 * (volt - 0.85))
                   for place, volt in volts.items() for band in range(8)}
    return parameters


@pytest.mark.parametrize("error", [1.0, 1.03, 0.97])
def test_lock_point_starts_from_the_model(fake_core, error):
    core = fake_core(0.1, 0.0)
    core.parameters = fake_parameters(500e6 * error)
    point, frequency = core.lock_point(8, 0b10000)
    assert frequency == pytest.approx(800e6, rel=calibration.FREQUENCY_TOLERANCE)
    assert calibration.CONTROL_WINDOW[0] <= point["vctrl"] <= calibration.CONTROL_WINDOW[1]
    # the band is the one that the logic's search rule keeps on the model, which a 3% error may move by one
    assert point["band"] == core.model_start(8, 0b10000, 2, None)[0]
    if error == 1.0:
        assert point["band"] == fake_core(0.1, 0.0).find_band(8, 0b10000, 2)
    # the model's band and vctrl leave at most the secant's steps on the transistors, with no band search there
    assert len(core.done) <= (1 if error == 1.0 else 3)


def test_lock_point_falls_back_to_the_transistors_when_the_model_is_far_off(fake_core):
    core = fake_core(0.1, 0.0)
    # two bands off: the model's band needs vctrl outside the window on the transistors
    core.parameters = fake_parameters(500e6 * 1.2 ** 2)
    point, frequency = core.lock_point(8, 0b10000)
    assert frequency == pytest.approx(800e6, rel=calibration.FREQUENCY_TOLERANCE)
    assert point["band"] == fake_core(0.1, 0.0).find_band(8, 0b10000, 2)


def test_a_failed_run_fails_the_bench(tmp_path, monkeypatch):
    binaries = tmp_path / "bin"
    binaries.mkdir()
    path = binaries / "ngspice"
    path.write_text("#!/bin/sh\necho 'Error: unknown subckt: xcore pll_core'\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    core = calibration.Core(where(tmp_path), 1)
    with pytest.raises(BenchError):
        core.lock_point(8, 0b10000)


class StandInCore:
    """Lock points and halves that record what they were asked for."""

    def __init__(self, trips):
        self.trips = trips
        self.supplies = {}

    def lock_point(self, ratio, trim, supply=2, band=None, tolerance=None):
        return {"ratio": ratio, "trim": trim, "supply": supply, "band": 4, "vctrl": 0.8 + 0.01 * supply}, ratio * 100e6

    def sensitivity(self, point):
        raise AssertionError("the sign was given")


@pytest.mark.parametrize("signed, trips, agrees", [(0.3, {-1: 1, 1: -1}, 1), (-0.2, {-1: -1, 1: 1}, 1),
                                                   (-0.2, {-1: -1, 1: -1}, 0), (0.3, {-1: 0, 1: -1}, 0)])
def test_each_half_locks_on_the_supply_before_its_step(monkeypatch, signed, trips, agrees):
    core = StandInCore(trips)

    def half(core, point, step, watch, *options):
        core.supplies[step] = point["supply"]
        return trips[step], 2.5, -40e-12

    monkeypatch.setattr(calibration, "half_measurement", half)
    figures = calibration.half_figures(core, 0b11111, signed=signed)
    assert core.supplies == {-1: 3, 1: 1}
    assert figures["half_trim11111_agrees"] == agrees
    assert figures["half_down_trim11111_trip"] == trips[-1] and figures["half_up_trim11111_trip"] == trips[1]


@pytest.mark.parametrize("null, wrong", [(13, None), (0, None), (31, None), (20, "up"), (20, "down")])
def test_search_on_halves_keeps_a_bit_only_where_both_halves_agree(monkeypatch, null, wrong):
    """A ring under-compensated below the null trips cmp_hi on the step down and cmp_lo on the step up. wrong names a
    half that always trips the comparator of an over-compensated ring, which clears every trial bit."""
    core = StandInCore({})

    def half(core, point, step, watch, *options):
        assert point["supply"] == (3 if step < 0 else 1)
        if wrong == ("up" if step > 0 else "down"):
            return calibration.expected_trip(step, False), 4.0, 0.0
        return calibration.expected_trip(step, point["trim"] < null), 4.0, 0.0

    monkeypatch.setattr(calibration, "half_measurement", half)
    code, trials = calibration.halves_search(core, 4, 64)
    expected = calibration.successive_search(lambda trim: trim < null) if wrong is None else 0
    assert code == expected
    assert [trim for trim, *_ in trials][0] == 0b10000 and len(trials) == 5


def test_row_figure_is_a_magnitude_with_the_signed_value_beside(fake_core):
    core = fake_core(-0.2, 0.01)
    figures = calibration.trimmed_figures(core, 8, 0b10011, step_check=True)
    assert figures["sens_800_picked_pct"] == pytest.approx(-0.2 * VDD / 1.76 + 0.01, abs=2e-3)
    assert figures["sens_trim_800_pct"] == pytest.approx(abs(figures["sens_800_picked_pct"]))
    assert figures["sens_vdd_only_800_signed_pct"] == pytest.approx(0.01, abs=2e-3)
    assert figures["sens_vdd_only_800_pct"] == pytest.approx(0.01, abs=2e-3)
    assert figures["trim_800_code"] == 0b10011
    assert figures["sens_800_step_change_pct"] == pytest.approx(0, abs=1e-3)


def test_untrimmed_figures_and_the_null(fake_core):
    core = fake_core(0.1, 0.0, slope=-0.01)
    figures = calibration.fixed_figures(core, 6)
    assert figures["sens_600_trim00000_pct"] == pytest.approx(0.26 * VDD / 1.76, abs=2e-3)
    assert figures["sens_600_trim10000_pct"] == pytest.approx(0.1 * VDD / 1.76, abs=2e-3)
    null = calibration.null_figures(core, 6, figures["band_600_trim10000"])
    assert null["null_600_code"] == 25
    assert null["sens_null_600_pct"] == pytest.approx(abs(null["sens_600_null_pct"]))


# codes that the model's calibration picks

SIGNALS = ["ref", "trim0", "trim1", "trim2", "trim3", "trim4", "band0", "band1", "band2", "ratio0", "ratio1",
           "cal_done", "cal_fail", "lock", "lol"]


def trace_file(path, ending, late=None):
    """A VCD as eprvcd writes it (d_ names, ps), reset values at 0 and the ending codes from 50 us."""
    reset = {"trim4": "1", "band2": "1", "ratio1": "1"}
    codes = {name: chr(33 + index) for index, name in enumerate(SIGNALS)}
    lines = ["$timescale 1 ps $end", *[f"$var wire 1 {code} d_{name} $end" for name, code in codes.items()],
             "$enddefinitions $end", "$dumpvars", *[f"{reset.get(name, '0')}{code}" for name, code in codes.items()], "$end"]
    lines += ["#50000000", *[f"{value}{codes[name]}" for name, value in ending.items()]]
    if late:
        lines += ["#60000000", *[f"{value}{codes[name]}" for name, value in late.items()]]
    path.write_text("\n".join(lines) + "\n")
    return path


def bus(prefix, value, width):
    return {f"{prefix}{index}": str((value >> index) & 1) for index in range(width)}


def test_codes_at_the_end_of_a_trace(tmp_path):
    ending = bus("trim", 0b10011, 5) | bus("band", 5, 3)
    path = trace_file(tmp_path / "trace.vcd", ending, late={"cal_done": "1", "trim1": "0"})
    codes = calibration.logic_bench.ended_codes(path)
    assert codes == {"trim": 0b10001, "band": 5, "ratio": 2, "cal_done": 1, "cal_fail": 0, "lock": 0, "lol": 0}
    assert calibration.picked_code(codes, 8) == 0b10001


def test_missing_or_garbled_trace_fails(tmp_path):
    with pytest.raises(BenchError):
        calibration.logic_bench.ended_codes(tmp_path / "trace.vcd")
    path = trace_file(tmp_path / "trace.vcd", {"cal_done": "1"})
    path.write_text(path.read_text().replace("#50000000", "#50us"))
    with pytest.raises(BenchError):
        calibration.logic_bench.ended_codes(path)


def codes(**changes):
    return {"trim": 0b10110, "band": 5, "ratio": 2, "cal_done": 1, "cal_fail": 0, "lock": 1, "lol": 0} | changes


@pytest.mark.parametrize("ended, ratio, code", [(codes(), 8, 0b10110), (codes(trim=0b01001), 8, 0b01001),
                                                (codes(cal_fail=1, trim=0b10000), 8, 0b10000), (codes(cal_fail=1, trim=0), 8, 0b10000),
                                                (codes(ratio=0, trim=0b00011), 6, 0b00011)])
def test_picked_code_is_the_restored_one_after_cal_fail(ended, ratio, code):
    assert calibration.picked_code(ended, ratio) == code


@pytest.mark.parametrize("ended, ratio", [(codes(cal_done=0), 8), (codes(trim=None), 8), (codes(cal_fail=None), 8),
                                          (codes(), 6), (codes(band=None), 8)])
def test_unfinished_calibration_fails(ended, ratio):
    with pytest.raises(BenchError):
        calibration.picked_code(ended, ratio)


@pytest.mark.parametrize("ended, used, ends", [({6: 0b11001, 8: 0b11100}, {6: 0b11001, 8: 0b11100}, True),
                                               ({6: None, 8: 0b01100}, {6: 0b10000, 8: 0b01100}, True),
                                               ({6: 0b00100, 8: None}, {6: 0b00100, 8: 0b10000}, True),
                                               ({6: 0b11001, 8: 0b11100}, {6: 0b11001, 8: 0b11100}, False)])
def test_whole_bench_reads_rows_at_the_picked_codes(fake_core, monkeypatch, capsys, ended, used, ends):
    """ended holds each ratio's final code, None for a calibration that set cal_fail and restored 10000."""
    core = fake_core(0.3, -0.02, slope=-0.02)
    ripple = {}

    def calibrate(case, folder, library, osdi):
        ratio = int(case.name[-1])
        fail = ended[ratio] is None
        cpu = 40.0 if ratio == 6 else 30.0
        return codes(trim=0b10000 if fail else ended[ratio], cal_fail=int(fail), ratio=calibration.RATIO_CODES[ratio], band=4), cpu

    def ripple_jitter(where, parameters, trim, band=None):
        ripple.update(trim=trim, band=band)
        return 12e-12, 9.0

    monkeypatch.setattr(calibration, "setting", lambda: core.where)
    fitted = {"fit_band": 5, "fit_null_600_code": 17.5, "fit_null_800_code": 12.25}
    monkeypatch.setattr(calibration.model, "fit", lambda where: (fake_parameters(500e6), fitted))
    monkeypatch.setattr(calibration.model, "ripple_jitter", ripple_jitter)
    monkeypatch.setattr(calibration.logic_bench, "build_library", lambda folder: ("library", "osdi"))
    monkeypatch.setattr(calibration.logic_bench, "calibrate", calibrate)
    halves = {}

    def half(core, point, step, watch, *options):
        halves[point["trim"]] = (point["supply"], step)
        return (1 if point["trim"] == 0 else -1), 2.5, -40e-12

    monkeypatch.setattr(calibration, "half_measurement", half)
    arguments = argparse.Namespace(workers=2, halves=False, step_check=False, null=False, ends=ends, watch=16, half_sign=ends)
    calibration.calibration(arguments)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}

    for ratio in (6, 8):
        signed = ((0.3 - 0.02 * (used[ratio] - 16)) * VDD / 1.76 - 0.02)
        assert figures[f"trim_{ratio}00_code"] == used[ratio]
        assert figures[f"cal_fail_{ratio}00"] == int(ended[ratio] is None)
        assert figures[f"sens_{ratio}00_picked_pct"] == pytest.approx(signed, abs=2e-3)
        assert figures[f"sens_trim_{ratio}00_pct"] == pytest.approx(abs(signed), abs=2e-3)
        assert figures[f"sens_vdd_only_{ratio}00_signed_pct"] == pytest.approx(-0.02, abs=2e-3)
        if ends:
            assert figures[f"sens_{ratio}00_trim00000_pct"] == pytest.approx(0.62 * VDD / 1.76 - 0.02, abs=2e-3)
        else:
            assert f"sens_{ratio}00_trim00000_pct" not in figures
        assert figures[f"picked_minus_null_{ratio}00_lsb"] == pytest.approx(used[ratio] - fitted[f"fit_null_{ratio}00_code"])
    # the sign rows' halves step down from V3, each beside the sign of its own V2 sensitivity
    if ends:
        assert halves == {0: (3, -1), 31: (3, -1)}
        assert figures["half_sign_match_00000"] == 1 and figures["half_sign_match_11111"] == 1
        assert figures["half_sign_sens_00000_pct"] > 0 > figures["half_sign_sens_11111_pct"]
    else:
        assert halves == {} and "half_sign_match_00000" not in figures
    assert ripple == {"trim": used[8], "band": 4}
    assert figures["ripple_jitter_ps"] == pytest.approx(12)
    assert figures["model_longest_cpu_s"] == pytest.approx(40)
    assert (core.where["folder"] / "model_parameters.sp").read_text().count("sens0=0.3") == 1


@pytest.mark.parametrize("ratio, code, expected", [(6, 20, 2.5), (8, 9, -3.25)])
def test_null_distance_is_the_picked_code_less_the_null(ratio, code, expected):
    fitted = {"fit_null_600_code": 17.5, "fit_null_800_code": 12.25}
    assert calibration.null_distance(fitted, ratio, code) == pytest.approx(expected)


@pytest.mark.parametrize("fitted", [{}, {"fit_null_800_code": 12.25}, {"fit_null_600_code": float("nan")}])
def test_null_distance_without_a_null_fails(fitted):
    with pytest.raises(BenchError):
        calibration.null_distance(fitted, 6, 20)


# short transistor row: one half at each end of the trim

@pytest.mark.parametrize("step, trips, matches", [
    ("down", {0: 1, 31: -1}, {0: 1, 31: 1}), ("up", {0: -1, 31: 1}, {0: 1, 31: 1}),
    ("down", {0: 1, 31: 1}, {0: 1, 31: 0})])
def test_half_sign_checks_each_end_against_its_own_sensitivity(fake_core, monkeypatch, capsys, step, trips, matches):
    core = fake_core(0.3, 0.0, slope=-0.04)
    asked = {}

    def half(core, point, direction, watch, *options):
        asked[point["trim"]] = (point["supply"], point["band"], direction, watch)
        return trips[point["trim"]], 2.5, -40e-12

    monkeypatch.setattr(calibration, "setting", lambda: core.where)
    monkeypatch.setattr(calibration, "half_measurement", half)
    calibration.half_sign(argparse.Namespace(workers=2, step=step, watch=64))
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}

    direction = -1 if step == "down" else 1
    for trim, label in ((0, "00000"), (31, "11111")):
        supply, band, moved, _ = asked[trim]
        assert (supply, moved) == (3 if step == "down" else 1, direction)
        assert band == figures[f"half_sign_band_{label}"]
        assert figures[f"half_sign_trip_{label}"] == trips[trim]
        assert figures[f"half_sign_match_{label}"] == matches[trim]
    # ring 0.94 at 00000 and -0.3 at 11111, with vddr 40 mV under vdd
    assert figures["half_sign_sens_00000_pct"] == pytest.approx(0.94 * VDD / 1.76, abs=3e-3)
    assert figures["half_sign_sens_11111_pct"] == pytest.approx(-0.3 * VDD / 1.76, abs=3e-3)
    assert figures["half_sign_cpu_s"] > 0
