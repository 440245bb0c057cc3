import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from pllbench import tuning
from stand_ins import fake_ngspice, signoff_environment

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "pll.py"
SWEEP = np.round(np.arange(0, 1.801, 0.01), 4)


def rolled_off(vcp, low_edge, high_edge, current=64e-6):
    """A pump current that is flat between two edges and falls off linearly outside them, 20% per 100 mV."""
    shortfall = 2.0 * (np.clip(low_edge - vcp, 0, None) + np.clip(vcp - high_edge, 0, None))
    return current * (1 - shortfall)


# ring frequency

def staircase_clock(frequencies, drift=0.0, level_time=tuning.LEVEL_TIME):
    """A sine whose frequency steps at each level, with drift in Hz per second inside the last level."""
    time = np.arange(0, tuning.LEAD_TIME + len(frequencies) * level_time, 2e-12)
    index = np.clip(((time - tuning.LEAD_TIME) // level_time).astype(int), 0, len(frequencies) - 1)
    rate = np.array(frequencies)[index]
    last = tuning.LEAD_TIME + (len(frequencies) - 1) * level_time
    rate = rate + drift * np.clip(time - last, 0, None)
    phase = 2 * np.pi * np.cumsum(rate) * 2e-12
    return time, 0.9 + 0.9 * np.sin(phase)


def test_staircase_gives_the_frequency_of_every_level():
    expected = [327e6, 512e6, 1478e6]
    time, clock = staircase_clock(expected)
    found, problems = tuning.staircase_frequencies(time, clock, 0.9, 3)
    assert problems == []
    assert found == pytest.approx(expected, rel=2e-4)


def test_staircase_reads_through_scatter_of_single_periods():
    """Edges that wobble by about 1% from period to period, as a coarse time step gives, around a steady frequency."""
    time = np.arange(0, tuning.LEAD_TIME + tuning.LEVEL_TIME, 1e-12)
    phase = 2 * np.pi * 1.6e9 * time + 0.03 * np.sin(2 * np.pi * 0.7e9 * time)
    clock = 0.9 + 0.9 * np.sin(phase)
    periods = np.diff(measure.rising_edges(time, clock, 0.9))
    assert periods.max() / periods.min() - 1 > 5e-3
    found, problems = tuning.staircase_frequencies(time, clock, 0.9, 1)
    assert problems == []
    assert found[0] == pytest.approx(1.6e9, rel=1e-3)


def test_staircase_marks_a_level_that_still_moves():
    time, clock = staircase_clock([600e6, 700e6], drift=-2e15)
    found, problems = tuning.staircase_frequencies(time, clock, 0.9, 2)
    assert found[0] == pytest.approx(600e6, rel=2e-4) and np.isnan(found[1])
    assert len(problems) == 1 and "still moves in vctrl level 1" in problems[0]


def test_staircase_marks_a_level_without_edges():
    time, clock = staircase_clock([600e6, 700e6])
    found, problems = tuning.staircase_frequencies(time, clock, 0.9, 3)
    assert np.isnan(found[2]) and not np.isnan(found[1])
    assert len(problems) == 1 and "rising edges in vctrl level 2" in problems[0]


def test_slow_levels_time_a_band_that_normal_levels_cannot():
    expected = [190e6, 210e6]
    time, clock = staircase_clock(expected)
    _, problems = tuning.staircase_frequencies(time, clock, 0.9, 2)
    assert problems
    time, clock = staircase_clock(expected, level_time=tuning.SLOW_LEVEL_TIME)
    found, problems = tuning.staircase_frequencies(time, clock, 0.9, 2, level_time=tuning.SLOW_LEVEL_TIME,
                                                   settle_time=tuning.SLOW_SETTLE_TIME)
    assert problems == []
    assert found == pytest.approx(expected, rel=2e-4)


def ring_curve_with(monkeypatch, tmp_path, frequencies):
    """ring_curve on synthetic runs: each run's clock comes from the level time that its deck was written for."""
    decks = []

    def run(deck, folder, name):
        decks.append(folder.name)
        suffix = folder.name.rpartition("_")[2]
        level_time = {"slow": tuning.SLOW_LEVEL_TIME, "slower": tuning.SLOWER_LEVEL_TIME}.get(suffix, tuning.LEVEL_TIME)
        time, clock = staircase_clock(frequencies, level_time=level_time)
        folder.mkdir(parents=True, exist_ok=True)
        np.save(folder / "clock.npy", np.vstack([time, clock]))
        return None, 1.5

    def read(path, names):
        time, clock = np.load(path.parent / "clock.npy")
        return {"time": time, "clk_out": clock}

    monkeypatch.setattr(tuning, "run_ngspice", run)
    monkeypatch.setattr(tuning.measure, "read_table", read)
    where = {"folder": tmp_path, "vdd": 1.8, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    found, problems, cpu = tuning.ring_curve(where, 0, [0.5, 0.6], "band0")
    return found, problems, cpu, decks


def test_ring_curve_runs_a_slow_band_again_with_slow_levels(monkeypatch, tmp_path):
    found, problems, cpu, decks = ring_curve_with(monkeypatch, tmp_path, [190e6, 210e6])
    assert decks == ["band0", "band0_slow"] and problems == [] and cpu == 3.0
    assert found == pytest.approx([190e6, 210e6], rel=2e-4)


def test_ring_curve_runs_a_band_that_slow_levels_cannot_time_with_slower_ones(monkeypatch, tmp_path):
    found, problems, cpu, decks = ring_curve_with(monkeypatch, tmp_path, [95e6, 105e6])
    assert decks == ["band0", "band0_slow", "band0_slower"] and problems == [] and cpu == 4.5
    assert found == pytest.approx([95e6, 105e6], rel=2e-4)


def test_ring_curve_reports_the_last_run_when_every_run_fails(monkeypatch, tmp_path):
    found, problems, cpu, decks = ring_curve_with(monkeypatch, tmp_path, [20e6, 25e6])
    assert decks == ["band0", "band0_slow", "band0_slower"] and cpu == 4.5
    assert problems and np.isnan(found).all()


def test_ring_curve_runs_a_fast_band_once(monkeypatch, tmp_path):
    found, problems, cpu, decks = ring_curve_with(monkeypatch, tmp_path, [600e6, 700e6])
    assert decks == ["band0"] and problems == [] and cpu == 1.5


def test_staircase_holds_each_level():
    text = tuning.staircase([0.3, 0.8])
    values = [float(value) for value in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.3, 0.3, 0.8, 0.8]
    first_end = tuning.LEAD_TIME + tuning.LEVEL_TIME
    assert times == pytest.approx([0, first_end, first_end + tuning.STEP_TIME, first_end + tuning.LEVEL_TIME])


# control window

def test_window_of_a_flat_pump_ends_where_the_first_current_falls_by_ten_percent():
    up = rolled_off(SWEEP, 0.1, 1.4)
    down = rolled_off(SWEEP, 0.3, 1.7)
    low, high = tuning.control_window(SWEEP, up, down)
    assert low == pytest.approx(0.25, abs=1e-6)
    assert high == pytest.approx(1.45, abs=1e-6)


def test_window_takes_the_worse_current_at_each_end_in_both_orders():
    first = rolled_off(SWEEP, 0.2, 1.3)
    second = rolled_off(SWEEP, 0.4, 1.5)
    assert tuning.control_window(SWEEP, first, second) == pytest.approx((0.35, 1.35), abs=1e-6)
    assert tuning.control_window(SWEEP, second, first) == pytest.approx((0.35, 1.35), abs=1e-6)


def test_window_centre_moves_to_the_middle_of_the_window():
    # a slope inside the window moves the reference current with the centre
    up = rolled_off(SWEEP, 0.3, 1.5) * (1 + 0.04 * (SWEEP - 0.9))
    down = rolled_off(SWEEP, 0.3, 1.5)
    low, high = tuning.control_window(SWEEP, up, down, start=0.6)
    middle = 0.5 * (low + high)
    up_share = [abs(np.interp(end, SWEEP, up) / np.interp(middle, SWEEP, up) - 1) for end in (low, high)]
    down_share = [abs(np.interp(end, SWEEP, down) / np.interp(middle, SWEEP, down) - 1) for end in (low, high)]
    assert np.maximum(up_share, down_share) == pytest.approx([0.1, 0.1], abs=1e-3)
    assert (low, high) == pytest.approx(tuning.control_window(SWEEP, up, down, start=1.2), abs=1e-4)


def test_window_fails_on_a_garbled_sweep():
    up = rolled_off(SWEEP, 0.2, 1.3)
    down = rolled_off(SWEEP, 0.4, 1.5)
    broken = up.copy()
    broken[50] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        tuning.control_window(SWEEP, broken, down)
    with pytest.raises(measure.MeasureError, match="one length"):
        tuning.control_window(SWEEP, up[:-1], down)
    with pytest.raises(measure.MeasureError, match="window is open"):
        tuning.control_window(SWEEP, np.full_like(SWEEP, 64e-6), np.full_like(SWEEP, 64e-6))
    with pytest.raises(measure.MeasureError, match="no pump current"):
        tuning.control_window(SWEEP, -up, down)


def test_pump_table_that_stops_early_fails(tmp_path):
    path = tmp_path / "pump.txt"
    time = np.linspace(0, 2e-6, 400)
    rows = [f"{moment:.6e} {moment * 1e6:.6e} {-64e-6:.6e}" for moment in time]
    path.write_text("time vcp current\n" + "\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError, match="before the down ramp ends"):
        tuning.read_pump(path, 1.8)


# filter

@pytest.mark.parametrize("leak", [0.0, 1e-7])
def test_filter_fit_recovers_the_elements(leak):
    frequency = np.logspace(4, 9, 51)
    admittance = tuning.filter_admittance(frequency, 9e3, 50e-12, 1.2e-12, leak)
    resistance, c1, c2, shunt = tuning.fit_filter(frequency, admittance)
    assert resistance == pytest.approx(9e3, rel=1e-4)
    assert c1 == pytest.approx(50e-12, rel=1e-4)
    assert c2 == pytest.approx(1.2e-12, rel=1e-4)
    assert shunt == pytest.approx(leak, abs=1e-10)


def test_filter_fit_fails_on_a_sweep_that_is_not_the_filter():
    frequency = np.logspace(4, 9, 51)
    admittance = tuning.filter_admittance(frequency, 9e3, 50e-12, 1.2e-12)
    with pytest.raises(measure.MeasureError, match="departs"):
        # C2 behind its own 5 kOhm is not the filter's topology
        s = 2j * np.pi * frequency
        tuning.fit_filter(frequency, admittance - s * 1.2e-12 + s * 3e-12 / (1 + s * 5e3 * 3e-12))
    with pytest.raises(measure.MeasureError, match="finite"):
        tuning.fit_filter(frequency, np.where(frequency > 1e6, np.nan, admittance))
    with pytest.raises(measure.MeasureError, match="resistor and two capacitors"):
        tuning.fit_filter(frequency, -admittance)


# lock point

def test_lock_point_of_an_exponential_curve():
    vctrl = np.linspace(0.25, 1.45, 6)
    frequency = 300e6 * np.exp(0.8 * vctrl)
    vlock, kvco = tuning.lock_point(vctrl, frequency, 600e6)
    assert vlock == pytest.approx(np.log(2) / 0.8, abs=1e-9)
    assert kvco == pytest.approx(0.8 * 600e6, rel=1e-9)


def test_lock_point_of_a_bent_curve_takes_the_local_slope():
    vctrl = np.linspace(0.2, 1.5, 6)
    frequency = 400e6 + 500e6 * vctrl - 120e6 * vctrl ** 2
    vlock, kvco = tuning.lock_point(vctrl, frequency, 800e6)
    exact = (500 - np.sqrt(500 ** 2 - 4 * 120 * 400)) / 240
    assert vlock == pytest.approx(exact, abs=2e-3)
    assert kvco == pytest.approx((500 - 240 * exact) * 1e6, rel=0.03)


def test_lock_point_outside_the_band_is_none():
    vctrl = np.linspace(0.25, 1.45, 6)
    frequency = 300e6 * np.exp(0.8 * vctrl)
    assert tuning.lock_point(vctrl, frequency, 250e6) is None
    assert tuning.lock_point(vctrl, frequency, 1000e6) is None


def test_lock_point_fails_on_a_curve_that_falls():
    vctrl = np.linspace(0.25, 1.45, 6)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        tuning.lock_point(vctrl, 900e6 * np.exp(-0.5 * vctrl), 600e6)


# loop response

def second_order(zeta, natural_hz):
    """Icp, Kvco, N, R and C1 of a loop with C2 = 0 and the given damping and natural frequency."""
    omega = 2 * np.pi * natural_hz
    icp, ratio, c1 = 64e-6, 8, 50e-12
    kvco = omega ** 2 * ratio * c1 / icp
    return icp, kvco, ratio, 2 * zeta / (omega * c1), c1


@pytest.mark.parametrize("zeta", [0.5, 1 / np.sqrt(2), 1.6])
def test_bandwidth_and_peaking_of_a_known_second_order_loop(zeta):
    natural = 2e6
    icp, kvco, ratio, resistance, c1 = second_order(zeta, natural)
    bandwidth, peaking = tuning.loop_response(icp, kvco, ratio, resistance, c1, 0.0)
    spread = 1 + 2 * zeta ** 2
    assert bandwidth == pytest.approx(natural * np.sqrt(spread + np.sqrt(spread ** 2 + 1)), rel=1e-5)
    ratio_squared = (np.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    numerator = 1 + 4 * zeta ** 2 * ratio_squared
    highest = np.sqrt(numerator / ((1 - ratio_squared) ** 2 + 4 * zeta ** 2 * ratio_squared))
    assert peaking == pytest.approx(20 * np.log10(highest), abs=1e-4)


def test_bandwidth_does_not_move_with_the_ratio_at_a_fixed_relative_slope():
    first = tuning.loop_response(64e-6, 0.4 * 600e6, 6, 9e3, 50e-12, 1e-12)
    second = tuning.loop_response(64e-6, 0.4 * 800e6, 8, 9e3, 50e-12, 1e-12)
    assert first == pytest.approx(second, rel=1e-6)
    assert 4e6 < first[0] < 6e6


def test_loop_response_fails_on_a_negative_gain():
    with pytest.raises(measure.MeasureError, match="positive"):
        tuning.loop_response(64e-6, -300e6, 8, 9e3, 50e-12, 1e-12)


def test_extremes_in_both_orders():
    narrow = {"bandwidth": 3.1e6, "peaking": 0.4}
    wide = {"bandwidth": 7.2e6, "peaking": 0.9}
    for points in ([narrow, wide], [wide, narrow]):
        least, most, peaked = tuning.extremes(points)
        assert least is narrow and most is wide and peaked is wide
    with pytest.raises(measure.MeasureError):
        tuning.extremes([])


def synthetic_loop():
    """Eight bands of a ring with k = 0.45 per V, a 63 uA pump and a flat filter."""
    vctrl = np.linspace(0.25, 1.45, 6)
    frequencies = np.array([(420e6 + 110e6 * band) * np.exp(0.45 * (vctrl - 0.25)) for band in range(8)])
    pump = (SWEEP, np.full_like(SWEEP, 64e-6), np.full_like(SWEEP, 62e-6))
    filters = np.array([[9e3, 50e-12, 1.2e-12]] * 3)
    return vctrl, frequencies, pump, filters


def test_loop_points_cover_every_ratio_and_band_that_holds_it():
    vctrl, frequencies, pump, filters = synthetic_loop()
    points = tuning.loop_points((vctrl, frequencies), pump, filters)
    expected = [(ratio, band) for ratio in (6, 7, 8) for band in range(8)
                if frequencies[band, 0] <= ratio * 100e6 <= frequencies[band, -1]]
    assert [(point["ratio"], point["band"]) for point in points] == expected
    assert all(point["icp"] == pytest.approx(63e-6) for point in points)
    with pytest.raises(measure.MeasureError, match="no band reaches 800 MHz"):
        tuning.loop_points((vctrl, frequencies[:1]), pump, filters)


def test_plot_needs_the_window_line(tmp_path):
    table = tmp_path / "tuning.txt"
    table.write_text("band vctrl freq\n0 0.5 4e8\n0 1.2 6e8\n")
    with pytest.raises(measure.MeasureError, match="window"):
        tuning.plot_curves(table, tmp_path / "tuning.png", "no window")


# the command

def test_tuning_fails_when_the_pump_sweep_writes_nothing(tmp_path):
    environment = fake_ngspice(tmp_path, "Note: no errors") | signoff_environment(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT), "tuning"], env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no simulation output" in done.stderr
    assert "fmin_mhz" not in done.stdout


def test_loop_points_take_the_small_signal_pump_gain():
    vctrl, frequencies, pump, filters = synthetic_loop()
    plain = tuning.loop_points((vctrl, frequencies), pump, filters)
    doubled = tuning.loop_points((vctrl, frequencies), pump, filters, pump_gain=1.9)
    assert all(point["icp"] == pytest.approx(1.9 * 63e-6) for point in doubled)
    for before, after in zip(plain, doubled):
        expected = tuning.loop_response(1.9 * 63e-6, before["kvco"], before["ratio"], *before["filter"])
        assert (after["bandwidth"], after["peaking"]) == pytest.approx(expected)
        assert after["bandwidth"] > 1.5 * before["bandwidth"]
        assert after["peaking"] < before["peaking"]
