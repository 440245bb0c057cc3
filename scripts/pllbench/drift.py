"""Ring drift from -40 to 125 C at the band and trim codes frozen at one end, and the model loop held at the other."""

import concurrent.futures
import math
import re
import sys

import numpy as np

import measure

from . import model, tuning
from .calibration import picked_code
from .common import RATIO_CODES, REFERENCE_HZ, ROOT, BenchError, report, run_ngspice, setting, workers
from .core import NEVER, closing_point

sys.path.insert(0, str(ROOT / "rtl"))
import logic_bench  # noqa: E402

COLD, HOT = -40, 125
TEMPERATURES = (COLD, 27, HOT)
ENDS = {"cold": COLD, "hot": HOT}
RATIOS = (6, 8)
CURVE_POINTS = 7
# the hold starts as a step from the other end's lock point, which slow warming never makes, so the loop gets
# time to slip cycles and pull in before it is judged
HOLD_RUN_S = 3e-6
JUDGED_CYCLES = 20
# band 7 can stop at vctrl 1.2 V at 125 C, which voids a fit whose top point is there, so both ends are fitted
# with the top point here, well inside the window and above every lock point of 600 and 800 MHz
TOP_POINT_V = 1.05


def label(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


# the corner at another temperature

def temperature_header(text, temp):
    """The corner's header with its one .temp line set to temp."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
    if len(found) != 1:
        raise BenchError(f"the corner's header holds {len(found)} .temp lines, so its temperature can't be set")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def at_temperature(where, temp):
    """The corner's setting with its own folder and a header at temp."""
    folder = where["folder"] / f"temp_{label(temp)}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(temperature_header(where["header"].read_text(), temp))
    return where | {"folder": folder, "header": header, "temp": float(temp)}


# budget on one tuning curve

def finite_curve(vctrl, frequency):
    """The curve up to its first level without a frequency, since a ring that stopped gives nothing above it."""
    vctrl, frequency = np.asarray(vctrl, dtype=float), np.asarray(frequency, dtype=float)
    if len(vctrl) != len(frequency) or np.any(np.diff(vctrl) <= 0):
        raise measure.MeasureError("a tuning curve needs one frequency a level and rising vctrl")
    missing = np.nonzero(~np.isfinite(frequency))[0]
    end = missing[0] if len(missing) else len(frequency)
    if end < 3:
        raise measure.MeasureError(f"only {end} levels with a frequency at the bottom of the curve")
    return vctrl[:end], frequency[:end]


def frequency_at(vctrl, frequency, point):
    """Frequency at point, by straight lines through ln f, extended past the ends."""
    vctrl, frequency = finite_curve(vctrl, frequency)
    logs = np.log(frequency)
    index = min(max(int(np.searchsorted(vctrl, point)), 1), len(vctrl) - 1)
    slope = (logs[index] - logs[index - 1]) / (vctrl[index] - vctrl[index - 1])
    return float(math.exp(logs[index - 1] + slope * (point - vctrl[index - 1])))


def held_vctrl(vctrl, frequency, target):
    """The vctrl at which the curve gives target, and whether the curve reaches it.

    Past an end the vctrl is extended along ln f from the last two levels, so a target out of reach
    reads as a vctrl outside the window."""
    vctrl, frequency = finite_curve(vctrl, frequency)
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the ring's frequency does not rise with vctrl")
    found = tuning.lock_point(vctrl, frequency, target)
    if found is not None:
        return found[0], True
    ends = slice(0, 2) if target < frequency[0] else slice(-2, None)
    slope = np.diff(np.log(frequency[ends]))[0] / np.diff(vctrl[ends])[0]
    anchor = 0 if target < frequency[0] else -1
    return float(vctrl[anchor] + math.log(target / frequency[anchor]) / slope), False


def headroom(point, window):
    """Distance in V from point to the nearer edge of the window, negative outside it."""
    low, high = window
    if not low < high:
        raise measure.MeasureError(f"the window {low:.3f} to {high:.3f} V is empty")
    return min(point - low, high - point)


def budget(curves, windows, pick, target):
    """Drift and headroom at codes frozen at pick.

    curves: temperature to (vctrl, frequency) at the frozen codes, windows: temperature to (low, high).
    Returns the vctrl held at pick and, for each temperature, the frequency at that vctrl, its drift from
    the one at pick in %, the vctrl that holds target there, whether the curve reached it, and its headroom in V."""
    held, reached = held_vctrl(*curves[pick], target)
    if not reached:
        raise measure.MeasureError(f"the frozen codes do not reach {target / 1e6:.0f} MHz at {pick:g} C")
    # drift is taken against the same interpolation at pick, so that it reads zero there
    reference = frequency_at(*curves[pick], held)
    found = {}
    for temp, curve in curves.items():
        frequency = frequency_at(*curve, held)
        vctrl, inside = held_vctrl(*curve, target)
        found[temp] = {"frequency": frequency, "drift": 100 * (frequency / reference - 1), "vctrl": vctrl,
                       "reached": inside, "headroom": headroom(vctrl, windows[temp])}
    return held, found


def worst(found):
    """The temperature of the largest drift magnitude and the one of least headroom."""
    if not found:
        raise measure.MeasureError("no temperature to judge")
    drift = max(found, key=lambda temp: abs(found[temp]["drift"]))
    least = min(found, key=lambda temp: found[temp]["headroom"])
    return drift, least


# transistor runs

def window(where):
    pump, _, cpu = tuning.pump_sweep(where, where["folder"] / "pump")
    return tuning.control_window(*pump), cpu


def frozen_curve(where, band, trim, ratio, levels):
    name = f"ring_b{band}_t{trim:05b}_r{ratio}"
    frequencies, problems, cpu = tuning.ring_curve(where, band, levels, name, trim=trim, ratio_code=RATIO_CODES[ratio])
    return frequencies, problems, cpu


# model runs

def calibrated_codes(where, parameters, ratio, library, osdi):
    """Band and trim that the logic picks around the model from a cold start, with cal_fail and the CPU seconds."""
    values = {name: f"{value:.9g}" for name, value in sorted(parameters.items())}
    case = logic_bench.calibration_case(ratio, values, where["vdd"])
    codes, cpu = logic_bench.calibrate(case, where["folder"] / "logic", library, osdi)
    return {"band": codes["band"], "trim": picked_code(codes, ratio), "cal_fail": codes["cal_fail"]}, cpu


def held_lock(where, parameters, start_vctrl, band, trim, ratio, name):
    """The model at this end from vctrl start_vctrl with the codes frozen, the loop closed at zero phase error.
    Returns whether it is locked over the last JUDGED_CYCLES, its mean vctrl there, and the CPU seconds."""
    folder = where["folder"] / name
    vdd = where["vdd"]
    library = model.compile_oscillator(folder)
    run_ngspice(model.loop_deck(library, parameters, vdd, band, start_vctrl, ratio, NEVER, 60e-9, trim=trim), folder / "open", "model")
    table = measure.read_table(folder / "open" / "loop.txt", list(model.LOOP_SAVES))
    start = closing_point(table, vdd, 0.0, 30e-9)
    deck = model.loop_deck(library, parameters, vdd, band, start_vctrl, ratio, start, start[2] + HOLD_RUN_S, trim=trim)
    _, cpu = run_ngspice(deck, folder, "model")
    return judge_hold(folder / "loop.txt", vdd, ratio) | {"cpu": cpu}


def judge_hold(path, vdd, ratio):
    table = measure.read_table(path, list(model.LOOP_SAVES))
    time = table["time"]
    locked, figures = measure.lock_judgement(time, table["ref"], table["fb"], table["clk_out"], table["vctrl"], vdd / 2, ratio,
                                             JUDGED_CYCLES)
    edges = measure.rising_edges(time, table["ref"], vdd / 2)[-(JUDGED_CYCLES + 1):]
    return {"locked": int(locked), "vctrl": float(np.mean(measure.cycle_means(time, table["vctrl"], edges))),
            "period_error_pct": figures["period_error_pct"]}


def held_sensitivity(parameters, codes):
    """The model's supply sensitivity at the other end's fit for frozen codes, tables included."""
    return model.code_sensitivity(parameters, codes["trim"], codes["band"])


# the command

def end_fit(where):
    return model.fit(where, tuning_volts=model.TUNING_VOLTS | {"high": TOP_POINT_V})[0]


class Failures:
    """Jobs that failed, kept so that every figure still gets printed before the command fails."""

    def __init__(self):
        self.found = []

    def result(self, job, what):
        try:
            return job.result()
        except (BenchError, measure.MeasureError) as error:
            self.found.append(f"{what}: {error}")
            return None


def drift(arguments):
    where = setting()
    failures = Failures()
    ends = {temp: at_temperature(where, temp) for temp in TEMPERATURES}
    figures = {}

    # model fits at both ends, logic built beside them
    fits = {}
    with concurrent.futures.ThreadPoolExecutor(1) as side:
        built = side.submit(logic_bench.build_library, where["folder"] / "logic")
        for end, temp in ENDS.items():
            try:
                fits[end] = end_fit(ends[temp])
            except (BenchError, measure.MeasureError) as error:
                failures.found.append(f"model fit at {temp:g} C: {error}")
                continue
            model.write_parameters(fits[end], ends[temp]["folder"] / "model_parameters.sp")
        tools = failures.result(built, "logic build")

    # windows at every temperature, and the codes that the logic picks at each end
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        windows = {temp: pool.submit(window, ends[temp]) for temp in TEMPERATURES}
        picks = {}
        if tools:
            picks = {(end, ratio): pool.submit(calibrated_codes, ends[ENDS[end]], fits[end], ratio, *tools)
                     for end in fits for ratio in RATIOS}
        windows = {temp: failures.result(job, f"window at {temp:g} C") for temp, job in windows.items()}
        picks = {key: failures.result(job, f"calibration at {ENDS[key[0]]:g} C, ratio {key[1]}") for key, job in picks.items()}
    windows = {temp: found[0] for temp, found in windows.items() if found}
    codes = {key: found[0] for key, found in picks.items() if found}
    for temp, (low, high) in windows.items():
        figures |= {f"window_low_{label(temp)}_v": low, f"window_high_{label(temp)}_v": high}
    for (end, ratio), found in codes.items():
        figures |= {f"band_{ratio}00_{end}": found["band"], f"trim_{ratio}00_{end}": found["trim"],
                    f"cal_fail_{ratio}00_{end}": found["cal_fail"]}
    report(figures)
    if len(windows) < len(TEMPERATURES) or not codes:
        raise BenchError("; ".join(failures.found))

    # frozen codes on transistors at every temperature, and the model at the other end
    levels = np.linspace(min(low for low, _ in windows.values()), max(high for _, high in windows.values()), CURVE_POINTS)
    frozen = {(found["band"], found["trim"], ratio) for (_, ratio), found in codes.items()}
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        curves = {(key, temp): pool.submit(frozen_curve, ends[temp], *key, levels) for key in sorted(frozen) for temp in TEMPERATURES}
        holds = {}
        for (end, ratio), found in codes.items():
            other = "hot" if end == "cold" else "cold"
            if other not in fits:
                continue
            try:
                start = model.lock_vctrl(fits[end], found["band"], ratio * REFERENCE_HZ, trim=found["trim"])
            except BenchError as error:
                failures.found.append(f"model lock point at {ENDS[end]:g} C, ratio {ratio}: {error}")
                continue
            holds[(end, ratio)] = (start, pool.submit(held_lock, ends[ENDS[other]], fits[other], start, found["band"], found["trim"],
                                                      ratio, f"hold_{ratio}00_from_{end}"))
        curves = {key: failures.result(job, f"ring at band {key[0][0]}, trim {key[0][1]:05b}, {key[1]:g} C") for key, job in curves.items()}
        holds = {key: (start, failures.result(job, f"model held from {key[0]}, ratio {key[1]}")) for key, (start, job) in holds.items()}

    figures = {}
    for key, found in curves.items():
        if found and found[1]:
            failures.found.append(f"ring at band {key[0][0]}, trim {key[0][1]:05b}, {key[1]:g} C: {'; '.join(found[1])}")
    least_headroom, largest_drift, outside = math.inf, 0.0, 0
    for (end, ratio), found in sorted(codes.items()):
        key = (found["band"], found["trim"], ratio)
        runs = {temp: curves[(key, temp)] for temp in TEMPERATURES}
        if any(run is None for run in runs.values()):
            continue
        name = f"{ratio}00_{end}_codes"
        try:
            held, points = budget({temp: (levels, run[0]) for temp, run in runs.items()}, windows, ENDS[end], ratio * REFERENCE_HZ)
        except measure.MeasureError as error:
            failures.found.append(f"budget at {ratio}00 MHz, codes from {end}: {error}")
            continue
        figures[f"vctrl_{name}_held_v"] = held
        for temp, point in points.items():
            tag = f"{name}_{label(temp)}"
            figures |= {f"freq_{tag}_mhz": point["frequency"] / 1e6, f"drift_{tag}_pct": point["drift"],
                        f"vctrl_{tag}_v": point["vctrl"], f"headroom_{tag}_mv": 1e3 * point["headroom"]}
            outside += int(point["headroom"] < 0)
        drift_temp, least_temp = worst(points)
        span = 100 * (points[HOT]["frequency"] / points[COLD]["frequency"] - 1)
        figures |= {f"drift_{name}_span_pct": span, f"headroom_{name}_mv": 1e3 * points[least_temp]["headroom"]}
        least_headroom = min(least_headroom, points[least_temp]["headroom"])
        largest_drift = max(largest_drift, abs(points[drift_temp]["drift"]))
    for (end, ratio), (start, found) in sorted(holds.items()):
        if found is None:
            continue
        other = "hot" if end == "cold" else "cold"
        name = f"model_{ratio}00_{end}_to_{other}"
        sensitivity = held_sensitivity(fits[other], codes[(end, ratio)])
        figures |= {f"{name}_start_v": start, f"{name}_locked": found["locked"], f"{name}_vctrl_v": found["vctrl"],
                    f"{name}_sensitivity_pct": sensitivity,
                    f"{name}_period_error_pct": found["period_error_pct"], f"{name}_cpu_s": found["cpu"]}
        if ENDS[other] in windows:
            figures[f"{name}_headroom_mv"] = 1e3 * headroom(found["vctrl"], windows[ENDS[other]])
    if math.isfinite(least_headroom):
        figures |= {"drift_largest_pct": largest_drift, "headroom_least_mv": 1e3 * least_headroom, "temperatures_outside_window": outside}
    report(figures)
    if failures.found:
        raise BenchError("; ".join(failures.found))


def add_commands(commands):
    one = commands.add_parser("drift", help="ring drift from -40 to 125 C at frozen codes, and the model held at the other end")
    one.set_defaults(action=drift)
