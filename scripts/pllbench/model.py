"""Behavioural model of pll_core: its fit on the core's own blocks at the corner, and the model runs of the benches."""

import concurrent.futures
import math
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

import measure

from . import charge, pump
from .common import (KLU, RATIO_CODES, REFERENCE_HZ, ROOT, SUPPLY_PRESET, TRIM_PRESET, VMID_SHARE, BenchError, bits,
                     control_sources, report, run_ngspice, setting, workers)
from .core import NEVER, PHASE_LEAD_S, RING_ONLY, closing_point, closing_sources, core_instance, deck_head

MODEL = ROOT / "model" / "pll_model.sp"
OSCILLATOR = ROOT / "model" / "ring_oscillator.va"
MODEL_PORTS = ("ref band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel1 sel2 sel3 ratio0 ratio1"
               " loop_en pump_reset vctrl_preset ring_start cmp_hi cmp_lo fb clk_out vdd 0")
BANDS = range(8)
TUNING_VOLTS = {"low": 0.5, "mid": 0.85, "high": 1.2}
# codes of the sensitivity tables: every carry of the DAC with its neighbours in the 800 MHz lock band,
# and a coarse set in the 600 MHz lock band
HIGH_CODES = (0, 6, 7, 8, 9, 14, 15, 16, 17, 22, 23, 24, 25, 31)
LOW_CODES = (0, 8, 12, 16, 20, 24, 31)
# codes of the first, coarse walks at one vctrl, which place the null, the lock band and the pull
FIRST_CODES = (0, 8, 16, 24, 31)
CARRY_PAIRS = ((6, 7), (7, 8), (8, 9), (14, 15), (15, 16), (16, 17), (22, 23), (23, 24), (24, 25))
TABLE_TARGETS = {"low": 6 * REFERENCE_HZ, "high": 8 * REFERENCE_HZ}
TABLE_CODES = {"low": LOW_CODES, "high": HIGH_CODES}
TABLE_LABELS = {"low": "600", "high": "800"}
SUPPLY_STEP = 0.01
# Each walk starts from the operating point on its own supply, because after a supply step the ring was
# still drifting 80 ns later. A trim change between codes that are on settles in 10 ns at tt, and the two
# walks differ only in their supply, so what is left of each change cancels in their ratio.
START_SETTLE_S = 15e-9
TRIM_SETTLE_S = 10e-9
WALK_WINDOW_S = 6e-9
# the full fit's charge run: the charge at zero lead and the current in pulses are all that the model takes
FIT_CHARGE_LEADS_PS = (0, 20, -20, 1000, -1000)
RIPPLE_VOLTS = 0.01
RIPPLE_HZ = 1e6
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def defaults(path=MODEL):
    """The parameters on pll_model's .subckt line, with their default values."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"no model at {path} ({error.strerror})") from None
    head = re.search(r"^\.subckt pll_model .*?(?=^[^+])", text, re.MULTILINE | re.DOTALL)
    if not head or "params:" not in head.group(0):
        raise BenchError(f"{path} has no .subckt pll_model line with params:")
    values = {}
    for name, value in re.findall(r"(\w+)=(\S+)", head.group(0).split("params:", 1)[1]):
        values[name] = spice_number(value)
    return values


# the model's frequency, as the oscillator module computes it

def curve_point(vctrl, volts, frequencies):
    """ln f through three points, quadratic between them and linear beyond."""
    (low, mid, high), (f_low, f_mid, f_high) = volts, np.log(frequencies)
    slope = (f_mid - f_low) / (mid - low)
    curve = ((f_high - f_mid) / (high - mid) - slope) / (high - low)
    if vctrl < low:
        return f_low + (slope - curve * (mid - low)) * (vctrl - low)
    if vctrl > high:
        return f_high + (slope + curve * ((high - low) + (high - mid))) * (vctrl - high)
    return f_low + slope * (vctrl - low) + curve * (vctrl - low) * (vctrl - mid)


def supply_drop(parameters, supply, vdd):
    return parameters[f"drop{supply}"] * vdd / parameters["vdd_ref"]


def piecewise(code, codes, values):
    """Linear in code between the points (codes, values), and flat beyond the first and the last."""
    return float(np.interp(code, codes, values))


def table_names(side):
    return [f"sens_{side}{code}" for code in TABLE_CODES[side]]


def band_weight(parameters, band):
    """0 in the low table's band and below, 1 in the high table's band and above, linear between."""
    low, high = parameters["sens_band_low"], parameters["sens_band_high"]
    return min(max((band - low) / max(high - low, 1.0), 0.0), 1.0)


def code_sensitivity(parameters, trim, band):
    """d ln f / d ln vddr at a trim code in a band: the line sens0 + sens_step code, and each table's departure
    from it, weighted by the band."""
    weight = band_weight(parameters, band)
    low = piecewise(trim, LOW_CODES, [parameters[name] for name in table_names("low")])
    high = piecewise(trim, HIGH_CODES, [parameters[name] for name in table_names("high")])
    return parameters["sens0"] + parameters["sens_step"] * trim + (1 - weight) * low + weight * high


def model_frequency(parameters, band, vctrl, trim=TRIM_PRESET, supply=SUPPLY_PRESET, vdd=None):
    """Ring frequency of the model in Hz, with vddr from the header model at vdd."""
    vdd = parameters["vdd_ref"] if vdd is None else vdd
    vddr = vdd - supply_drop(parameters, supply, vdd)
    volts = (parameters["v_low"], parameters["v_mid"], parameters["v_high"])
    points = [parameters[f"f_{place}{band}"] for place in ("low", "mid", "high")]
    offset = trim - 16
    log_f = (curve_point(vctrl, volts, points) + parameters["pull"] * offset + parameters["pull_curve"] * offset ** 2
             + code_sensitivity(parameters, trim, band) * math.log(vddr / parameters["vddr_ref"])
             + parameters["sens_vdd"] * math.log(vdd / parameters["vdd_ref"]))
    return math.exp(log_f)


def searched_band(at, target):
    """The logic's band search: the least band whose frequency at(band) reaches the target, or the one below it
    if that is nearer in log frequency."""
    low, high = BANDS[0], BANDS[-1]
    while low < high:
        middle = (low + high) // 2
        if at(middle) >= target:
            high = middle
        else:
            low = middle + 1
    candidates = [band for band in (low - 1, low) if band >= BANDS[0]]
    return min(candidates, key=lambda band: abs(math.log(at(band) / target)))


def pick_band(parameters, target):
    """The band whose frequency at mid window lies nearest the target."""
    return min(BANDS, key=lambda band: abs(math.log(model_frequency(parameters, band, parameters["v_mid"]) / target)))


def lock_vctrl(parameters, band, target, trim=TRIM_PRESET, supply=SUPPLY_PRESET, vdd=None):
    """The vctrl at which the model runs at target, by bisection over 0 to 1.8 V."""
    low, high = 0.0, 1.8
    if not model_frequency(parameters, band, low, trim, supply, vdd) < target < model_frequency(parameters, band, high, trim, supply, vdd):
        raise BenchError(f"band {band} of the model does not reach {target / 1e6:.1f} MHz between 0 and 1.8 V")
    for _ in range(60):
        middle = (low + high) / 2
        if model_frequency(parameters, band, middle, trim, supply, vdd) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# fit on the core's own blocks at the corner

class Segment:
    """One stretch of a stepped ring run: its conditions, and the window in which it is measured. A segment
    without a trim code keeps the run's own."""

    def __init__(self, stop, vctrl, scale=0.0, supply=SUPPLY_PRESET, settle=6e-9, trim=None):
        self.stop, self.vctrl, self.scale, self.supply, self.settle, self.trim = stop, vctrl, scale, supply, settle, trim


