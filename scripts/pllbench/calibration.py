"""Supply sensitivity of the ring on the whole core, and the half-measurements of the trim search on transistors."""

import concurrent.futures
import math

import numpy as np

from .common import REFERENCE_HZ, RATIO_CODES, TRIM_PRESET, BenchError, bits, control_sources, report, run_ngspice, setting, workers
from .core import core_instance, deck_head

SUPPLY_STEPS = (-0.01, 0.0, 0.01)
STEP_S = 25e-12
SETTLE_S = 15e-9
MEASURE_S = 40e-9
SEARCH_S = 16e-9
VMID_SHARE = 0.474
WINDOW = (0.5, 1.2)
TUNING_SLOPE = 0.42
FREQUENCY_TOLERANCE = 1e-3
ZERO = 0b00000
FULL = 0b11111
V1, V2, V3 = 1, 2, 3


class Table:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path, names):
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise BenchError(f"no simulation output at {path} ({error.strerror})") from None
        rows = [line.split() for line in lines if line.strip()]
        if len(rows) < 4:
            raise BenchError(f"{path} holds no table")
        head = rows[0]
        missing = [name for name in names if name not in head]
        if missing:
            raise BenchError(f"{path} has no column {', '.join(missing)} (it has {', '.join(head)})")
        if any(len(row) != len(head) for row in rows[1:]):
            raise BenchError(f"{path} has rows of unequal width")
        try:
            data = np.array(rows[1:], dtype=float)
        except ValueError:
            raise BenchError(f"{path} holds a value that is not a number") from None
        if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
            raise BenchError(f"{path} holds a value that is not finite, or time that does not advance")
        self.time = data[:, 0]
        self.columns = {name: data[:, head.index(name)] for name in names}

    def __getitem__(self, name):
        return self.columns[name]


# measurement

def rising_edges(time, signal, level):
    """Interpolated times at which signal rises through level."""
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def fitted_frequency(edges, least=8):
    """Frequency from a straight-line fit of edge number against edge time."""
    if len(edges) < least:
        raise BenchError(f"only {len(edges)} rising edges, fewer than the {least} that a frequency needs")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    return 1 / period


def sensitivity(supplies, frequencies):
    """Relative frequency change per relative supply change (0.01 is 1% per %), about the middle point."""
    supplies, frequencies = np.asarray(supplies, float), np.asarray(frequencies, float)
    if len(supplies) < 2 or len(supplies) != len(frequencies) or np.ptp(supplies) <= 0:
        raise BenchError("a sensitivity needs two or more distinct supply points, each with a frequency")
    if np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise BenchError("a sensitivity needs positive, finite frequencies")
    middle = np.argsort(supplies)[len(supplies) // 2]
    relative_supply = supplies / supplies[middle] - 1
    relative_frequency = frequencies / frequencies[middle] - 1
    return float(np.polyfit(relative_supply, relative_frequency, 1)[0])


def successive_search(under_compensated, width=5):
    """The code that a sign-only binary search keeps: each bit from the top is set on trial and kept
    while the ring is still under-compensated there (frequency rising with supply)."""
    code = 0
    trials = []
    for bit in reversed(range(width)):
        trial = code | (1 << bit)
        under = under_compensated(trial)
        trials.append((trial, under))
        if under:
            code = trial
    return code, trials


def first_trip(time, high, low, level, start, stop):
    """The comparator that trips first between start and stop ("hi", "lo" or None) and its time."""
    trips = []
    for name, signal in (("hi", high), ("lo", low)):
        edges = rising_edges(time, signal, level)
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges):
            trips.append((edges[0], name))
        elif signal[np.searchsorted(time, start)] >= level:
            trips.append((start, name))
    if not trips:
        return None, None
    moment, name = min(trips)
    return name, moment


def decision(down_trip, up_trip):
    """The search's reading of two halves: under, over, or None where they agree or one timed out."""
    if (down_trip, up_trip) == ("hi", "lo"):
        return "under"
    if (down_trip, up_trip) == ("lo", "hi"):
        return "over"
    return None


# open loop on the whole core

def supply_selects(supply):
    return {f"sel{index}": int(index == supply) for index in (V1, V2, V3)}


def open_loop_deck(where, point, scale=0.0, hold=None, step=STEP_S, stop=SETTLE_S + MEASURE_S):
    """The core with its loop switch open and vctrl forced, on a supply moved by scale (0.01 is +1%).
    hold forces vddr, so that vdd reaches the ring only through the bias block."""
    vdd = where["vdd"] * (1 + scale)
    controls = (bits("band", point["band"], 3) | bits("trim", point["trim"], 5) | bits("ratio", RATIO_CODES[point["ratio"]], 2)
                | supply_selects(point.get("supply", V2)) | {"loop_en": 0, "pump_reset": 0, "vctrl_preset": 0})
    half = 0.5 / REFERENCE_HZ
    lines = [
        deck_head(where, f"open loop, band {point['band']}, trim {point['trim']:05b}, vctrl {point['vctrl']:.4f} V, supply {scale:+.3f}"),
        *control_sources(controls, vdd),
        f"vref ref_source 0 pulse(0 {vdd:.6g} {half:.6g} 40p 40p {half - 40e-12:.6g} {2 * half:.6g})",
        "rref ref_source ref 200",
        f"vstart ring_start 0 pwl(0 {vdd:.6g} 2n {vdd:.6g} 2.05n 0)",
        f"vtune xcore.vctrl 0 {point['vctrl']:.6f}",
        *([f"vhold xcore.vddr 0 {hold:.6f}"] if hold is not None else []),
        *core_instance(),
        ".save v(clk_out) v(xcore.vddr)",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".control",
        f"alter vsup dc={vdd:.6f}",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let clk_out = v(clk_out)", "let vddr = v(xcore.vddr)",
        "wrdata open.txt clk_out vddr",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_open_loop(where, point, name, **options):
    """Output frequency of one open-loop run after its settling time, and the mean vddr there."""
    folder = where["folder"] / name
    vdd = where["vdd"] * (1 + options.get("scale", 0.0))
    run_ngspice(open_loop_deck(where, point, **options), folder, "open")
    table = Table(folder / "open.txt", ["clk_out", "vddr"])
    edges = rising_edges(table.time, table["clk_out"], vdd / 2)
    frequency = fitted_frequency(edges[edges >= SETTLE_S])
    inside = table.time >= SETTLE_S
    vddr = np.trapezoid(table["vddr"][inside], table.time[inside]) / np.ptp(table.time[inside])
    return frequency, float(vddr)
