"""Open-loop tuning of the ring on the whole core, with vctrl forced."""

import concurrent.futures

import numpy as np

import measure

from .common import SUPPLY_PRESET, TRIM_PRESET, bits, control_sources, report, run_ngspice, setting, workers
from .core import core_instance, deck_head

TUNING_POINTS = [0.4, 0.5, 0.65, 0.85, 1.05, 1.2, 1.3]
MIDDLE = 0.85


def tuning_deck(where, band, vctrl, trim=TRIM_PRESET, supply=SUPPLY_PRESET, ratio_code=2, stop=40e-9):
    """pll_core with the loop open and vctrl driven by a source, so every block and wire estimate is the core's own."""
    controls = bits("band", band, 3) | bits("trim", trim, 5) | bits("ratio", ratio_code, 2)
    controls |= {f"sel{index}": int(index == supply) for index in (1, 2, 3)}
    controls |= {"ref": 0, "loop_en": 0, "pump_reset": 0, "vctrl_preset": 0}
    lines = [
        deck_head(where, f"ring tuning, band {band}, vctrl {vctrl}"),
        *control_sources(controls, where["vdd"]),
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        *core_instance(),
        f"vtune xcore.vctrl 0 {vctrl}",
        ".save v(xcore.outp) v(xcore.outn)",
        f".tran 10p {stop:g} 0 10p",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let ring = v(xcore.outp) - v(xcore.outn)",
        "wrdata ring.txt ring",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_frequency(where, band, vctrl, name, **options):
    folder = where["folder"] / name
    run_ngspice(tuning_deck(where, band, vctrl, **options), folder, "tuning")
    table = measure.read_table(folder / "ring.txt", ["ring"])
    return measure.frequency(table["time"], table["ring"], 0.0, skip=15e-9)


def find_band(where, target):
    """The band whose ring frequency at mid window lies nearest the target."""
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        mids = list(pool.map(lambda band: ring_frequency(where, band, MIDDLE, f"tune_b{band}_mid"), range(8)))
    return int(np.argmin([abs(np.log(f / target)) for f in mids]))


def tuning(arguments):
    """Ring frequency of every band over the control range, at trim 10000 on V2."""
    where = setting()
    points = [(band, vctrl) for band in range(8) for vctrl in TUNING_POINTS]
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        found = list(pool.map(lambda point: ring_frequency(where, *point, f"b{point[0]}_{point[1]:.2f}"), points))
    lines = ["band vctrl freq"] + [f"{band} {vctrl} {freq:.6e}" for (band, vctrl), freq in zip(points, found)]
    (where["folder"] / "tuning.txt").write_text("\n".join(lines) + "\n")
    table = np.array(found).reshape(8, len(TUNING_POINTS)) / 1e6
    window = [index for index, vctrl in enumerate(TUNING_POINTS) if 0.5 <= vctrl <= 1.2]
    low, high = table[:, window[0]], table[:, window[-1]]
    slope = np.diff(np.log(table), axis=1) / np.diff(TUNING_POINTS)
    report({"window_fmin_mhz": low.min(), "window_fmax_mhz": high.max(), "least_overlap_pct": measure.least_overlap(low, high),
            "least_slope_per_v": slope[:, window[0]:window[-1]].min(), "most_slope_per_v": slope[:, window[0]:window[-1]].max()})


def add_commands(commands):
    one = commands.add_parser("tuning", help="ring frequency of every band over the control range")
    one.set_defaults(action=tuning)