def stepped_pwl(segments, value, edge=50e-12):
    """A pwl that holds value(segment) through each segment and moves in edge at its end."""
    points = [(0.0, value(segments[0]))]
    for before, after in zip(segments[:-1], segments[1:]):
        points += [(before.stop, value(before)), (before.stop + edge, value(after))]
    return "pwl(" + " ".join(f"{time:.12g} {level:.6g}" for time, level in points) + ")"


def held_or_stepped(segments, value):
    """A plain level where value is the same in every segment, else the stepped pwl."""
    levels = {value(segment) for segment in segments}
    return f"{levels.pop():.6g}" if len(levels) == 1 else stepped_pwl(segments, value)


def ring_deck(where, band, trim, segments, step=10e-12):
    """pll_ring (pll_core without its front end) with vctrl forced, taken through segments of vctrl, supply, trim
    and header switch.

    The header switches change make before break, as the logic changes them. Band, ratio and trim inputs sit at
    the supply, as the logic drives them, because inputs held at nominal read the 800 MHz sensitivity 0.010% per %
    off at tt."""
    vdd = where["vdd"]
    controls = bits("band", band, 3) | bits("ratio", RATIO_CODES[8], 2)

    def level(segment):
        return vdd * (1 + segment.scale)

    inputs = [f"v{name} {name} 0 {held_or_stepped(segments, level) if high else 0}" for name, high in controls.items()]
    inputs += [f"v{name} {name} 0 0" for name in ("ref", "loop_en", "pump_reset", "vctrl_preset")]
    for index in range(5):
        wave = held_or_stepped(segments, lambda segment: level(segment) * (((trim if segment.trim is None else segment.trim) >> index) & 1))
        inputs.append(f"vtrim{index} trim{index} 0 {wave}")
    selects = []
    for index in (1, 2, 3):
        on = [segment.supply == index for segment in segments]
        points = [(0.0, on[0])]
        for before, after, segment in zip(on[:-1], on[1:], segments[:-1]):
            delay = 0.2e-9 if before and not after else 0.0
            points += [(segment.stop + delay, before), (segment.stop + delay + 50e-12, after)]
        selects.append(f"vsel{index} sel{index} 0 pwl(" + " ".join(f"{time:.12g} {vdd if level else 0}" for time, level in points) + ")")
    head = deck_head(where, f"ring at band {band}, trim {trim:05b}, {len(segments)} segments")
    supply = stepped_pwl(segments, lambda segment: vdd * (1 + segment.scale))
    lines = [
        head.replace("vsup vdd 0 {vdd}", f"vsup vdd 0 {supply}"),
        *inputs,
        *selects,
        f"vstart ring_start 0 pwl(0 {vdd:.6g} 2n {vdd:.6g} 2.05n 0)",
        *core_instance(core=RING_ONLY),
        f"vtune xcore.vctrl 0 {stepped_pwl(segments, lambda segment: segment.vctrl)}",
        KLU,
        ".save v(xcore.outp) v(xcore.outn) v(xcore.vddr)",
        f".tran {step:.6g} {segments[-1].stop:.12g} 0 {step:.6g}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let ring = v(xcore.outp) - v(xcore.outn)", "let vddr = v(xcore.vddr)",
        "wrdata ring.txt ring vddr",
        "rusage trantime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_frequency(time, ring, start, stop):
    """Ring frequency from a straight line through the rising crossings of ring between start and stop."""
    edges = measure.rising_edges(time, ring, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise BenchError(f"only {len(edges)} ring edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return 1 / np.polyfit(np.arange(len(edges)), edges, 1)[0]


def fast_response(time, ring, step, stop, settled):
    """The ring's excess ln f over the settled frequency after a supply step at step, as
    amplitude exp(-(t - step) / tau). tau comes from a straight line through the log of the excess of each
    cycle before stop, and the amplitude from the excess phase over tau, because the phase left over is what
    the calibration sees and the first nanosecond after the step is no exponential."""
    edges = measure.rising_edges(time, ring, 0.0)
    middles, frequencies = (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)
    after = (middles > step) & (middles < stop)
    kick = float(np.sum(np.log(frequencies[after] / settled) * np.diff(edges)[after]))
    chosen = (middles > step + 0.5e-9) & (middles < stop)
    excess = np.log(frequencies[chosen] / settled)
    if len(excess) < 3 or excess.max() <= 0:
        raise BenchError(f"no excess frequency to fit after the supply step at {step * 1e9:.1f} ns")
    useful = excess > 0.1 * excess.max()
    # a response that decays within about two ring periods (ff_cold once vbp and vb were made fast) leaves two
    # cycles, which still give tau, and the amplitude comes from the phase either way
    if useful.sum() < 2:
        raise BenchError(f"only {useful.sum()} cycles of excess frequency after the supply step at {step * 1e9:.1f} ns")
    slope, _ = np.polyfit(middles[chosen][useful] - step, np.log(excess[useful]), 1)
    if slope >= 0:
        raise BenchError("the ring's excess frequency after a supply step does not decay")
    return kick * -slope, float(-1 / slope)


def ring_segments(where, name, band, segments, trim=TRIM_PRESET, step=10e-12):
    """Frequency and mean vddr in the window of every segment of one stepped run, its CPU seconds and its table."""
    folder = where["folder"] / name
    _, cpu = run_ngspice(ring_deck(where, band, trim, segments, step), folder, "ring")
    table = measure.read_table(folder / "ring.txt", ["ring", "vddr"])
    time, found, begin = table["time"], [], 2e-9
    for segment in segments:
        start = begin + segment.settle
        inside = (time >= start) & (time <= segment.stop)
        found.append((window_frequency(time, table["ring"], start, segment.stop), float(np.mean(table["vddr"][inside]))))
        begin = segment.stop
    return found, cpu, table


def pump_deck(where, direction, vctrl=0.85, stop=6e-9):
    """pll_core with the detector's outputs forced, the loop switch closed and vctrl held by a source."""
    vdd = where["vdd"]
    up, down = (vdd, 0.0) if direction == "up" else (0.0, vdd)
    controls = bits("band", 4, 3) | bits("trim", TRIM_PRESET, 5) | bits("ratio", RATIO_CODES[8], 2)
    controls |= {f"sel{index}": int(index == SUPPLY_PRESET) for index in (1, 2, 3)}
    controls |= {"ref": 0, "loop_en": 1, "pump_reset": 0, "vctrl_preset": 0, "ring_start": 1}
    lines = [
        deck_head(where, f"pump current {direction} at vctrl {vctrl} V"),
        *control_sources(controls, vdd),
        *core_instance(),
        f"vtune xcore.vctrl 0 {vctrl:.6f}",
        f"vup xcore.up 0 {up}", f"vupb xcore.upb 0 {vdd - up}",
        f"vdn xcore.dn 0 {down}", f"vdnb xcore.dnb 0 {vdd - down}",
        ".save i(vtune)",
        f".tran 50p {stop:.6g} 0 50p",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let pump = i(vtune)",
        "wrdata pump.txt pump",
        "rusage trantime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_current(where, direction):
    """The pump's current in A into vctrl, as the mean over the last 2 ns: current that the pump sends into
    vctrl enters the holding source at its positive end, so it reads as positive."""
    folder = where["folder"] / f"fit_pump_{direction}"
    _, cpu = run_ngspice(pump_deck(where, direction), folder, "pump")
    table = measure.read_table(folder / "pump.txt", ["pump"])
    inside = table["time"] >= table["time"][-1] - 2e-9
    return float(np.mean(table["pump"][inside])), cpu


def charge_law(parameters, lead):
    """The model's pump charge per reference cycle in C, with up leading dn by lead (s)."""
    return (parameters["charge_offset"] + parameters["pulse_ratio"] * parameters["icp"] * lead
            + parameters["charge_excess"] * np.tanh((lead - parameters["charge_centre"]) / parameters["charge_width"]))


def charge_gain(parameters):
    """d charge / d lead in A at the lead where the charge per cycle is zero, and that lead in s."""
    low, high = -2e-9, 2e-9
    if not charge_law(parameters, low) < 0 < charge_law(parameters, high):
        raise BenchError("the pump's charge law does not cross zero between -2 and 2 ns of lead")
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if charge_law(parameters, middle) < 0 else (low, middle)
    lead = (low + high) / 2
    gain = (parameters["pulse_ratio"] * parameters["icp"]
            + parameters["charge_excess"] / parameters["charge_width"] / np.cosh((lead - parameters["charge_centre"]) / parameters["charge_width"]) ** 2)
    return float(gain), float(lead)


def linear_pump(where, vlock, icp, leads_ps=charge.LEADS_PS, gain_leads_ps=charge.GAIN_LEADS_PS):
    """The model's pump at vlock: the charge at zero lead, and the pump's current in pulses times the lead.

    icp is the pump's DC current, and pulse_ratio takes the current in pulses over it."""
    found = charge.gains(where, vlock, leads_ps, gain_leads_ps)
    law = {"pulse_ratio": found["charge_icp_ua"] * 1e-6 / icp, "charge_offset": found["charge_zero_lead_fc"] * 1e-15,
           "charge_excess": 0.0, "charge_centre": 0.0}
    gain, balance = charge_gain(defaults() | law | {"icp": icp})
    figures = {"fit_pulse_ua": found["charge_icp_ua"], "fit_charge_gain_min": found["charge_gain_min"],
               "fit_charge_gain_max": found["charge_gain_max"], "fit_balance_lead_ps": balance * 1e12,
               "fit_charge_cpu_s": found["charge_cpu_s"]}
    return law, figures


def fit_sensitivity(scales, frequencies):
    """d ln f / d ln vdd from runs on supplies moved by scales, by a straight line through all of them."""
    if len(scales) != len(frequencies) or len(scales) < 2 or len(set(scales)) < 2:
        raise BenchError("a sensitivity needs two or more different supplies, each with its frequency")
    if min(frequencies) <= 0:
        raise BenchError("a sensitivity needs positive frequencies")
    return float(np.polyfit(np.log1p(np.asarray(scales, dtype=float)), np.log(frequencies), 1)[0])


def fit_trim(codes, values):
    """A line through values against code: its value at 00000 and its step per LSB."""
    if len(codes) != len(values) or len(set(codes)) < 2:
        raise BenchError("a line against the trim code needs two or more codes, each with its value")
    step, zero = np.polyfit(np.asarray(codes, dtype=float), np.asarray(values, dtype=float), 1)
    return float(zero), float(step)


def fit_pull(codes, frequencies):
    """ln f about code 16 as pull (code - 16) + pull_curve (code - 16)^2, through runs at one vctrl."""
    if 16 not in codes or len(codes) != len(frequencies) or len(set(codes)) < 3:
        raise BenchError("the trim pull needs code 10000 and two other codes, each with its frequency")
    offsets = np.asarray(codes, dtype=float) - 16
    logs = np.log(np.asarray(frequencies, dtype=float))
    curve, slope, _ = np.polyfit(offsets, logs - logs[list(codes).index(16)], 2)
    return float(slope), float(curve)


def checked_points(codes, values):
    codes, values = np.asarray(codes, dtype=float), np.asarray(values, dtype=float)
    if codes.ndim != 1 or len(codes) != len(values) or len(codes) < 2:
        raise BenchError("a sensitivity against code needs two or more codes, each with its value")
    if np.any(np.diff(codes) <= 0):
        raise BenchError("the codes of a sensitivity table must rise")
    if not np.all(np.isfinite(values)):
        raise BenchError("a sensitivity table holds a value that is not finite")
    return codes, values


def carry_steps(codes, values, pairs=CARRY_PAIRS):
    """The change of sensitivity between the codes of each pair, as a magnitude."""
    found = dict(zip(*checked_points(codes, values)))
    missing = sorted({code for pair in pairs for code in pair} - set(found))
    if missing:
        raise BenchError(f"the carry steps need codes {', '.join(str(code) for code in missing)}")
    return {pair: abs(float(found[pair[1]] - found[pair[0]])) for pair in pairs}


def null_code(codes, values):
    """The code at which the sensitivity, linear between the measured codes, first falls through zero."""
    codes, values = checked_points(codes, values)
    for index in range(len(codes) - 1):
        first, second = values[index], values[index + 1]
        if first > 0 >= second:
            return float(codes[index] + (codes[index + 1] - codes[index]) * first / (first - second))
    if values[0] <= 0:
        raise BenchError(f"the sensitivity is {values[0]:.4f}% per % at code {codes[0]:.0f}, so it has no null above it")
    raise BenchError(f"the sensitivity is {values[-1]:.4f}% per % at code {codes[-1]:.0f}, so it has no null below it")


def table_departures(codes, values, zero, step):
    """Each measured sensitivity less the line zero + step code."""
    codes, values = checked_points(codes, values)
    return [float(value - zero - step * code) for code, value in zip(codes, values)]


def code_walk(codes, vctrl, scale):
    """Segments on a supply moved by scale from the start, which take the trim through codes, each at the
    control voltage vctrl(code). The first code waits for the ring's start (released at 2 ns), and every other
    code for a trim change and its vctrl step, which the ring follows in about 8 ns."""
    stop = START_SETTLE_S + WALK_WINDOW_S
    segments = [Segment(stop, vctrl(codes[0]), scale, trim=codes[0], settle=START_SETTLE_S - 2e-9)]
    for code in codes[1:]:
        stop += TRIM_SETTLE_S + WALK_WINDOW_S
        segments.append(Segment(stop, vctrl(code), scale, trim=code, settle=TRIM_SETTLE_S))
    return segments


def walked_sensitivities(low, high, codes):
    """Sensitivity at every code from the walks on the low and the high supply, with the frequency and vddr
    midway between them."""
    if len(low) != len(codes) or len(high) != len(codes):
        raise BenchError(f"a walk over {len(codes)} codes gave {len(low)} and {len(high)} readings")
    found = {}
    for code, (f_low, vddr_low), (f_high, vddr_high) in zip(codes, low, high):
        found[code] = (fit_sensitivity((-SUPPLY_STEP, SUPPLY_STEP), (f_low, f_high)), math.sqrt(f_low * f_high),
                       (vddr_low + vddr_high) / 2)
    return found


def tuning_segments(tuning_volts=TUNING_VOLTS):
    """The ring takes about 8 ns to follow a vctrl step. The bottom point is read over 18 ns and the others over
    16 ns, which hold three edges or more of the bottom band at ss (about 210 MHz at 0.5 V at ss_hot)."""
    return [Segment(26e-9, tuning_volts["low"], settle=6e-9), Segment(50e-9, tuning_volts["mid"], settle=8e-9),
            Segment(74e-9, tuning_volts["high"], settle=8e-9)]


def fixed_supply_fit(where, target=8 * REFERENCE_HZ, tuning_volts=TUNING_VOLTS):
    """The parameters that a loop on V2 at trim 10000 uses, for the loop bench: the band nearest the target at
    mid window (walked from band 5, as pick_band would choose it), that band's curve, the pump's current and
    charge law, and the ring's response to its supply at 10000 from one header step. The trim terms stay zero."""
    parameters = defaults()
    vdd = where["vdd"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    middle = [Segment(18e-9, tuning_volts["mid"], settle=6e-9)]

    def at_middle(band):
        return ring_segments(where, f"fit_middle{band}", band, middle, step=25e-12)[0][0][0]

    band, _ = pump.kept_band(at_middle, target)
    found, _, _ = ring_segments(where, f"fit_band{band}", band, tuning_segments(tuning_volts), step=25e-12)
    for place, (frequency, _) in zip(tuning_volts, found):
        parameters[f"f_{place}{band}"] = frequency
    for place, volts in tuning_volts.items():
        parameters[f"v_{place}"] = volts
    pumps = {direction: pump_current(where, direction) for direction in ("up", "down")}
    parameters["icp"] = (pumps["up"][0] - pumps["down"][0]) / 2
    parameters["vdd_ref"] = vdd
    vlock = lock_vctrl(parameters, band, target)

    header = [Segment(14e-9, vlock, supply=1, settle=6e-9), Segment(46e-9, vlock, supply=3, settle=22e-9)]
    supplies = ring_segments(where, "fit_header", band, header, step=20e-12)
    (low_frequency, low), (settled, high) = supplies[0]
    parameters |= supply_response(supplies[2], header, settled, low, high, vdd)
    parameters |= supply_drop_reference([vddr for _, vddr in found], vdd)
    parameters["sens0"] = math.log(settled / low_frequency) / math.log(high / low)
    for key in ("sens_step", "sens_vdd", "pull", "pull_curve"):
        parameters[key] = 0.0

    charge, charge_figures = linear_pump(where, vlock, parameters["icp"])
    parameters |= charge
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures = {"fit_band": band, "fit_vctrl_v": vlock, "fit_icp_ua": parameters["icp"] * 1e6,
               "fit_pump_mismatch_pct": 100 * (pumps["up"][0] + pumps["down"][0]) / parameters["icp"], **charge_figures,
               "fit_sens_10000": parameters["sens0"], "fit_sens_fast": parameters["sens_fast"],
               "fit_sens_tau_ns": parameters["sens_tau"] * 1e9, "fit_cpu_s": cpu}
    return parameters, figures


def supply_response(table, header, settled, low, high, vdd):
    """The header's drops on V1 and V3 and the ring's fast response, from a step from V1 to V3."""
    amplitude, tau = fast_response(table["time"], table["ring"], header[0].stop, header[0].stop + header[1].settle, settled)
    return {"sens_fast": amplitude / math.log(high / low), "sens_tau": tau, "drop1": vdd - low, "drop3": vdd - high}


def fit(where, tuning_volts=TUNING_VOLTS):
    """The model's parameters from simulations of the core's blocks at the corner, and the fit's figures.
    The ring's runs take pll_ring with vctrl forced and the pump's current runs the whole core, so wiring and loads are the
    core's own; the pump charge runs the detector, pump and filter alone."""
    parameters = defaults()
    vdd = where["vdd"]
    tuning = tuning_segments(tuning_volts)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        curves = {band: pool.submit(ring_segments, where, f"fit_band{band}", band, tuning, step=25e-12) for band in BANDS}
        pumps = {direction: pool.submit(pump_current, where, direction) for direction in ("up", "down")}
        curves = {band: job.result()[:2] for band, job in curves.items()}
        pumps = {direction: job.result() for direction, job in pumps.items()}

    for band, (found, _) in curves.items():
        for place, (frequency, _) in zip(tuning_volts, found):
            parameters[f"f_{place}{band}"] = frequency
    for place, volts in tuning_volts.items():
        parameters[f"v_{place}"] = volts
    parameters["icp"] = (pumps["up"][0] - pumps["down"][0]) / 2
    parameters["vdd_ref"] = vdd
    for key in ("sens0", "sens_step", "sens_vdd", *table_names("low"), *table_names("high")):
        parameters[key] = 0.0

    # The first walks go through a few codes at the 10000 lock point of the band nearest each target, beside the
    # header step from V1 to V3 at 800 MHz. They place the null and give the pull.
    first_bands = {side: pick_band(parameters, target) for side, target in TABLE_TARGETS.items()}
    vlocks = {side: lock_vctrl(parameters, first_bands[side], target) for side, target in TABLE_TARGETS.items()}
    header = [Segment(14e-9, vlocks["high"], supply=1, settle=6e-9), Segment(46e-9, vlocks["high"], supply=3, settle=22e-9)]
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        walks = {side: trim_walk(pool, where, first_bands[side], FIRST_CODES, lambda code, held=vlocks[side]: held,
                                 f"fit_first_{side}") for side in TABLE_CODES}
        supplies = pool.submit(ring_segments, where, "fit_header", first_bands["high"], header, step=20e-12)
        charge = pool.submit(linear_pump, where, vlocks["high"], parameters["icp"], FIT_CHARGE_LEADS_PS, (20,))
        firsts = {side: walk_table(walk) for side, walk in walks.items()}
        supplies = supplies.result()
        charge, charge_figures = charge.result()
    centres = [firsts["high"][code][1] for code in FIRST_CODES]
    parameters["pull"], parameters["pull_curve"] = fit_pull(FIRST_CODES, centres)
    (_, low), (settled, high) = supplies[0]
    parameters |= supply_response(supplies[2], header, settled, low, high, vdd)
    parameters |= charge

    # The loop's last band search runs at its final code, where the trim's pull can put it in another band than
    # the first walk's, and inside a band the null follows vctrl (at ss_hot the sensitivity at 00000 read 0.136%
    # per % at the 10000 lock point and 0.228 at its own). So the tables come from walks in the band where the
    # loop will lock at the code that the first walk predicts, with every code at the model's lock vctrl for it:
    # the points at which the search weighs each code.
    first_nulls = {side: table_null(firsts[side]) for side in TABLE_CODES}
    bands = {side: lock_band(parameters, target, ending_code(first_nulls[side])) for side, target in TABLE_TARGETS.items()}
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        walks = {side: trim_walk(pool, where, bands[side], TABLE_CODES[side],
                                 lambda code, side=side: walk_vctrl(parameters, bands[side], TABLE_TARGETS[side], code),
                                 f"fit_walk_{side}") for side in TABLE_CODES}
        tables = {side: walk_table(walk) for side, walk in walks.items()}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    # the trim line from the 800 MHz table, and each table's departures from it
    sensitivities = {side: [tables[side][code][0] for code in codes] for side, codes in TABLE_CODES.items()}
    parameters["sens0"], parameters["sens_step"] = fit_trim(HIGH_CODES, sensitivities["high"])
    for side, codes in TABLE_CODES.items():
        departures = table_departures(codes, sensitivities[side], parameters["sens0"], parameters["sens_step"])
        parameters |= dict(zip(table_names(side), departures))
        parameters[f"sens_band_{side}"] = bands[side]
    parameters |= supply_drop_reference([vddr for _, _, vddr in tables["high"].values()], vdd)

    steps = carry_steps(HIGH_CODES, sensitivities["high"])
    predicted = {side: walk_vctrl(parameters, bands[side], TABLE_TARGETS[side], ending_code(first_nulls[side])) for side in TABLE_CODES}
    figures = {"fit_band": first_bands["high"], "fit_vctrl_v": vlocks["high"], "fit_vctrl_600_v": vlocks["low"],
               **{f"fit_band_{name}_first": first_bands[side] for side, name in TABLE_LABELS.items()},
               **{f"fit_band_{name}": bands[side] for side, name in TABLE_LABELS.items()},
               **{f"fit_null_{name}_first_code": first_nulls[side] for side, name in TABLE_LABELS.items()},
               **{f"fit_null_{name}_code": table_null(tables[side]) for side, name in TABLE_LABELS.items()},
               **{f"fit_walk_vctrl_{name}_v": predicted[side] for side, name in TABLE_LABELS.items()},
               "fit_icp_ua": parameters["icp"] * 1e6,
               "fit_pump_mismatch_pct": 100 * (pumps["up"][0] + pumps["down"][0]) / parameters["icp"], **charge_figures,
               **{f"fit_sens_800_{code:05b}": value for code, value in zip(HIGH_CODES, sensitivities["high"])},
               **{f"fit_sens_600_{code:05b}": value for code, value in zip(LOW_CODES, sensitivities["low"])},
               **{f"carry_step_{first}_{second}_pct": value for (first, second), value in steps.items()},
               "carry_step_most_pct": max(steps.values()),
               "fit_pull_ratio": centres[-1] / centres[0], "fit_sens_fast": parameters["sens_fast"],
               "fit_sens_tau_ns": parameters["sens_tau"] * 1e9,
               **{f"fit_drop{supply}_mv": 1e3 * parameters[f"drop{supply}"] for supply in (1, 2, 3)},
               "fit_cpu_s": cpu}
    return parameters, figures


def trim_walk(pool, where, band, codes, vctrl, name):
    """The two supply walks through codes in band, each code at vctrl(code), submitted to pool.

    The walks go down from 11111, because the DAC turned on from 00000 took about 10 ns to move the ring at tt.
    They take the transistor rows' 12.5 ps, where 20 ps read 0.008% per % less at 800 MHz."""
    codes = tuple(sorted(codes, reverse=True))
    jobs = [pool.submit(ring_segments, where, f"{name}_{'up' if scale > 0 else 'down'}", band,
                        code_walk(codes, vctrl, scale), step=12.5e-12) for scale in (-SUPPLY_STEP, SUPPLY_STEP)]
    return codes, jobs


def walk_vctrl(parameters, band, target, code):
    """The model's lock vctrl at code in band, held inside the span of the fitted tuning curves."""
    low, high = parameters["v_low"], parameters["v_high"]
    if model_frequency(parameters, band, low, code) >= target:
        return low
    if model_frequency(parameters, band, high, code) <= target:
        return high
    return lock_vctrl(parameters, band, target, trim=code)


def walk_table(walk):
    codes, (low, high) = walk
    return walked_sensitivities(low.result()[0], high.result()[0], codes)


def table_null(table):
    codes = sorted(table)
    return null_code(codes, [table[code][0] for code in codes])


def ending_code(null):
    """The code that the sign-only search is expected to end at, from an interpolated null."""
    return min(max(round(null), 0), 31)


def lock_band(parameters, target, trim):
    """The band that the logic's search picks on the model at trim, on V2 with vctrl at vmid."""
    vmid = VMID_SHARE * parameters["vdd_ref"]
    return searched_band(lambda band: model_frequency(parameters, band, vmid, trim), target)


def supply_drop_reference(vddrs, vdd):
    """drop2 and vddr_ref from the mean of vddr readings on V2."""
    drop2 = vdd - float(np.mean(vddrs))
    return {"drop2": drop2, "vddr_ref": vdd - drop2}


def parameter_lines(parameters):
    names = sorted(parameters)
    return [".param " + " ".join(f"{name}={parameters[name]:.9g}" for name in names[index:index + 6])
            for index in range(0, len(names), 6)]


def write_parameters(parameters, path):
    path.write_text("\n".join(["* fitted parameters of pll_model", *parameter_lines(parameters)]) + "\n")


def read_parameters(path):
    """Parameters from a file of .param lines that write_parameters wrote, over the model's defaults."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    except OSError as error:
        raise BenchError(f"no parameter file at {path} ({error.strerror})") from None
    if not lines or any(not line.startswith(".param ") for line in lines):
        raise BenchError(f"{path} holds a line that is not .param")
    found = {name: spice_number(value) for line in lines for name, value in re.findall(r"(\w+)=(\S+)", line)}
    unknown = sorted(set(found) - set(defaults()))
    if unknown:
        raise BenchError(f"{path} sets {', '.join(unknown)}, which pll_model does not have")
    return defaults() | found


# model runs

def compile_oscillator(folder):
    """Compile the oscillator module into folder, never into the source tree, and return the library."""
    folder.mkdir(parents=True, exist_ok=True)
    library = folder.resolve() / "ring_oscillator.osdi"
    try:
        done = subprocess.run(["openvaf", str(OSCILLATOR), "-o", str(library)], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed: the model's oscillator needs it") from None
    if done.returncode != 0 or not library.exists():
        raise BenchError(f"openvaf failed on {OSCILLATOR}: {done.stdout.strip()[-400:]}")
    return library


def model_instance(parameters=None, name="xmodel"):
    """pll_model on the core's port names.

    The pins get no load: the model's outputs are sources, and a capacitor on clk_out would only add
    truncation-error steps at every ring edge (it tripled the points of a locked run)."""
    settings = [f"{key}={value:.9g}" for key, value in sorted((parameters or {}).items())]
    lines = [f"{name} {MODEL_PORTS.split(' loop_en')[0]}", f"+ loop_en{MODEL_PORTS.split(' loop_en')[1]} pll_model"]
    return lines + ["+ " + " ".join(settings[index:index + 6]) for index in range(0, len(settings), 6)]


def model_head(title, vdd, supply=None):
    """Title, model and supply of a model deck: the supply is vdd, or a source line given in supply."""
    return [f"* {title}", f'.include "{MODEL}"', f".param vdd={vdd:.6g}", supply or "vsup vdd 0 {vdd}",
            ".option method=trap reltol=1e-3"]


def model_control(library, stop, saves, table, step=1e-9):
    """The transient of a model deck: steps are set by the oscillator's edges, so the time step here is only a bound."""
    return [
        f".tran {step:.6g} {stop:.12g} 0 {step:.6g}",
        ".control",
        f"pre_osdi {library}",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        *[f"let {name} = {vector}" for name, vector in saves.items()],
        f"wrdata {table} {' '.join(saves)}",
        "rusage traniter tranpoints trantime",
        ".endc",
        ".end",
    ]


def open_deck(library, parameters, vdd, band, vctrl, trim, supply, stop):
    controls = bits("band", band, 3) | bits("trim", trim, 5) | bits("ratio", RATIO_CODES[8], 2)
    controls |= {f"sel{index}": int(index == supply) for index in (1, 2, 3)}
    controls |= {"ref": 0, "loop_en": 0, "pump_reset": 0, "vctrl_preset": 0}
    lines = [
        *model_head(f"open model ring, band {band}, trim {trim:05b}, V{supply}, vctrl {vctrl:.4f} V, vdd {vdd:.4f} V", vdd),
        *control_sources(controls, vdd),
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        *model_instance(parameters),
        f"vtune xmodel.vctrl 0 {vctrl:.6f}",
        *model_control(library, stop, {"phase": "v(xmodel.phase)"}, "open.txt"),
    ]
    return "\n".join(lines) + "\n"


def open_frequency(folder, parameters, band, vctrl, vdd, trim=TRIM_PRESET, supply=SUPPLY_PRESET, stop=30e-9):
    """Ring frequency of the model with vctrl forced, from its phase between 10 ns and stop."""
    library = compile_oscillator(folder)
    run_ngspice(open_deck(library, parameters, vdd, band, vctrl, trim, supply, stop), folder, "open")
    table = measure.read_table(folder / "open.txt", ["phase"])
    time, phase = table["time"], table["phase"]
    return float((np.interp(stop, time, phase) - np.interp(10e-9, time, phase)) / (stop - 10e-9))


CONTROL_NETS = [*(f"band{index}" for index in range(3)), *(f"trim{index}" for index in range(5)),
                *(f"sel{index}" for index in (1, 2, 3)), "ratio0", "ratio1", "loop_en", "pump_reset", "vctrl_preset",
                "ring_start"]
LOOP_SAVES = {"ref": "v(ref)", "fb": "v(fb)", "clk_out": "v(clk_out)", "vctrl": "v(xmodel.vctrl)", "phase": "v(xmodel.phase)"}


def loop_deck(library, parameters, vdd, band, vstart, ratio, start, stop, trim=TRIM_PRESET, supply=None):
    controls = bits("band", band, 3) | bits("trim", trim, 5) | bits("ratio", RATIO_CODES[ratio], 2)
    controls |= {f"sel{index}": int(index == SUPPLY_PRESET) for index in (1, 2, 3)} | {"vctrl_preset": 0}
    lines = [
        *model_head(f"model loop, N = {ratio}, band {band}, trim {trim:05b}, vctrl preset {vstart:.4f} V", vdd, supply),
        *control_sources(controls, vdd),
        *closing_sources(start),
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        *model_instance(parameters),
        f".ic v(xmodel.vctrl)={vstart:.5f} v(xmodel.zero)={vstart:.5f}",
        *model_control(library, stop, LOOP_SAVES, "loop.txt"),
    ]
    return "\n".join(lines) + "\n"


def loop_response(where, parameters, band, vstart, ratio=8, run_ns=1500, folder=None, lead=PHASE_LEAD_S):
    """The model loop from the transistor loop's start: codes preset, vctrl preset with the loop open, and a
    reference that leads by lead when the loop closes. Returns its settling, peak phase error and CPU time."""
    folder = folder or where["folder"] / "model_loop"
    vdd = where["vdd"]
    library = compile_oscillator(folder)
    run_ngspice(loop_deck(library, parameters, vdd, band, vstart, ratio, NEVER, 60e-9), folder / "open", "model")
    table = measure.read_table(folder / "open" / "loop.txt", list(LOOP_SAVES))
    start = closing_point(table, vdd, lead, 30e-9)
    _, cpu = run_ngspice(loop_deck(library, parameters, vdd, band, vstart, ratio, start, start[2] + run_ns * 1e-9), folder, "model")
    return judge_response(folder / "loop.txt", vdd, ratio, start[2]) | {"model_loop_cpu_s": cpu}


def final_control(time, reference, control, level, cycles=20):
    """The mean control voltage over the last cycles reference periods of a run."""
    edges = measure.rising_edges(time, reference, level)
    if len(edges) < cycles + 1:
        raise BenchError(f"only {len(edges)} reference edges, fewer than {cycles + 1}")
    return float(np.mean(measure.cycle_means(time, control, edges[-(cycles + 1):])))


def matched_preset(parameters, band, target, preset, final):
    """The model's vctrl preset that starts it with the frequency error of a transistor run, which was preset
    to preset and locked at final: the model's own lock point plus the same offset."""
    return lock_vctrl(parameters, band, target) + preset - final


def step_response(times, errors, close):
    """Settling after close to within 20 ps of the final phase error (the mean of the last 20), and the peak
    phase error from that final value, in ns and ps. The loop bench applies the same to the transistors."""
    final = float(np.mean(errors[-20:]))
    return {"settle_ns": (measure.settle_time(times, errors, 20e-12) - close) * 1e9,
            "peak_phase_error_ps": 1e12 * float(np.max(np.abs(np.asarray(errors) - final))), "static_phase_error_ps": 1e12 * final}


def model_error_pct(model, transistors):
    """The larger relative difference of settling time and peak phase error, in % of the transistors' figure."""
    return 100 * max(abs(model[name] / transistors[name] - 1) for name in ("settle_ns", "peak_phase_error_ps"))


def judge_response(path, vdd, ratio, close):
    """Lock over the last 20 reference cycles, and the step response after close."""
    table = measure.read_table(path, list(LOOP_SAVES))
    time = table["time"]
    ref_edges = measure.rising_edges(time, table["ref"], vdd / 2)
    fb_edges = measure.rising_edges(time, table["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref_edges[ref_edges > close], fb_edges)
    locked, _ = measure.lock_judgement(time, table["ref"], table["fb"], table["clk_out"], table["vctrl"], vdd / 2, ratio)
    return {"model_locked": int(locked), **{f"model_{name}": value for name, value in step_response(times, errors, close).items()}}


def time_error(time, phase, start, stop, frequency):
    """Time error of the output edges (phase through whole cycles) from an ideal clock at frequency, between
    start and stop, with the mean removed."""
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError(f"jitter window {start:g} to {stop:g} s lies outside the run")
    if np.any(np.diff(phase) < 0):
        raise BenchError("the oscillator's phase runs backwards")
    first, last = math.ceil(np.interp(start, time, phase)), math.floor(np.interp(stop, time, phase))
    if last - first < 100:
        raise BenchError(f"only {last - first} output edges in the jitter window")
    cycles = np.arange(first, last + 1, dtype=float)
    edges = np.interp(cycles, phase, time)
    error = edges - cycles / frequency
    return error - np.mean(error)


def ripple_jitter(where, parameters, trim, ratio=8, settle_s=3e-6, periods=4, folder=None, band=None):
    """Output jitter in s rms of the model locked at ratio times the reference with a sinusoid of RIPPLE_VOLTS at
    RIPPLE_HZ on vdd, which reaches vddr through the header. Returns the jitter and the CPU time of the run.
    Without a band, the band nearest the target at mid window is used."""
    folder = folder or where["folder"] / f"ripple_{trim:05b}"
    vdd = where["vdd"]
    target = ratio * REFERENCE_HZ
    band = pick_band(parameters, target) if band is None else band
    vlock = lock_vctrl(parameters, band, target, trim=trim)
    library = compile_oscillator(folder)
    stop = settle_s + periods / RIPPLE_HZ
    supply = f"vsup vdd 0 sin({{vdd}} {RIPPLE_VOLTS:g} {RIPPLE_HZ:g})"
    start = (1e-9, 20e-9, 17e-9)
    deck = loop_deck(library, parameters, vdd, band, vlock, ratio, start, stop, trim=trim, supply=supply)
    _, cpu = run_ngspice(deck, folder, "ripple")
    table = measure.read_table(folder / "loop.txt", ["phase"])
    time, phase = table["time"], table["phase"]
    mean = (np.interp(stop, time, phase) - np.interp(settle_s, time, phase)) / (stop - settle_s)
    if abs(mean / target - 1) > 1e-4:
        raise BenchError(f"the model ran at {mean / 1e6:.3f} MHz in the ripple window, not locked to {target / 1e6:.0f} MHz ({folder})")
    error = time_error(time, phase, settle_s, stop, target)
    return float(np.sqrt(np.mean(error ** 2))), cpu


def half_measurement(where, parameters, trim, down, lock_s=2e-6, watch_cycles=64, folder=None):
    """One half-measurement of the trim search on the model, with the logic's timing written out as sources:
    lock on V3 (down) or V1, open the loop, close the reset gate one logic cycle later, step to the other
    supply a cycle after that (make before break), release the reset gate two cycles after the step, and
    watch the comparators. Returns the first comparator to trip ("cmp_hi", "cmp_lo" or "none") and when,
    in reference cycles after the release."""
    folder = folder or where["folder"] / f"half_{trim:05b}_{'down' if down else 'up'}"
    vdd, logic = where["vdd"], 2 / REFERENCE_HZ
    before, after = (3, 1) if down else (1, 3)
    target = 8 * REFERENCE_HZ
    band = pick_band(parameters, target)
    vlock = lock_vctrl(parameters, band, target, trim=trim, supply=before)
    opened = 20e-9 + lock_s + 0.5 / REFERENCE_HZ
    step, release = opened + 2 * logic, opened + 4 * logic
    stop = release + watch_cycles / REFERENCE_HZ
    selects = {before: f"pwl(0 {vdd} {step + logic:.12g} {vdd} {step + logic + 50e-12:.12g} 0)",
               after: f"pwl(0 0 {step:.12g} 0 {step + 50e-12:.12g} {vdd})"}
    controls = bits("band", band, 3) | bits("trim", trim, 5) | bits("ratio", RATIO_CODES[8], 2) | {"vctrl_preset": 0, "sel2": 0}
    half = 0.5 / REFERENCE_HZ
    lines = [
        *model_head(f"model half-measurement, trim {trim:05b}, V{before} to V{after}", vdd),
        *control_sources(controls, vdd),
        *[f"vsel{index} sel{index} 0 {wave}" for index, wave in selects.items()],
        f"vref ref_source 0 pulse(0 {{vdd}} 20n 40p 40p {half - 40e-12:.12g} {2 * half:.12g})",
        "rref ref_source ref 200",
        f"vreset pump_reset 0 pwl(0 {{vdd}} 16.7n {{vdd}} 16.75n 0 {opened + logic:.12g} 0 {opened + logic + 50e-12:.12g} {{vdd}}"
        f" {release:.12g} {{vdd}} {release + 50e-12:.12g} 0)",
        f"vloop loop_en 0 pwl(0 0 17n 0 17.05n {{vdd}} {opened:.12g} {{vdd}} {opened + 50e-12:.12g} 0)",
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        *model_instance(parameters),
        f".ic v(xmodel.vctrl)={vlock:.5f} v(xmodel.zero)={vlock:.5f}",
        *model_control(compile_oscillator(folder), stop, {"cmp_hi": "v(cmp_hi)", "cmp_lo": "v(cmp_lo)"}, "half.txt"),
    ]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "half")
    table = measure.read_table(folder / "half.txt", ["cmp_hi", "cmp_lo"])
    return first_trip(table["time"], table["cmp_hi"], table["cmp_lo"], vdd / 2, release), cpu


def first_trip(time, high, low, level, start):
    """The comparator that first rises through level after start, and when, in reference cycles after start."""
    trips = {}
    for name, signal in (("cmp_hi", high), ("cmp_lo", low)):
        if np.interp(start, time, signal) >= level:
            raise BenchError(f"{name} was already high when the watch began")
        edges = measure.rising_edges(time, signal, level)
        edges = edges[edges > start]
        if len(edges):
            trips[name] = (edges[0] - start) * REFERENCE_HZ
    if not trips:
        return "none", float("inf")
    name = min(trips, key=trips.get)
    return name, trips[name]


def cold_start(where, parameters, logic_lines, stop, folder=None, saves=None, supply=None):
    """The model from power-up with the logic's own lines: a d_cosim instance and its bridges, which drive the
    core's control nets (band0 to trim4, sel1 to sel3, ratio0, ratio1, loop_en, pump_reset, vctrl_preset,
    ring_start) and read ref, fb, cmp_hi and cmp_lo. The reference runs from the start through 200 Ohm.
    Returns the table of saves (by default every control net, fb, vctrl and the oscillator's frequency) and
    the CPU seconds."""
    folder = folder or where["folder"] / "cold_start"
    vdd = where["vdd"]
    library = compile_oscillator(folder)
    saves = saves or {**{net: f"v({net})" for net in CONTROL_NETS}, "fb": "v(fb)", "vctrl": "v(xmodel.vctrl)",
                      "frequency": "v(xmodel.frequency)", "cmp_hi": "v(cmp_hi)", "cmp_lo": "v(cmp_lo)"}
    half = 0.5 / REFERENCE_HZ
    lines = [
        *model_head(f"model cold start with the logic, {stop * 1e6:.1f} us", vdd, supply),
        f"vref ref_source 0 pulse(0 {{vdd}} {half:.12g} 40p 40p {half - 40e-12:.12g} {2 * half:.12g})",
        "rref ref_source ref 200",
        *logic_lines,
        *model_instance(parameters),
        *model_control(library, stop, saves, "cold_start.txt"),
    ]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "cold_start")
    return measure.read_table(folder / "cold_start.txt", list(saves)), cpu


def final_code(table, prefix, width, vdd):
    """The code on nets prefix0 to prefix(width-1) at the end of a run, each read at half of vdd."""
    return sum(int(table[f"{prefix}{index}"][-1] > vdd / 2) << index for index in range(width))


# commands

def model_fit(arguments):
    where = setting()
    parameters, figures = fit(where)
    write_parameters(parameters, where["folder"] / "model_parameters.sp")
    report(figures)
    jitter, cpu = ripple_jitter(where, parameters, arguments.trim)
    band = pick_band(parameters, 8 * REFERENCE_HZ)
    response = loop_response(where, parameters, band, lock_vctrl(parameters, band, 8 * REFERENCE_HZ))
    report({**response, "model_ripple_jitter_ps": jitter * 1e12, "ripple_cpu_s": cpu,
            "model_longest_cpu_s": max(cpu, response["model_loop_cpu_s"])})


def model_half(arguments):
    """Both half-measurements of one trial code on the model, as the trim search makes them."""
    where = setting()
    parameters = read_parameters(Path(arguments.parameters)) if arguments.parameters else defaults()
    parameters |= {name: value for name, value in (("sens_fast", arguments.sens_fast),) if value is not None}
    figures = {"sensitivity": code_sensitivity(parameters, arguments.trim, pick_band(parameters, 8 * REFERENCE_HZ))}
    for down in (True, False):
        (name, cycles), cpu = half_measurement(where, parameters, arguments.trim, down)
        label = "down" if down else "up"
        figures |= {f"{label}_cmp_hi": int(name == "cmp_hi"), f"{label}_cmp_lo": int(name == "cmp_lo"), f"{label}_cycles": cycles,
                    f"{label}_cpu_s": cpu}
    report(figures)


def add_commands(commands):
    one = commands.add_parser("model-fit", help="fit the behavioural model at the corner, then its loop and ripple runs")
    one.add_argument("--trim", type=lambda text: int(text, 2), default=TRIM_PRESET, help="trim code of the ripple run, binary")
    one.set_defaults(action=model_fit)
    one = commands.add_parser("model-half", help="both half-measurements of one trim code on the model")
    one.add_argument("--trim", type=lambda text: int(text, 2), default=TRIM_PRESET, help="trial code, binary")
    one.add_argument("--parameters", help="a file of .param lines written by model-fit")
    one.add_argument("--sens-fast", type=float, help="replaces sens_fast")
    one.set_defaults(action=model_half)
