import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))

import logic_bench  # noqa: E402
from pllbench import model  # noqa: E402
from pllbench.common import BenchError  # noqa: E402

BANDS = " ".join(f"f_low{band}={300 + 100 * band}meg f_mid{band}={350 + 100 * band}meg f_high{band}={400 + 100 * band}meg"
                 for band in range(8))


def model_file(folder, extra="sens0=0.43 sens_step=-0.0197 pull=-0.00494"):
    path = folder / "pll_model.sp"
    path.write_text(f"* model\n.subckt pll_model ref fb vdd vss\n+ params:\n+ {BANDS}\n+ {extra}\nr1 ref fb 1k\n.ends pll_model\n")
    return path


@pytest.mark.parametrize("text, value", [("784meg", 784e6), ("9.6k", 9.6e3), ("60u", 60e-6), ("1.5", 1.5),
                                         ("-0.0197", -0.0197), ("89f", 89e-15), ("2M", 2e-3), ("1e-12", 1e-12)])
def test_spice_numbers(text, value):
    assert logic_bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "meg", "1..2", "abc"])
def test_garbled_number_fails(text):
    with pytest.raises(BenchError):
        logic_bench.spice_number(text)


def test_defaults_from_the_subckt_line(tmp_path):
    defaults = logic_bench.model_defaults(model_file(tmp_path))
    assert defaults["f_mid4"] == pytest.approx(750e6)
    assert defaults["sens_step"] == pytest.approx(-0.0197)
    assert logic_bench.null_code(defaults, {}) == pytest.approx(21.83, abs=0.01)
    assert logic_bench.null_code(defaults, {"sens0": -0.2}) == pytest.approx(-10.15, abs=0.01)


def test_missing_parameter_fails(tmp_path):
    with pytest.raises(BenchError, match="sens_step"):
        logic_bench.model_defaults(model_file(tmp_path, extra="sens0=0.43 pull=-0.00494"))


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text("* nothing here\n")
    with pytest.raises(BenchError):
        logic_bench.model_defaults(path)


def test_nearest_band_from_either_side(tmp_path):
    defaults = logic_bench.model_defaults(model_file(tmp_path))
    # middles at 750 and 850 MHz: 800 MHz ties, 790 MHz picks band 4 and 810 MHz band 5
    defaults["f_mid4"], defaults["f_mid5"] = 790e6, 850e6
    assert logic_bench.nearest_band(defaults) == 4
    defaults["f_mid4"], defaults["f_mid5"] = 750e6, 810e6
    assert logic_bench.nearest_band(defaults) == 5


def test_straddle_puts_the_target_between_two_bands(tmp_path):
    defaults = logic_bench.model_defaults(model_file(tmp_path))
    params = logic_bench.straddle(defaults)
    low = logic_bench.spice_number(params["f_mid4"])
    high = logic_bench.spice_number(params["f_mid5"])
    assert low == pytest.approx(784e6)
    assert high == pytest.approx(828e6)
    # each curve moves whole, so its three points keep their ratios
    assert logic_bench.spice_number(params["f_high4"]) / low == pytest.approx(800 / 750, rel=1e-3)


class LockTrace:
    """A trace stand-in with lock rising at given times and a band in force from given times."""

    def __init__(self, rises, bands):
        self.rises, self.bands = rises, bands

    def edges(self, name, level, start=0.0, stop=None):
        assert (name, level) == ("lock", "1")
        return [t for t in self.rises if t >= start]

    def bus(self, names, time):
        assert names == logic_bench.BAND
        return [band for begin, band in self.bands if begin <= time][-1]


def window_parameters():
    # band b runs at 100 (b + 3) MHz at 0.85 V and gains 40% a volt, so 600 MHz sits at 0.85 V in band 3
    parameters = model.defaults() | {"v_low": 0.5, "v_mid": 0.85, "v_high": 1.2, "vdd_ref": 1.8, "vddr_ref": 1.8 - 0.038,
                                     "drop2": 0.038, "sens0": 0.0, "sens_step": 0.0, "sens_vdd": 0.0, "pull": 0.0,
                                     "pull_curve": 0.0}
    for band in range(8):
        middle = 100e6 * (band + 3)
        for place, volts in (("low", 0.5), ("mid", 0.85), ("high", 1.2)):
            parameters[f"f_{place}{band}"] = middle * math.exp(0.4 * (volts - 0.85))
    return parameters


def test_window_check_passes_bands_whose_lock_point_is_inside():
    span = logic_bench.RATIO_SPAN
    trace = LockTrace([30e-6, span + 30e-6, 2 * span + 30e-6], [(0.0, 3), (span, 4), (2 * span, 5)])
    reasons = []
    logic_bench.check_window(window_parameters(), 1.8)(trace, reasons, None)
    assert reasons == []


def test_window_check_names_a_band_that_locks_outside_and_a_missing_lock():
    span = logic_bench.RATIO_SPAN
    # band 2 reaches 700 MHz only above 2 V, and ratio 8 never locks
    trace = LockTrace([30e-6, span + 30e-6], [(0.0, 3), (span, 2)])
    reasons = []
    logic_bench.check_window(window_parameters(), 1.8)(trace, reasons, None)
    assert len(reasons) == 2
    assert "ratio 7" in reasons[0] and "ratio 8" in reasons[1]


def bench_cases():
    return logic_bench.cases(logic_bench.model_defaults())


def test_sequence_and_trim_selections_split_the_bench():
    chosen = bench_cases()
    groups = logic_bench.selections(chosen)
    sequence = [case.name for case in groups["sequence"]]
    trim = [case.name for case in groups["trim"]]
    assert sorted(sequence + trim) == sorted(case.name for case in chosen)
    assert len(set(sequence + trim)) == len(sequence) + len(trim) == len(chosen)
    # the sequence bench carries logic_cases (at least 8) and a calibration that cannot succeed
    assert len(sequence) >= 8
    assert "over_compensated" in sequence and "under_compensated" in trim
    assert {"cold_start_ratio_8", "reset_in_trim", "band_midpoint"} <= set(trim)
    assert {"timeout", "agreeing_trips", "window_ss_hot", "reference_outage"} <= set(sequence)


def test_select_keeps_the_bench_order():
    chosen = bench_cases()
    names = [case.name for case in logic_bench.select(chosen, "timeout,cold_start_ratio_7")]
    assert names == ["cold_start_ratio_7", "timeout"]
    assert [case.name for case in logic_bench.select(chosen, "trim")] == list(logic_bench.TRIM_CASES)
    assert logic_bench.select(chosen, "sequence,trim") == chosen
    assert logic_bench.select(chosen, "all") == chosen


@pytest.mark.parametrize("text", ["", " ", "trim,", ",trim", "trims", "cold_start_ratio_9", "trim,timeouts"])
def test_garbled_selection_fails(text):
    with pytest.raises(BenchError):
        logic_bench.select(bench_cases(), text)


def test_trim_selection_fails_when_a_case_is_renamed():
    chosen = [case for case in bench_cases() if case.name != "slow_pole_ss_hot"]
    with pytest.raises(BenchError, match="slow_pole_ss_hot"):
        logic_bench.selections(chosen)


def test_bench_refuses_a_garbled_selection_before_running(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["--cases", "trim,nothing"]) == 1
    assert "nothing" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
