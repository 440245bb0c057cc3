import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "vco.sp"
FIRST_LINE = "  * phase gained over the settled response after each step"

PERIOD_V3 = 1.25e-9
PERIOD_V1 = 1.262e-9
SETTLING = 2e-9
# centroids of the made-up vddr ramps below
FALL_TIME = 16.25e-9
RISE_TIME = 60.25e-9


def step_phase_block():
    """The bench's own lines that read the step phase, up to the end of its loop over trim codes."""
    lines = BENCH.read_text().splitlines()
    start = lines.index(FIRST_LINE)
    stop = lines.index("end", start)
    return "\n".join(lines[start:stop])


def ring_deck(gained_fall, gained_rise, stops_at=None):
    """A ring of sine sources whose phase runs ahead of its settled period by the given times after each step."""
    settle = lambda start: f"(1 - exp(-(time - {start})/{SETTLING}))"
    after_fall = f"({FALL_TIME}/{PERIOD_V3} + (time - {FALL_TIME})/{PERIOD_V1} + {gained_fall}/{PERIOD_V1}*{settle(FALL_TIME)})"
    at_rise = after_fall.replace("time", str(RISE_TIME))
    after_rise = f"({at_rise} + (time - {RISE_TIME})/{PERIOD_V3} + {gained_rise}/{PERIOD_V3}*{settle(RISE_TIME)})"
    phase = f"(time < {FALL_TIME} ? time/{PERIOD_V3} : (time < {RISE_TIME} ? {after_fall} : {after_rise}))"
    swing = "1" if stops_at is None else f"(time < {stops_at} ? 1 : 0)"
    return "\n".join([
        "* made-up ring for the step phase",
        "vsupply vddr 0 pwl(0 1.78 16n 1.78 16.5n 1.742 60n 1.742 60.5n 1.78)",
        f"bp outp 0 v = {swing}*sin(2*pi*{phase})",
        f"bn outn 0 v = -{swing}*sin(2*pi*{phase})",
        ".control",
        "foreach code 10000 00000",
        "  tran 10p 94n 0 10p",
        step_phase_block(),
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def run(deck, folder):
    assert shutil.which("ngspice"), "the step phase needs ngspice"
    (folder / "ring.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, capture_output=True, text=True)
    figures = dict(re.findall(r"^(step_phase_\w+) = (\S+)$", done.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}, done.stdout + done.stderr


@pytest.mark.parametrize("fall, rise", [(-40e-12, 25e-12), (15e-12, -30e-12)])
def test_signed_phases_and_the_larger_magnitude(fall, rise, tmp_path):
    figures, log = run(ring_deck(fall, rise), tmp_path)
    for code in ("10000", "00000"):
        assert figures[f"step_phase_v3_to_v1_trim{code}_ps"] == pytest.approx(fall * 1e12, abs=0.3), log
        assert figures[f"step_phase_v1_to_v3_trim{code}_ps"] == pytest.approx(rise * 1e12, abs=0.3), log
    worst = max(abs(fall), abs(rise)) * 1e12
    assert figures["step_phase_worst_ps"] == pytest.approx(worst, abs=0.3)
    assert figures["step_phase_worst_trim00000_ps"] == pytest.approx(worst, abs=0.3)


def test_a_ring_that_switches_period_at_the_centroid_gains_nothing(tmp_path):
    figures, log = run(ring_deck(0, 0), tmp_path)
    assert figures["step_phase_v3_to_v1_trim10000_ps"] == pytest.approx(0, abs=0.3), log
    assert figures["step_phase_v1_to_v3_trim10000_ps"] == pytest.approx(0, abs=0.3), log


def test_a_ring_that_stops_gives_no_figure(tmp_path):
    figures, log = run(ring_deck(-40e-12, 25e-12, stops_at="30n"), tmp_path)
    assert not figures
    assert "fewer than three crossings" in log and "Error" in log
