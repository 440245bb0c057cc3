import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "views_table.py"
ROWS = ("ring_fmax_v1", "sensitivity_600", "sensitivity_800", "ring_step_phase", "d2s_duty_low", "d2s_duty_high")


def recorded(path):
    lines = ["# results", "", "| row | limit | tt | ss_hot | ff_cold | unit | from | bench | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += [f"| {row} | x | 100 | 200 | 300 | u | schematic | b | met |" for row in ROWS]
    path.write_text("\n".join(lines) + "\n")


def run_folder(spec, codes=True):
    records = ["row,where,value,unit,netlist"]
    records += [f"{row},{corner},{value},u,schematic" for row in ROWS
                for corner, value in (("tt", 90), ("ss_hot", 180), ("ff_cold", 270))]
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("\n".join(records) + "\n")
    for corner in ("tt", "ss_hot", "ff_cold"):
        folder = spec / "calibration" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("trim_600_code = 11\n" + ("trim_800_code = 8\n" if codes else ""))


def document(path):
    path.write_text("Title\n=====\n\n.. views table: start\n\nstale table\n\n.. views table: end\n\nAfter.\n")


def test_table_between_markers(tmp_path):
    recorded(tmp_path / "schematic.md")
    run_folder(tmp_path / "spec")
    document(tmp_path / "views.rst")
    subprocess.run([sys.executable, SCRIPT, tmp_path / "spec", "--run", "run of commit abc",
                    "--schematic", tmp_path / "schematic.md", "--document", tmp_path / "views.rst"], check=True)
    text = (tmp_path / "views.rst").read_text()
    assert "stale table" not in text and text.endswith("After.\n")
    assert "     - 100 / 90" in text and "     - 0.900" in text and "01011 and 01000" in text


def test_missing_code_fails(tmp_path):
    recorded(tmp_path / "schematic.md")
    run_folder(tmp_path / "spec", codes=False)
    document(tmp_path / "views.rst")
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "spec", "--run", "r", "--schematic", tmp_path / "schematic.md",
                             "--document", tmp_path / "views.rst"], capture_output=True, text=True)
    assert result.returncode == 1 and "trim_800_code" in result.stderr
    assert "stale table" in (tmp_path / "views.rst").read_text()
