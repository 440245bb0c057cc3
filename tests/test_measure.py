import numpy as np
import pytest

import measure

VDD = 1.8
STEP = 5e-12


def square(time, period, delay=0.0, edge=40e-12):
    """A clock from 0 to VDD whose rising edges cross VDD / 2 at delay + k period."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def loop_waveforms(cycles=40, lag=30e-12, ratio=8, control=None, fb_period=None):
    period = 10e-9
    time = np.arange(0, cycles * period + 2e-9, STEP)
    reference = square(time, period, 1e-9)
    feedback = square(time, fb_period or period, 1e-9 + lag)
    output = square(time, period / ratio, 1e-9 + lag)
    vctrl = np.full_like(time, 0.85) if control is None else control(time)
    return time, reference, feedback, output, vctrl


def test_rising_edges_of_a_sine():
    time = np.arange(0, 10e-9, 1e-12)
    signal = np.sin(2 * np.pi * 800e6 * time - 0.3)
    edges = measure.rising_edges(time, signal, 0.0)
    expected = (0.3 / (2 * np.pi) + np.arange(8)) / 800e6
    assert edges == pytest.approx(expected, abs=1e-13)


def test_rising_edges_ignore_falling_ones():
    time = np.arange(0, 20e-9, STEP)
    edges = measure.rising_edges(time, square(time, 10e-9, 2e-9), VDD / 2)
    assert edges == pytest.approx([2e-9, 12e-9], abs=1e-13)


def test_frequency_of_a_clock():
    time = np.arange(0, 50e-9, STEP)
    assert measure.frequency(time, square(time, 1.25e-9, 0.3e-9), VDD / 2) == pytest.approx(800e6, rel=1e-5)
    assert measure.frequency(time, square(time, 1 / 600e6), VDD / 2, skip=10e-9) == pytest.approx(600e6, rel=1e-5)


def test_frequency_needs_edges():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(measure.MeasureError, match="rising edges"):
        measure.frequency(time, np.zeros_like(time), VDD / 2)


@pytest.mark.parametrize("lag", [300e-12, -450e-12])
def test_phase_error_sign_and_size(lag):
    reference = np.arange(10) * 10e-9 + 1e-9
    feedback = reference + lag
    times, errors = measure.phase_errors(reference, feedback)
    assert errors == pytest.approx(np.full(10, lag), abs=1e-15)
    assert times == pytest.approx(reference)


def test_phase_error_drops_unmatched_edges():
    reference = np.arange(5) * 10e-9
    times, errors = measure.phase_errors(reference, np.array([20.2e-9, 30.2e-9]))
    assert times == pytest.approx([20e-9, 30e-9])
    assert errors == pytest.approx([0.2e-9, 0.2e-9])


def test_cycle_means_of_a_ramp_and_a_ripple():
    time = np.arange(0, 40e-9, STEP)
    edges = np.array([0, 10e-9, 20e-9, 30e-9])
    ripple = 0.85 + 3e-3 * np.sin(2 * np.pi * time / 10e-9)
    assert measure.cycle_means(time, ripple, edges) == pytest.approx([0.85] * 3, abs=1e-6)
    ramp = 1e6 * time
    assert measure.cycle_means(time, ramp, edges) == pytest.approx([5e-3, 15e-3, 25e-3], rel=1e-6)


def test_settle_time_of_a_decay():
    times = np.arange(200) * 10e-9
    errors = 1e-9 * np.exp(-times / 100e-9)
    # 1 ns falls within 20 ps of zero after 100 ns times ln(50), 391 ns, so the next edge is at 400 ns
    assert measure.settle_time(times, errors, 20e-12) == pytest.approx(400e-9)


def test_settle_time_needs_a_settled_tail():
    times = np.arange(30) * 10e-9
    with pytest.raises(measure.MeasureError, match="never settled"):
        measure.settle_time(times, np.where(np.arange(30) == 29, 1e-9, 0.0), 20e-12)


def test_locked_with_per_cycle_ripple():
    def control(time):
        return 0.85 + 3e-3 * np.sin(2 * np.pi * time / 10e-9 + 0.4)
    locked, figures = measure.lock_judgement(*loop_waveforms(control=control), VDD / 2, 8)
    assert locked
    assert figures["phase_error_ps"] == pytest.approx(30, abs=0.5)
    assert figures["control_wander_mv"] < 0.5
    assert figures["edges_per_cycle_min"] == figures["edges_per_cycle_max"] == 8


def test_not_locked_with_a_slow_drift():
    def control(time):
        return 0.85 + 5e-3 * time / time[-1] * 2
    locked, figures = measure.lock_judgement(*loop_waveforms(control=control), VDD / 2, 8)
    assert not locked
    assert figures["control_wander_mv"] == pytest.approx(5, rel=0.1)


def test_not_locked_at_another_ratio():
    locked, figures = measure.lock_judgement(*loop_waveforms(ratio=7), VDD / 2, 8)
    assert not locked
    assert figures["edges_per_cycle_max"] == 7


def test_not_locked_with_a_large_phase_error():
    locked, figures = measure.lock_judgement(*loop_waveforms(lag=-150e-12), VDD / 2, 8)
    assert not locked
    assert figures["phase_error_ps"] == pytest.approx(150, abs=0.5)


def test_not_locked_off_frequency():
    locked, figures = measure.lock_judgement(*loop_waveforms(fb_period=10.02e-9, lag=0), VDD / 2, 8)
    assert not locked
    assert figures["period_error_pct"] == pytest.approx(0.2, rel=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_phase_error_in_either_order(order):
    period = 10e-9
    reference = np.arange(22) * period + 1e-9
    lags = np.where(np.arange(22) < 11, 5e-12, 120e-12)[::order]
    time = np.arange(0, 22 * period, STEP)
    feedback = np.zeros_like(time)
    for edge in reference + lags:
        feedback = np.maximum(feedback, square(time, 1.0, edge) * (time < edge + period / 2))
    output = square(time, period / 8, 1e-9)
    locked, figures = measure.lock_judgement(time, square(time, period, 1e-9), feedback, output,
                                             np.full_like(time, 0.85), VDD / 2, 8, cycles=20)
    assert not locked
    assert figures["phase_error_ps"] == pytest.approx(120, abs=0.5)
    assert figures["phase_wander_ps"] == pytest.approx(115, abs=0.5)


def test_mean_power_sign_and_window():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -1e-3, -3e-3)
    assert measure.mean_power(time, current, 1.8, 60e-9, 90e-9) == pytest.approx(5.4e-3)
    assert measure.mean_power(time, current, 1.8, 0, 100e-9) == pytest.approx(3.6e-3, rel=1e-2)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.mean_power(time, current, 1.8, 50e-9, 200e-9)


def test_read_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time ref fb\n 0 0 1\n 1e-9 1.8 0\n 2e-9 0 1.8\n")
    table = measure.read_table(path, ["fb"])
    assert table["fb"] == pytest.approx([1, 0, 1.8])
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])


@pytest.mark.parametrize("text, message", [
    ("", "no table"),
    (" time ref\n 0 0\n 1e-9 nan\n 2e-9 0\n", "not finite"),
    (" time ref\n 0 0\n 1e-9 x\n 2e-9 0\n", "not a number"),
    (" time ref\n 0 0\n 1e-9\n 2e-9 0\n", "widths"),
    (" time other\n 0 0\n 1e-9 1\n 2e-9 0\n", "no column ref"),
])
def test_read_table_refuses_garbled_output(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(path, ["ref"])


def test_read_table_without_a_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no simulation output"):
        measure.read_table(tmp_path / "absent.txt", ["ref"])


@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_in_either_order(order):
    low = np.array([400.0, 500.0, 650.0])
    high = np.array([560.0, 700.0, 900.0])
    # bands 0 and 1 overlap by 60 of 160 (37.5%), bands 1 and 2 by 50 of 200 (25%)
    low, high = (low, high) if order == 1 else (-high[::-1], -low[::-1])
    assert measure.least_overlap(low, high) == pytest.approx(25.0)


def test_least_overlap_of_bands_with_a_gap():
    assert measure.least_overlap(np.array([400.0, 500.0]), np.array([500.0, 700.0])) == pytest.approx(0.0)
    assert measure.least_overlap(np.array([400.0, 650.0]), np.array([500.0, 700.0])) == pytest.approx(-300.0)


def test_lock_point_of_an_exponential_curve():
    vctrls = np.array([0.7, 0.85, 1.0])
    frequencies = 700e6 * np.exp(0.45 * (vctrls - 0.7))
    vlock, slope = measure.lock_point(vctrls, frequencies, 800e6)
    assert slope == pytest.approx(0.45)
    assert vlock == pytest.approx(0.7 + np.log(800 / 700) / 0.45)


def test_lock_point_refuses_a_falling_curve():
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.lock_point(np.array([0.7, 0.85, 1.0]), np.array([900e6, 800e6, 700e6]), 800e6)

