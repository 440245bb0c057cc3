import os
import subprocess
import sys
from pathlib import Path

import pytest

from pllbench import common, core, loop
from stand_ins import fake_ngspice, signoff_environment

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "pll.py"


def run(arguments, environment):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)


def test_loop_outside_signoff_fails_plainly():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = run(["loop"], environment)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr
    assert "locked" not in done.stdout


def test_loop_fails_when_ngspice_reports_an_error(tmp_path):
    environment = fake_ngspice(tmp_path, "Error: unknown subckt: xcore pll_core") | signoff_environment(tmp_path)
    done = run(["loop"], environment)
    assert done.returncode == 1
    assert "ngspice failed" in done.stderr and "unknown subckt" in done.stderr
    assert "locked" not in done.stdout


def test_loop_fails_when_ngspice_writes_no_table(tmp_path):
    environment = fake_ngspice(tmp_path, "Note: no errors") | signoff_environment(tmp_path)
    done = run(["loop"], environment)
    assert done.returncode == 1
    assert "no simulation output" in done.stderr


def test_loop_fails_when_ngspice_exits_non_zero(tmp_path):
    environment = fake_ngspice(tmp_path, "segmentation fault", code=139) | signoff_environment(tmp_path)
    done = run(["loop"], environment)
    assert done.returncode == 1
    assert "exit 139" in done.stderr


def test_run_ngspice_catches_a_timestep_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "doAnalyses: TRAN:  Timestep too small")["PATH"])
    with pytest.raises(common.BenchError, match="Timestep too small"):
        common.run_ngspice("* deck\n.end\n", tmp_path / "run", "deck")


def test_closing_point_leads_the_second_edge():
    import numpy as np
    from test_measure import square
    time = np.arange(0, 80e-9, 5e-12)
    table = {"time": time, "fb": square(time, 10e-9, 3.3e-9)}
    pre, first, close = core.closing_point(table, 1.8, 1e-9, 30e-9)
    assert pre == pytest.approx(34.3e-9, abs=1e-13)
    assert first == pytest.approx(42.3e-9, abs=1e-13)
    assert close == pytest.approx(39.3e-9, abs=1e-13)


def test_a_lost_preset_fails(tmp_path):
    import numpy as np
    table = {"vctrl": np.array([0.188, 0.188, 0.188])}
    with pytest.raises(common.BenchError, match="not at its preset 0.8500"):
        loop.check_preset(table, 0.85, tmp_path)
    loop.check_preset({"vctrl": np.array([0.8504, 0.86])}, 0.85, tmp_path)


def test_run_ngspice_fails_on_a_fallen_back_operating_point(tmp_path, monkeypatch):
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started"
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log)["PATH"])
    with pytest.raises(common.BenchError, match="fell back"):
        common.run_ngspice("* deck\n.end\n", tmp_path / "run", "deck")


def test_run_ngspice_passes_a_clean_log_and_sets_one_thread(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    log = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nv(out) = 1.0"
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log)["PATH"])
    output, _ = common.run_ngspice("* deck\n.end\n", tmp_path / "run", "deck")
    assert "v(out) = 1.0" in output
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_run_ngspice_keeps_signoffs_start_up_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "v(out) = 1.0")["PATH"])
    common.run_ngspice("* deck\n.end\n", tmp_path / "run", "deck")
    assert not (tmp_path / "run" / ".spiceinit").exists()
