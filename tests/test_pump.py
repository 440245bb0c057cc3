import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
from pllbench import model, pump  # noqa: E402
from pllbench.common import BenchError  # noqa: E402
from stand_ins import tran_stop  # noqa: E402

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


@pytest.mark.parametrize("base", [200e6, 230e6, 300e6, 420e6, 470e6, 490e6, 520e6, 560e6, 640e6, 900e6, 1100e6])
def test_kept_band_is_the_bisection_band_with_fewer_runs(base):
    frequencies = [base * 1.21 ** band for band in range(8)]
    asked = []

    def frequency(band):
        asked.append(band)
        return frequencies[band]

    band, found = pump.kept_band(frequency, 800e6)
    assert band == model.searched_band(frequencies.__getitem__, 800e6)
    assert found == frequencies[band]
    assert len(asked) == len(set(asked))
    # bands 5 and 6 hold 800 MHz at tt and ss_hot: two runs there
    if 4 <= math.log(800e6 / base) / math.log(1.21) <= 6:
        assert len(asked) == 2


def test_gain_between_two_points():
    vlock, gain = pump.gain_at([0.9, 1.0], [780e6, 820e6], 800e6)
    assert gain == pytest.approx(400e6, rel=1e-9)
    assert vlock == pytest.approx(0.9 + 0.1 * math.log(800 / 780) / math.log(820 / 780), rel=1e-9)


def test_gain_needs_a_bracket_and_a_rising_curve():
    with pytest.raises(BenchError, match="outside"):
        pump.gain_at([0.9, 1.0], [810e6, 850e6], 800e6)
    with pytest.raises(BenchError, match="speed up"):
        pump.gain_at([0.9, 1.0], [820e6, 780e6], 800e6)


def stepped_clock(first_hz, second_hz, step_at, creep_s=4e-9, stop=None):
    """A clock at first_hz until step_at, then at second_hz after a creep that starts 3% short of it."""
    stop = stop or pump.hold_starts(3)[-1]
    time = np.linspace(0, stop, round(stop / 2e-12) + 1)
    after = np.clip(time - step_at, 0, None)
    rate = np.where(time < step_at, first_hz, second_hz * (1 - 0.03 * np.clip(1 - after / creep_s, 0, 1)))
    phase = np.concatenate(([0], np.cumsum(rate[:-1] * np.diff(time))))
    return time, 0.9 + 0.9 * np.sin(2 * math.pi * phase)


def test_hold_frequencies_read_each_hold_after_its_creep():
    step_at = pump.hold_starts(2)[1]
    time, clock = stepped_clock(780e6, 815e6, step_at)
    first, second = pump.hold_frequencies(time, clock, 0.9, 2)
    assert first == pytest.approx(780e6, rel=2e-4)
    assert second == pytest.approx(815e6, rel=2e-4)


def test_hold_frequencies_of_a_falling_step():
    time, clock = stepped_clock(815e6, 780e6, pump.hold_starts(2)[1])
    assert pump.hold_frequencies(time, clock, 0.9, 2) == pytest.approx([815e6, 780e6], rel=2e-4)


def test_hold_frequencies_of_one_hold():
    time = np.linspace(0, pump.hold_starts(2)[-1], 7001)
    clock = 0.9 + 0.9 * np.sin(2 * math.pi * 600e6 * time)
    assert pump.hold_frequencies(time, clock, 0.9, 1) == pytest.approx([600e6], rel=2e-4)


def test_hold_frequencies_of_a_ring_that_stops_fail():
    time, clock = stepped_clock(780e6, 815e6, pump.hold_starts(2)[1])
    clock = np.where(time < pump.hold_starts(2)[1], clock, 0.3)
    with pytest.raises(measure.MeasureError, match="only 0 rising edges"):
        pump.hold_frequencies(time, clock, 0.9, 2)


