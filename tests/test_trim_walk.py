import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
sys.path.insert(0, str(RTL))

import trim_walk  # noqa: E402
from pllbench.common import BenchError  # noqa: E402

PASSING = """case null_0: pass (12 halves)
case null_5: pass (10 halves)
failures = 0
cases = 2
../../rtl/pll_ctrl_trim_tb.sv:281: $finish called at 233645000 (1ps)
"""

FAILING = """case null_0: FAIL (10 halves)
  null_0: half 3 measured 11000 stepping down, expected 01000 stepping down
  null_0: final trim 10000, expected 00000
case null_5: pass (10 halves)
failures = 2
cases = 2
"""


# parser

def test_passing_log():
    found = trim_walk.read_log(PASSING)
    assert (found["failures"], found["cases"]) == (0, 2)
    assert found["results"]["null_5"] == {"passed": True, "halves": 10, "reasons": []}


def test_failing_log_keeps_reasons_by_case():
    found = trim_walk.read_log(FAILING)
    assert found["failures"] == 2
    assert not found["results"]["null_0"]["passed"]
    assert found["results"]["null_0"]["reasons"][1] == "final trim 10000, expected 00000"


@pytest.mark.parametrize("text, message", [
    (PASSING.replace("failures = 0\n", ""), "printed no failures"),
    (PASSING.replace("cases = 2", "cases = 3"), "counted 3 cases and printed 2"),
    (FAILING.replace("failures = 2", "failures = 1"), "counted 1 failures and printed 2 reasons"),
    (PASSING + "failures = 0\n", "failures printed twice"),
    (PASSING.replace("case null_5", "case null_0"), "printed twice"),
    ("  null_0: a reason\n" + PASSING, "no result line before it"),
    (PASSING.replace("null_5: pass", "null_5: FAIL"), "failed with none"),
    (PASSING + "ERROR: something\n", "unread line"),
    ("failures = 0\ncases = 0\n", "counted 0 cases"),
])
def test_bad_logs_fail(text, message):
    with pytest.raises(BenchError, match=message):
        trim_walk.read_log(text)


# the testbench on the RTL

def test_clean_design_walks_every_case(tmp_path):
    found = trim_walk.run(tmp_path)
    assert (found["failures"], found["cases"]) == (0, 9)
    assert found["results"]["retried_null_21"]["halves"] == 12
    assert found["results"]["over_compensated"]["halves"] == 12


def test_swapped_keep_and_clear_fails_every_case(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL / "pll_ctrl.sv", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_keep_clear_swapped.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    found = trim_walk.run(tmp_path / "run", design=copy / "rtl" / "pll_ctrl.sv")
    assert found["cases"] == 9
    assert not any(result["passed"] for result in found["results"].values())


def test_silent_bench_fails(tmp_path):
    bench = tmp_path / "silent_tb.sv"
    bench.write_text("module silent_tb; initial $finish; endmodule\n")
    with pytest.raises(BenchError, match="printed no failures or cases"):
        trim_walk.run(tmp_path, bench=bench)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not found"):
        trim_walk.run(tmp_path)


def test_command_prints_its_figures(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(RTL / "trim_walk.py")], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "failures = 0" in lines and "cases = 9" in lines
    assert (tmp_path / "trim_walk.log").exists()
