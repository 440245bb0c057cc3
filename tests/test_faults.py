import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
ROWS = {row["name"] for path in ("pll.toml", "pll.limits.toml")
        for row in tomllib.loads((ROOT / "signoff" / path).read_text()).get("spec", [])}
FAULTS = CONFIG.get("fault", [])


def test_every_fault_is_listed():
    assert {fault["name"] for fault in FAULTS} == {path.stem for path in (ROOT / "tests" / "faults").glob("*.patch")}


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_fault_says_what_it_is_and_applies(fault):
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-d", str(ROOT), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_fault_aims_at_a_row(fault):
    kind, _, row = fault["fails"].partition(":")
    assert kind == "spec" and row in ROWS
