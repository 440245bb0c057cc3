import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from pllbench import pump  # noqa: E402
from pllbench.common import BenchError  # noqa: E402

PERIOD = 10e-9


def test_tone_amplitude_of_a_sine_on_a_ramp():
    time = np.linspace(0, 8 * PERIOD, 40001)
    signal = 0.9 + 2e3 * time + 3e-3 * np.sin(2 * math.pi * time / PERIOD + 0.7) + 1e-3 * np.sin(4 * math.pi * time / PERIOD)
    assert pump.tone_amplitude(time, signal, 1.3e-9, PERIOD, 6) == pytest.approx(3e-3, rel=1e-3)


def test_tone_amplitude_of_a_narrow_pulse():
    # 1 mV for 200 ps each period: the fundamental is 2 mV times 200 ps / 10 ns, less a sinc loss
    time = np.arange(0, 6 * PERIOD, 1e-12)
    phase = np.mod(time, PERIOD)
    signal = np.where((phase >= 4e-9) & (phase < 4.2e-9), 1e-3, 0.0)
    expected = 2e-3 * 0.02 * np.sinc(0.02)
    assert pump.tone_amplitude(time, signal, 0.5e-9, PERIOD, 5) == pytest.approx(expected, rel=0.02)


def test_charge_per_cycle_of_pulses():
    time = np.linspace(0, 6 * PERIOD, 60001)
    phase = np.mod(time, PERIOD)
    current = np.where(phase < 1e-9, 64e-6, 0.0) - np.where((phase >= 2e-9) & (phase < 2.5e-9), 64e-6, 0.0)
    assert pump.charge_per_cycle(time, current, 0.5e-9, PERIOD, 5) == pytest.approx(32e-15, rel=1e-3)
    assert pump.charge_per_cycle(time, -current, 0.5e-9, PERIOD, 5) == pytest.approx(-32e-15, rel=1e-3)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 3 * PERIOD, 301)
    with pytest.raises(BenchError, match="outside"):
        pump.charge_per_cycle(time, np.zeros_like(time), 0.5e-9, PERIOD, 5)
    with pytest.raises(BenchError, match="outside"):
        pump.tone_amplitude(time, np.zeros_like(time), 0.5e-9, PERIOD, 5)


def test_spur_of_a_known_ripple():
    # 10 mV at 100 MHz through 200 MHz/V swings 2 MHz, and 2 MHz / 200 MHz is -40 dBc
    assert pump.spur_dbc(200e6, 10e-3) == pytest.approx(-40.0, abs=1e-9)
    assert pump.spur_dbc(400e6, 10e-3) == pytest.approx(-33.9794, abs=1e-4)


def test_spur_needs_a_ripple():
    with pytest.raises(BenchError):
        pump.spur_dbc(400e6, 0.0)
    with pytest.raises(BenchError):
        pump.spur_dbc(-400e6, 1e-3)


def test_balance_of_a_line_lands_on_its_zero():
    # charge = 0.6 fC + 64 uA times the fb lag, so the balance lies at -9.375 ps
    def charge(delay):
        return 0.6e-15 + 64e-6 * delay

    offsets = [0.0, 20e-12]
    assert pump.next_offset(offsets, [charge(x) for x in offsets]) == pytest.approx(-9.375e-12, rel=1e-9)
    offsets = [20e-12, 0.0]
    assert pump.next_offset(offsets, [charge(x) for x in offsets]) == pytest.approx(-9.375e-12, rel=1e-9)
    assert pump.next_offset([0.0, 20e-12], [-0.6e-15, -0.6e-15 - 1.28e-15]) == pytest.approx(-9.375e-12, rel=1e-9)


def test_balance_needs_a_slope():
    with pytest.raises(BenchError, match="did not move"):
        pump.next_offset([0.0, 20e-12], [1e-15, 1e-15])


def test_gain_between_two_points():
    vlock, gain = pump.gain_at([0.9, 1.0], [780e6, 820e6], 800e6)
    assert gain == pytest.approx(400e6, rel=1e-9)
    assert vlock == pytest.approx(0.9 + 0.1 * math.log(800 / 780) / math.log(820 / 780), rel=1e-9)


