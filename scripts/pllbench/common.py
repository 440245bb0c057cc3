"""Running ngspice for the command benches, and the corner's setting from signoff."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
REFERENCE_HZ = 100e6
RATIO_CODES = {6: 0, 7: 1, 8: 2}
TRIM_PRESET = 0b10000
SUPPLY_PRESET = 2
# the preset gate's divider holds vctrl here during the band search
VMID_SHARE = 0.474
# the control window: the pump's currents and the ring's gain hold over it, with vmid near its middle
CONTROL_WINDOW = (0.5, 1.2)
# rshunt lets the operating point converge with the dynamic nodes of the divider, so that .ic holds
TRAP = ".option method=trap reltol=1e-3 itl4=50 rshunt=1e12"
# KLU gave the figures of the default Sparse solver to a few femtoseconds of edge time, at about 12% less CPU, on
# the spur, charge and watch decks and on the ring decks with vctrl forced (a 14-code trim walk at tt: 47.6 s
# against 54.4 s). The loop bench's closed run takes it too, by its --solver option.
KLU = ".option klu"

# every stepping method failed and the operating point fell back to a transient start, which drops every .ic
FALLBACK = re.compile(r"Transient op started", re.IGNORECASE)
FAULT = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|Unable to open")


class BenchError(Exception):
    """A simulation that failed or gave nothing to measure."""


def bits(name, value, width):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def setting():
    """The corner's files and conditions from signoff's environment."""
    wanted = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this through signoff")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        "temp": float(os.environ.get("SIGNOFF_TEMP") or 27),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 0),
    }


def workers():
    """ngspice runs at a time in one command.

    signoff already runs every bench, corner and sample side by side on all the cores, and extra ngspice
    processes there cost CPU without saving time, so a command under signoff runs one at a time. PLL_WORKERS
    sets the count for the long runs outside CI."""
    chosen = os.environ.get("PLL_WORKERS")
    if chosen:
        if not chosen.isdigit() or int(chosen) < 1:
            raise BenchError(f"PLL_WORKERS={chosen!r} is not a positive count")
        return int(chosen)
    return 1 if os.environ.get("SIGNOFF_DIR") else max(1, round((os.cpu_count() or 3) / 3))


def check_log(text, where):
    """Fail on an ngspice error, or on an operating point that fell back to a transient start."""
    faults = [line for line in text.splitlines() if FAULT.search(line)]
    if faults:
        raise BenchError(f"ngspice failed on {where}: {faults[0].strip()}")
    fallback = [line for line in text.splitlines() if FALLBACK.search(line)]
    if fallback:
        raise BenchError(f"the operating point of {where} fell back ({fallback[0].strip()}), so its initial conditions were lost")


def run_ngspice(deck, folder, name):
    """Run one deck in folder, and return its output and its own CPU seconds. An ngspice error or a non-zero exit fails."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    # signoff's own start-up file (SPICE_USERINIT_DIR) sets one thread and the kit's behaviour, and a .spiceinit
    # in the run folder would take its place, so one is written only for a run outside signoff
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    # the child is reaped here, so its CPU time is its own even with other runs in other threads
    with subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log.write_text(output)
    if process.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {process.returncode}): see {log}")
    check_log(output, path)
    return output, usage.ru_utime


def control_sources(controls, vdd):
    return [f"v{name} {name} 0 {vdd if level else 0}" for name, level in controls.items()]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
