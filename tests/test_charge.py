import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from pllbench import charge, pump  # noqa: E402
from pllbench.common import BenchError  # noqa: E402
from stand_ins import tran_stop  # noqa: E402

ICP = 64e-6
LEADS_PS = (0, 20, -20, 50, -50, 100, -100, 200, -200, 1000, -1000)


def pump_law(offset_c, excess_c=0.0, icp=ICP):
    """Charge per cycle of a pump with a fixed charge at zero lead and an extra excess_c tanh(lead / 50 ps)."""
    return {lead: offset_c + icp * lead * 1e-12 + excess_c * math.tanh(lead / 50) for lead in LEADS_PS}


def expected_gain(lead, excess_c):
    icp = ICP + excess_c * math.tanh(20) / 1e-9
    return (ICP * lead * 1e-12 + excess_c * math.tanh(lead / 50)) / (icp * lead * 1e-12)


def test_an_ideal_pump_has_unit_gain_and_its_offset():
    figures = charge.gain_figures(pump_law(0.768e-15))
    assert figures["charge_icp_ua"] == pytest.approx(64.0, rel=1e-9)
    for lead in (20, 50, 100, 200):
        assert figures[f"charge_gain_{lead}ps"] == pytest.approx(1.0, rel=1e-9)
    assert figures["charge_zero_lead_fc"] == pytest.approx(0.768, rel=1e-9)
    assert figures["static_offset_ps"] == pytest.approx(12.0, rel=1e-9)
    assert figures["charge_20ps_fc"] == pytest.approx(0.768 + 1.28, rel=1e-9)
    assert figures["charge_minus200ps_fc"] == pytest.approx(0.768 - 12.8, rel=1e-9)


def test_a_negative_offset_keeps_its_sign():
    figures = charge.gain_figures(pump_law(-0.64e-15))
    assert figures["charge_zero_lead_fc"] == pytest.approx(-0.64, rel=1e-9)
    assert figures["static_offset_ps"] == pytest.approx(-10.0, rel=1e-9)


def test_a_doubled_charge_near_lock_reads_twice():
    # the extra charge at 20 ps equals the pump's own
    excess = ICP * 20e-12 / math.tanh(0.4)
    figures = charge.gain_figures(pump_law(0.0, excess))
    assert figures["charge_icp_ua"] == pytest.approx(64.0 + excess / 1e-9 * 1e6 * math.tanh(20), rel=1e-9)
    assert figures["charge_gain_20ps"] == pytest.approx(expected_gain(20, excess), rel=1e-9)
    assert figures["charge_gain_20ps"] == pytest.approx(1.90, abs=0.01)
    assert figures["charge_gain_200ps"] == pytest.approx(expected_gain(200, excess), rel=1e-9)


def test_least_and_greatest_gain_in_both_orders():
    rising = charge.gain_figures(pump_law(0.0, -1e-15))
    falling = charge.gain_figures(pump_law(0.0, 1e-15))
    assert rising["charge_gain_min"] == rising["charge_gain_20ps"] < rising["charge_gain_max"] == rising["charge_gain_200ps"]
    assert falling["charge_gain_min"] == falling["charge_gain_200ps"] < falling["charge_gain_max"] == falling["charge_gain_20ps"]
    for figures in (rising, falling):
        gains = [figures[f"charge_gain_{lead}ps"] for lead in (20, 50, 100, 200)]
        assert len(set(gains)) == 4


def test_swapped_signs_fail():
    swapped = {lead: -value for lead, value in pump_law(0.0).items()}
    with pytest.raises(BenchError, match="does not rise"):
        charge.gain_figures(swapped)


@pytest.mark.parametrize("lead", [0, -20, 200, 1000])
def test_a_missing_lead_fails(lead):
    charges = pump_law(0.0)
    del charges[lead]
    with pytest.raises(BenchError, match=f"{lead} ps"):
        charge.gain_figures(charges)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.2 fC", None])
def test_a_garbled_charge_fails(value):
    charges = pump_law(0.0)
    charges[50] = value
    with pytest.raises(BenchError):
        charge.gain_figures(charges)


def test_charge_run_stops_just_after_its_last_read_cycle(tmp_path):
    where = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.8}
    sequence, read = charge.charge_sequence(LEADS_PS)
    start, period = 3e-9, 10e-9
    deck = charge.charge_deck(where, 0.9, sequence, start)
    stop = tran_stop(deck)
    # every cycle is integrated from a quarter period before its ref edge, the last one included
    last_end = start + (len(sequence) - 1) * period + 0.75 * period
    assert read[-1] == len(sequence) - 1
    assert stop == pytest.approx(last_end + pump.READ_MARGIN_S, abs=1e-15)
    assert stop < start + len(sequence) * period