def test_hold_frequencies_of_a_short_run_fail():
    time, clock = stepped_clock(780e6, 815e6, pump.hold_starts(2)[1], stop=pump.hold_starts(2)[1] + 3e-9)
    with pytest.raises(BenchError, match="stops at"):
        pump.hold_frequencies(time, clock, 0.9, 2)


def test_stepped_source_holds_each_value_until_its_change():
    assert pump.stepped([0.8, 0.8], [14e-9]) == "0.80000"
    assert pump.stepped([0.78, 0.88], [14e-9]) == "pwl(0 0.78000 1.4e-08 0.78000 1.405e-08 0.88000)"
    assert pump.stepped([1.8, 0.0, 1.8], [14e-9, 26e-9]) == \
        "pwl(0 1.80000 1.4e-08 1.80000 1.405e-08 0.00000 2.6e-08 0.00000 2.605e-08 1.80000)"


def test_ring_deck_steps_band_and_vctrl_together(tmp_path):
    where = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.8}
    deck = pump.ring_deck(where, [(5, 0.78), (4, 0.88)], "10p")
    change, stop = pump.RING_FIRST_S, pump.RING_FIRST_S + pump.RING_HOLD_S
    assert f"vband0 band0 0 pwl(0 1.80000 {change:.12g} 1.80000 {change + 50e-12:.12g} 0.00000)" in deck
    assert "vband1 band1 0 0.00000" in deck
    assert "vband2 band2 0 1.80000" in deck
    assert f"vvctrl xcore.vctrl 0 pwl(0 0.78000 {change:.12g} 0.78000 {change + 50e-12:.12g} 0.88000)" in deck
    assert f".tran 10p {stop:.12g} 0 10p" in deck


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


LOCK = {"band": 5, "vlock": 0.83, "gain": 350e6, "offsets": [0.0, 20e-12, 5.7e-12], "charges": [-0.7e-15, 1.72e-15, 0.001e-15],
        "amplitude": 6e-6}


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().splitlines())}