def test_gain_needs_a_bracket_and_a_rising_curve():
    with pytest.raises(BenchError, match="outside"):
        pump.gain_at([0.9, 1.0], [810e6, 850e6], 800e6)
    with pytest.raises(BenchError, match="speed up"):
        pump.gain_at([0.9, 1.0], [820e6, 780e6], 800e6)


def test_frequency_of_a_clock():
    time = np.arange(0, 20e-9, 2e-12)
    clock = 0.9 + 0.9 * np.sin(2 * math.pi * 800e6 * time)
    assert pump.frequency(time, clock, 0.9, 6e-9) == pytest.approx(800e6, rel=1e-4)


def test_frequency_of_a_dead_ring_fails():
    time = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(BenchError, match="did not run"):
        pump.frequency(time, np.full_like(time, 0.3), 0.9, 6e-9)


def test_read_columns(tmp_path):
    path = tmp_path / "pump.txt"
    path.write_text("time vctrl\n0 0.9\n1e-9 0.91\n2e-9 0.92\n")
    table = pump.read_columns(path, ["vctrl"])
    assert table["vctrl"] == pytest.approx([0.9, 0.91, 0.92])


@pytest.mark.parametrize("text", ["", "time vctrl\n", "time other\n0 1\n1 2\n", "time vctrl\n0 0.9\n1e-9 nan\n",
                                  "time vctrl\n0 0.9\n1e-9 x\n", "time vctrl\n1e-9 0.9\n0 0.91\n", "time vctrl\n0 0.9\n1e-9\n"])
def test_read_columns_refuses_a_garbled_table(tmp_path, text):
    path = tmp_path / "pump.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        pump.read_columns(path, ["vctrl"])


def test_read_columns_needs_the_file(tmp_path):
    with pytest.raises(BenchError, match="no simulation output"):
        pump.read_columns(tmp_path / "absent.txt", ["vctrl"])


def watch_waveforms(trip_flag="hi", trip_at=36e-9, bump=8e-3, drift_per_cycle=0.5e-3):
    time = np.arange(0, 80e-9, 5e-12)
    reference = np.where(np.mod(time - 2e-9, PERIOD) < PERIOD / 2, 1.8, 0.0)
    phase = np.mod(time - 2e-9, PERIOD)
    cycles = np.floor((time - 2e-9) / PERIOD)
    # a bump during each pulse after a ref edge, and a slow settled drift
    buffer = 0.9 + np.where(phase < 0.3e-9, -bump, 0.0) + drift_per_cycle * np.clip(cycles - 1, 0, None)
    rising = np.where(time >= trip_at, 1.8, 0.0)
    high, low = (rising, np.zeros_like(time)) if trip_flag == "hi" else (np.zeros_like(time), rising)
    return time, buffer, high, low, reference


def test_watch_figures_of_a_late_trip():
    # released at 17 ns, tripped at 36 ns (1.9 cycles): read at 19.5 and 29.5 ns the reference has moved 0 and 0.5 mV,
    # and the downward bumps of 8 mV after the edges at 22 and 32 ns leave it 7.5 and 7 mV low
    time, buffer, high, low, reference = watch_waveforms()
    flag, cycles, settled, peak = pump.watch_figures(time, buffer, high, low, reference, 17e-9, 0.9, PERIOD)
    assert flag == "hi"
    assert cycles == pytest.approx(1.9, abs=1e-3)
    assert settled == pytest.approx(0.5e-3, abs=1e-6)
    assert peak == pytest.approx(7.5e-3, abs=1e-6)


def test_watch_figures_pick_the_first_flag_in_either_order():
    time, buffer, high, low, reference = watch_waveforms(trip_flag="lo", trip_at=36e-9)
    late_high = np.where(time >= 50e-9, 1.8, 0.0)
    assert pump.watch_figures(time, buffer, late_high, low, reference, 17e-9, 0.9, PERIOD)[0] == "lo"
    early_high = np.where(time >= 36e-9, 1.8, 0.0)
    assert pump.watch_figures(time, buffer, early_high, late_high, reference, 17e-9, 0.9, PERIOD)[0] == "hi"


def test_watch_without_a_trip_fails():
    time, buffer, _, _, reference = watch_waveforms()
    flat = np.zeros_like(time)
    with pytest.raises(BenchError, match="neither comparator"):
        pump.watch_figures(time, buffer, flat, flat, reference, 17e-9, 0.9, PERIOD)
