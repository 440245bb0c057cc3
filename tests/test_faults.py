import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def planted():
    faults = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            faults.append(pytest.param(fault, id=fault.get("name") or Path(fault["patch"]).stem))
    return faults


def touched(patch):
    return re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.MULTILINE)


@pytest.mark.parametrize("fault", planted())
def test_patch_says_it_is_a_deliberate_test_bug(fault):
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in " ".join(patch.read_text().splitlines()[:3])


@pytest.mark.parametrize("fault", planted())
def test_patch_applies_to_the_committed_files(fault, tmp_path):
    patch = ROOT / fault["patch"]
    files = touched(patch)
    assert files
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
    for name in files:
        assert (tmp_path / name).read_text() != (ROOT / name).read_text()


# signoff copies the built GDS with the project, so a patched layout script changes nothing unless the fault remakes it
@pytest.mark.parametrize("fault", planted())
def test_a_layout_fault_remakes_the_layout(fault):
    if any(name.startswith("layout/") for name in touched(ROOT / fault["patch"])):
        assert "make layout" in fault.get("build", "")


def rows_of(config):
    data = tomllib.loads(config.read_text())
    rows = {row["name"] for row in data.get("spec", [])}
    if "include" in data:
        rows |= rows_of(ROOT / data["include"])
    return rows


def test_every_patch_is_a_listed_fault():
    listed = {Path(fault.values[0]["patch"]).name for fault in planted()}
    assert listed == {path.name for path in (ROOT / "tests" / "faults").glob("*.patch")}


@pytest.mark.parametrize("config", sorted((ROOT / "signoff").glob("*.toml")), ids=lambda path: path.stem)
def test_every_fault_aims_at_a_row_of_its_configuration(config):
    rows = rows_of(config)
    for fault in tomllib.loads(config.read_text()).get("fault", []):
        kind, _, row = fault["fails"].partition(":")
        assert kind == "spec" and row in rows, fault["name"]