def test_pump_reports_the_shared_lock_point(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(pump, "setting", lambda: {"folder": tmp_path, "vdd": 1.8})
    monkeypatch.setattr(pump, "lock_balance", lambda where, probes=None: LOCK)
    pump.pump(None)
    printed = figures(capsys.readouterr().out)
    # 2.42 fC over a 20 ps probe is 121 uA, and 350 MHz/V times 6 uV over 200 MHz is -99.6 dBc
    assert printed["charge_slope_ua"] == pytest.approx(121.0, rel=1e-4)
    assert printed["charge_zero_error_fc"] == pytest.approx(-0.7, rel=1e-4)
    assert printed["static_phase_error_ps"] == pytest.approx(5.7, rel=1e-4)
    assert printed["ref_spur_dbc"] == pytest.approx(20 * math.log10(350e6 * 6e-6 / 200e6), abs=1e-3)
    assert printed["kvco_mhz_per_v"] == pytest.approx(350.0, rel=1e-4)


def test_balance_takes_its_first_points_from_the_probes(monkeypatch):
    # a pump that balances at fb 7 ps late, with 60 uA per unit of lead
    def charge_at(delay):
        return 60e-6 * (delay - 7e-12)

    delays = []

    def run(where, vlock, delay, name, step=pump.FINE_MAX_STEP):
        delays.append(delay)
        return charge_at(delay), 1e-6

    monkeypatch.setattr(pump, "oscillator_gain", lambda where: (5, 0.9, 350e6))
    monkeypatch.setattr(pump, "pump_run", run)
    lock = pump.lock_balance({}, lambda vlock: (charge_at(0.0), charge_at(pump.BALANCE_PROBE_S)))
    assert lock["offsets"][:2] == [0.0, pump.BALANCE_PROBE_S]
    assert lock["offsets"][-1] == pytest.approx(7e-12, abs=1e-15)
    assert delays == [pytest.approx(7e-12, abs=1e-15)]

    delays.clear()
    lock = pump.lock_balance({})
    assert delays[:2] == [0.0, pump.BALANCE_PROBE_S]
    assert lock["offsets"][-1] == pytest.approx(7e-12, abs=1e-15)


def fake_watch(flags):
    """A simulator stand-in that writes each watch's table with the flag named in flags rising 20 ns after the release."""
    def simulate(where, deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        release = 2e-9 + (pump.RESET_CYCLES + 0.5) * PERIOD
        time = np.arange(0, release + pump.WATCH_CYCLES * PERIOD, 5e-12)
        reference = np.where(np.mod(time - 2e-9, PERIOD) < PERIOD / 2, 1.8, 0.0)
        rising = np.where(time >= release + 20e-9, 1.8, 0.0)
        high, low = (rising, 0 * time) if flags[folder.name] == "hi" else (0 * time, rising)
        buffer = 0.85 + 1e-3 * (time > release)
        rows = "\n".join(" ".join(f"{value:.6g}" for value in row) for row in zip(time, buffer, high, low, reference))
        (folder / "watch.txt").write_text("time buffer cmp_hi cmp_lo ref\n" + rows + "\n")
    return simulate


@pytest.mark.parametrize("late, early, wrong", [("hi", "lo", 0), ("lo", "hi", 2), ("hi", "hi", 1), ("lo", "lo", 1)])
def test_watch_counts_wrong_trips(monkeypatch, capsys, tmp_path, late, early, wrong):
    monkeypatch.setattr(pump, "setting", lambda: {"folder": tmp_path, "vdd": 1.8, "header": tmp_path, "netlist": tmp_path})
    monkeypatch.setattr(pump, "lock_balance", lambda where: LOCK)
    monkeypatch.setattr(pump, "simulate", fake_watch({"watch_late": late, "watch_early": early}))
    pump.watch(None)
    printed = figures(capsys.readouterr().out)
    assert printed["watch_wrong_trips"] == wrong
    assert printed["watch_late_cycles"] == pytest.approx(2.0, abs=1e-3)
    assert printed["watch_reference_peak_mv"] == pytest.approx(1.0, abs=1e-3)


def test_pump_run_stops_just_after_its_judged_cycles(tmp_path):
    where = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.8}
    deck, start = pump.pump_deck(where, 0.9, 5e-12, "5p")
    # the judged cycles begin a quarter period before the ref edge after the settling cycle
    judged_end = start + (pump.SETTLE_CYCLES - 0.25 + pump.JUDGED_CYCLES) * PERIOD
    assert tran_stop(deck) == pytest.approx(judged_end + pump.READ_MARGIN_S, abs=1e-15)
    assert 0 < pump.READ_MARGIN_S < PERIOD / 4
    assert pump.KLU in deck.splitlines()


def test_ring_deck_uses_the_bench_solver(tmp_path):
    where = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.8}
    assert pump.KLU in pump.ring_deck(where, [(5, 0.85)], "25p").splitlines()


def test_pump_reports_the_cpu_of_each_part(monkeypatch, capsys, tmp_path):
    def lock_balance(where, probes=None):
        where.update(band_walk_cpu_s=4.5, gain_cpu_s=6.25, balance_cpu_s=12.0)
        where["cpu_s"] += 22.75
        return LOCK

    monkeypatch.setattr(pump, "setting", lambda: {"folder": tmp_path, "vdd": 1.8})
    monkeypatch.setattr(pump, "lock_balance", lock_balance)
    pump.pump(None)
    printed = figures(capsys.readouterr().out)
    assert printed["band_walk_cpu_s"] == 4.5
    assert printed["gain_cpu_s"] == 6.25
    assert printed["balance_cpu_s"] == 12.0
    assert printed["pump_cpu_s"] == 22.75
    # the charge run gave the first two points, so one pump run balanced it
    assert printed["balance_runs"] == 1
