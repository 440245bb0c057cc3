"""Ring tuning over the control window, and the loop's bandwidth and peaking from its phase-domain model."""

import concurrent.futures

import numpy as np

import measure

from . import charge
from .common import (CONTROL_WINDOW, RATIO_CODES, REFERENCE_HZ, SUPPLY_PRESET, TRIM_PRESET, bits, control_sources, report, run_ngspice,
                     setting, workers)
from .core import RING_ONLY, core_instance, deck_head

MIDDLE = 0.85
CURRENT_TOLERANCE = 0.1
# levels 100 mV apart over the control window, as close as the 11 levels over the wider pump window were
CURVE_POINTS = 8
# the ring settles with a time constant of up to 2 ns after ring_start falls at 2 ns or after a vctrl step
LEAD_TIME = 6e-9
LEVEL_TIME = 18e-9
STEP_TIME = 0.5e-9
SETTLE_TIME = 7e-9
# The bottom bands at ss run at 210 to 250 MHz, too few edges for these levels, so a curve with a failed level is run
# once more with levels and settling twice as long.
SLOW_LEVEL_TIME = 2 * LEVEL_TIME
SLOW_SETTLE_TIME = 2 * SETTLE_TIME
# Band 0 at ss_hot keeps drifting by about 0.45% for some 30 ns after each vctrl step (with and without the converter's
# cascodes), which sits at the settling check's edge in the slow run, so a curve that still fails runs once more with
# levels and settling four times as long.
SLOWER_LEVEL_TIME = 4 * LEVEL_TIME
SLOWER_SETTLE_TIME = 4 * SETTLE_TIME
# The tuning decks of the clean-clone run of commit bd927f2, rerun at other steps against their 10 ps runs: at 25 ps
# band 3 at tt moved by at most 0.1% (55 s of CPU on an idle machine), but band 7 at ff_cold ran up to 0.4% slow and
# its top level failed the settling check; at 15 ps band 7 at ff_cold moved by at most 0.1% and every level passed
# (110 s of CPU with eight other runs on the machine).
STEP = "15p"
# up ramp, then down ramp of vcp from 0 to vdd
PUMP_TIMES = (0.1e-6, 1.7e-6, 1.9e-6, 3.5e-6)
FILTER_BIASES = (0.5, 0.85, 1.2)
FILTER_SWEEP = "ac dec 10 10k 1g"
FILTER_FIT_ERROR = 0.02
HELD_LEVELS = {"up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1},
               "down": {"up": 0, "upb": 1, "dn": 1, "dnb": 0},
               "idle": {"up": 0, "upb": 1, "dn": 0, "dnb": 1}}


def open_controls(band=0, trim=TRIM_PRESET, supply=SUPPLY_PRESET, ratio_code=RATIO_CODES[8]):
    controls = bits("band", band, 3) | bits("trim", trim, 5) | bits("ratio", ratio_code, 2)
    controls |= {f"sel{index}": int(index == supply) for index in (1, 2, 3)}
    return controls | {"ref": 0, "loop_en": 0, "pump_reset": 0, "vctrl_preset": 0}


# ring frequency with vctrl forced

def staircase(levels, level_time=LEVEL_TIME):
    """vctrl held at each level for level_time, after LEAD_TIME at the first."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        begin = LEAD_TIME + index * level_time
        if index:
            points.append((begin + STEP_TIME, level))
        points.append((begin + level_time, level))
    return "pwl(" + " ".join(f"{time:.6g} {value:.5f}" for time, value in points) + ")"


def tuning_deck(where, band, levels, trim=TRIM_PRESET, supply=SUPPLY_PRESET, ratio_code=2, level_time=LEVEL_TIME):
    """pll_ring (pll_core without its front end) with the loop open and vctrl driven by a source, so every block and
    wire estimate of the ring path is the core's own."""
    stop = LEAD_TIME + len(levels) * level_time
    lines = [
        deck_head(where, f"ring tuning, band {band}, vctrl {levels[0]:.4f} to {levels[-1]:.4f}"),
        *control_sources(open_controls(band, trim, supply, ratio_code), where["vdd"]),
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        *core_instance(core=RING_ONLY),
        f"vtune xcore.vctrl 0 {staircase(levels, level_time)}",
        ".save v(clk_out)",
        f".tran {STEP} {stop:.6g} 0 {STEP}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let clk_out = v(clk_out)",
        "wrdata output.txt clk_out",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_curve(where, band, levels, name, **options):
    """Output frequency of the open core at each vctrl level, the levels that failed, and the CPU seconds of the runs.

    A curve with a failed level runs again with slow levels, then slower ones, and the problems are those of the last run."""
    total = 0.0
    for level_time, settle_time, folder in ((LEVEL_TIME, SETTLE_TIME, where["folder"] / name),
                                            (SLOW_LEVEL_TIME, SLOW_SETTLE_TIME, where["folder"] / f"{name}_slow"),
                                            (SLOWER_LEVEL_TIME, SLOWER_SETTLE_TIME, where["folder"] / f"{name}_slower")):
        _, cpu = run_ngspice(tuning_deck(where, band, levels, level_time=level_time, **options), folder, "tuning")
        total += cpu
        table = measure.read_table(folder / "output.txt", ["clk_out"])
        found, problems = staircase_frequencies(table["time"], table["clk_out"], where["vdd"] / 2, len(levels),
                                                level_time=level_time, settle_time=settle_time)
        if not problems:
            break
    return found, problems, total


def staircase_frequencies(time, signal, level, count, tolerance=2e-3, level_time=LEVEL_TIME, settle_time=SETTLE_TIME):
    """Mean frequency over the settled part of each vctrl level (nan where it can't be measured), and what failed.

    The mean frequencies of the first and second half of a level's settled edges must agree within tolerance. At a
    25 ps step single periods of the top band at ff_cold scattered by 1.2% from the step alone (the tuning deck of
    band 7 at ff_cold of the clean-clone run of commit bd927f2, rerun at 25 ps), so single periods are not compared."""
    edges = measure.rising_edges(time, signal, level)
    found, problems = np.full(count, np.nan), []
    for index in range(count):
        begin = LEAD_TIME + index * level_time
        inside = edges[(edges >= begin + settle_time) & (edges <= begin + level_time)]
        if len(inside) < 3:
            problems.append(f"only {len(inside)} rising edges in vctrl level {index} from {begin * 1e9:.0f} ns")
            continue
        middle = len(inside) // 2
        first, second = (middle / (inside[middle] - inside[0]), (len(inside) - 1 - middle) / (inside[-1] - inside[middle]))
        if abs(second / first - 1) > tolerance:
            problems.append(f"the frequency still moves in vctrl level {index} from {begin * 1e9:.0f} ns"
                            f" ({first / 1e6:.2f}, then {second / 1e6:.2f} MHz)")
            continue
        found[index] = (len(inside) - 1) / (inside[-1] - inside[0])
    return found, problems


# pump currents and filter admittance

def pump_deck(where):
    """Up, then down current against a ramped vcp with the detector's outputs held, then the admittance at vctrl."""
    vdd = where["vdd"]
    up_end, down_start, down_end = PUMP_TIMES[1:]
    switch = up_end + 0.5 * (down_start - up_end)
    ramps = (f"pwl(0 0 {PUMP_TIMES[0]:g} 0 {up_end:g} {vdd:.4f} {switch:g} 0 {down_start:g} 0 {down_end:g} {vdd:.4f})")

    def held(name):
        first, second = (vdd * HELD_LEVELS[state][name] for state in ("up", "down"))
        return (f"v{name} xcore.{name} 0 dc {vdd * HELD_LEVELS['idle'][name]:.4f}"
                f" pwl(0 {first:.4f} {switch:g} {first:.4f} {switch + 1e-9:g} {second:.4f})")

    lines = [
        deck_head(where, "pump currents against vcp and the admittance at vctrl"),
        *control_sources(open_controls() | {"ring_start": 1}, vdd),
        *core_instance(),
        "* vcp and vctrl move together, as they do in lock",
        f"vsweep sweep 0 dc 0.85 ac 1 {ramps}",
        "vcp_meter sweep xcore.vcp 0",
        "vctrl_meter sweep xcore.vctrl 0",
        "* detector outputs held, idle for the ac analyses",
        "* these sources override the detector's own output stages",
        *[held(name) for name in HELD_LEVELS["up"]],
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"tran 2n {down_end:g} 0 2n",
        "let vcp = v(sweep)", "let current = i(vcp_meter)",
        "wrdata pump.txt vcp current",
    ]
    for index, bias in enumerate(FILTER_BIASES):
        lines += [
            f"alter vsweep dc = {bias}",
            FILTER_SWEEP,
            "let admittance = i(vcp_meter) + i(vctrl_meter)",
            "let conductance = real(admittance)", "let susceptance = imag(admittance)",
            f"wrdata filter_{index}.txt conductance susceptance",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_pump(path, vdd):
    """vcp on a 10 mV grid and the up and down currents there, from the two ramps."""
    table = measure.read_table(path, ["vcp", "current"])
    time = table["time"]
    if time[-1] < PUMP_TIMES[3] * 0.999:
        raise measure.MeasureError(f"{path} stops at {time[-1]:.3g} s, before the down ramp ends")
    grid = np.round(np.arange(0, vdd - 0.005, 0.01), 4)
    currents = []
    for sign, (start, stop) in ((-1, PUMP_TIMES[0:2]), (1, PUMP_TIMES[2:4])):
        inside = (time >= start) & (time <= stop)
        vcp = table["vcp"][inside]
        if np.sum(inside) < 20 or np.any(np.diff(vcp) < 0):
            raise measure.MeasureError(f"the vcp ramp in {path} from {start:g} s is missing or does not rise")
        currents.append(sign * np.interp(grid, vcp, table["current"][inside]))
    return grid, currents[0], currents[1]


def pump_sweep(where, folder):
    """The pump's currents against vcp and the filter fitted at each of FILTER_BIASES, from one run in folder,
    with the run's CPU seconds."""
    _, cpu = run_ngspice(pump_deck(where), folder, "pump")
    return read_pump(folder / "pump.txt", where["vdd"]), read_filter(folder), cpu


def loop_values(pump, filters, vlock):
    """The pump's mean DC current at vlock, and R, C1 and C2 there."""
    icp = 0.5 * (np.interp(vlock, pump[0], pump[1]) + np.interp(vlock, pump[0], pump[2]))
    return float(icp), [float(np.interp(vlock, FILTER_BIASES, filters[:, column])) for column in range(3)]


def read_filter(folder):
    """R, C1, C2 and the shunt fitted at each bias of FILTER_BIASES."""
    fits = []
    for index in range(len(FILTER_BIASES)):
        table = measure.read_table(folder / f"filter_{index}.txt", ["frequency", "conductance", "susceptance"])
        fits.append(fit_filter(table["frequency"], table["conductance"] + 1j * table["susceptance"]))
    return np.array(fits)


# measurements

def control_window(vcp, up, down, start=MIDDLE, tolerance=CURRENT_TOLERANCE):
    """The vcp range over which up and down currents stay within tolerance of their values at its middle.

    The middle moves to the centre of the range found until the two agree within 0.1 mV."""
    vcp, up, down = (np.asarray(values, dtype=float) for values in (vcp, up, down))
    if not (len(vcp) == len(up) == len(down) and len(vcp) >= 5):
        raise measure.MeasureError("the window needs vcp, up and down currents of one length, at least five points")
    if not np.all(np.isfinite(np.concatenate([vcp, up, down]))) or np.any(np.diff(vcp) <= 0):
        raise measure.MeasureError("the pump sweep holds a value that is not finite, or vcp does not rise")
    centre = start
    for _ in range(50):
        if not vcp[0] < centre < vcp[-1]:
            raise measure.MeasureError(f"the window's middle {centre:.3f} V lies outside the sweep")
        up_mid, down_mid = np.interp(centre, vcp, up), np.interp(centre, vcp, down)
        if up_mid <= 0 or down_mid <= 0:
            raise measure.MeasureError(f"no pump current at {centre:.3f} V (up {up_mid:.3g} A, down {down_mid:.3g} A)")
        deviation = np.maximum(np.abs(up / up_mid - 1), np.abs(down / down_mid - 1)) - tolerance
        inside = deviation <= 0
        index = int(np.searchsorted(vcp, centre))
        if not (inside[index - 1] and inside[index]):
            raise measure.MeasureError(f"the currents at {centre:.3f} V already differ by more than {tolerance:.0%}")
        below = index - 1
        while below > 0 and inside[below - 1]:
            below -= 1
        above = index
        while above < len(vcp) - 1 and inside[above + 1]:
            above += 1
        if below == 0 or above == len(vcp) - 1:
            raise measure.MeasureError("the currents stay within the tolerance to an end of the sweep, so the window is open")
        low = np.interp(0, [deviation[below], deviation[below - 1]], [vcp[below], vcp[below - 1]])
        high = np.interp(0, [deviation[above], deviation[above + 1]], [vcp[above], vcp[above + 1]])
        if abs((low + high) / 2 - centre) < 1e-4:
            return float(low), float(high)
        centre = (low + high) / 2
    raise measure.MeasureError("the window's middle did not settle")


def filter_admittance(frequency, resistance, c1, c2, leak=0.0):
    s = 2j * np.pi * np.asarray(frequency)
    return leak + s * c2 + s * c1 / (1 + s * resistance * c1)


def fit_filter(frequency, admittance, limit=FILTER_FIT_ERROR):
    """R, C1, C2 and a shunt conductance fitted to an admittance sweep (Gauss-Newton on relative error).

    The shunt term takes up the pump's output conductance, which the loop's model leaves out."""
    frequency, admittance = np.asarray(frequency, dtype=float), np.asarray(admittance, dtype=complex)
    if len(frequency) < 6 or not np.all(np.isfinite(admittance)) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the filter sweep needs six or more finite points at rising frequency")
    omega = 2 * np.pi * frequency
    total = admittance.imag[0] / omega[0]
    c2 = admittance.imag[-1] / omega[-1]
    resistance = 1 / admittance.real[-1] if admittance.real[-1] > 0 else -1.0
    if not (total > c2 > 0 and resistance > 0):
        raise measure.MeasureError("the filter's admittance does not look like a resistor and two capacitors")
    scale = np.abs(admittance)

    def values(guess):
        return (*np.exp(guess[:3]), guess[3] * scale[0])

    def error(guess):
        difference = (filter_admittance(frequency, *values(guess)) - admittance) / scale
        return np.concatenate([difference.real, difference.imag])

    guess = np.array([np.log(resistance), np.log(total - c2), np.log(c2), 0.0])
    for _ in range(60):
        now = error(guess)
        jacobian = np.column_stack([(error(guess + step) - now) / 1e-7 for step in np.eye(4) * 1e-7])
        change = np.linalg.lstsq(jacobian, -now, rcond=None)[0]
        guess += np.clip(change, -1, 1)
        if np.max(np.abs(change)) < 1e-9:
            break
    worst = np.max(np.abs(error(guess)))
    if not np.isfinite(worst) or worst > limit:
        raise measure.MeasureError(f"the filter's admittance departs from R, C1, C2 and a shunt by {worst:.1%}")
    return tuple(float(value) for value in values(guess))


def lock_point(vctrl, frequency, target):
    """vctrl of the target on one band's curve, and Kvco there in Hz/V, or None if the band misses the target.

    log f is fitted by a quadratic through the three points around the target."""
    vctrl, frequency = np.asarray(vctrl, dtype=float), np.asarray(frequency, dtype=float)
    if len(vctrl) < 3 or len(vctrl) != len(frequency) or np.any(np.diff(vctrl) <= 0):
        raise measure.MeasureError("a tuning curve needs three or more points at rising vctrl")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the ring's frequency does not rise with vctrl over the window")
    if not frequency[0] <= target <= frequency[-1]:
        return None
    segment = min(max(int(np.searchsorted(frequency, target)), 1), len(vctrl) - 1)
    guess = np.interp(np.log(target), np.log(frequency), vctrl)
    starts = [start for start in (segment - 2, segment - 1) if 0 <= start <= len(vctrl) - 3]
    first = min(starts, key=lambda start: abs(vctrl[start + 1] - guess))
    chosen = slice(first, first + 3)
    curve = np.polyfit(vctrl[chosen], np.log(frequency[chosen]), 2)
    roots = np.roots(curve - np.array([0, 0, np.log(target)]))
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-12 and vctrl[segment - 1] - 1e-9 <= root.real <= vctrl[segment] + 1e-9]
    vlock = min(inside, key=lambda root: abs(root - guess)) if inside else guess
    kvco = target * np.polyval(np.polyder(curve), vlock)
    if kvco <= 0:
        raise measure.MeasureError(f"the tuning slope at {vlock:.3f} V is not positive")
    return float(vlock), float(kvco)


def closed_loop(frequency, icp, kvco, ratio, resistance, c1, c2):
    """G / (1 + G) with G(s) = Icp Kvco Z(s) / (N s), Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(frequency)
    impedance = 1 / filter_admittance(frequency, resistance, c1, c2)
    gain = icp * kvco * impedance / (ratio * s)
    return gain / (1 + gain)


def loop_response(icp, kvco, ratio, resistance, c1, c2):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB."""
    if min(icp, kvco, ratio, resistance, c1) <= 0 or c2 < 0:
        raise measure.MeasureError("the loop's model needs positive Icp, Kvco, N, R and C1")

    def magnitude(logs):
        return np.abs(closed_loop(10 ** np.asarray(logs), icp, kvco, ratio, resistance, c1, c2))

    logs = np.linspace(2, 11, 3601)
    values = magnitude(logs)
    peak = int(np.argmax(values))
    lower, upper = logs[max(peak - 1, 0)], logs[min(peak + 1, len(logs) - 1)]
    for _ in range(60):
        left, right = lower + (upper - lower) / 3, upper - (upper - lower) / 3
        if magnitude(left) < magnitude(right):
            lower = left
        else:
            upper = right
    highest = max(float(magnitude((lower + upper) / 2)), values[peak])
    below = np.nonzero(values[peak:] < 1 / np.sqrt(2))[0]
    if len(below) == 0 or peak + below[0] == 0:
        raise measure.MeasureError("the closed loop does not fall 3 dB within the analysed range")
    upper = logs[peak + below[0]]
    lower = logs[peak + below[0] - 1]
    for _ in range(60):
        middle = (lower + upper) / 2
        if magnitude(middle) < 1 / np.sqrt(2):
            upper = middle
        else:
            lower = middle
    return float(10 ** ((lower + upper) / 2)), float(20 * np.log10(highest))


def extremes(points):
    """The points of least and greatest bandwidth and of greatest peaking."""
    if not points:
        raise measure.MeasureError("no lock point to judge")
    return (min(points, key=lambda point: point["bandwidth"]), max(points, key=lambda point: point["bandwidth"]),
            max(points, key=lambda point: point["peaking"]))


def loop_points(curves, pump, filters, pump_gain=1.0):
    """Every band, ratio and lock point with its fitted model and response.

    curves: (vctrl, frequencies of every band), pump: (vcp, up, down), filters: R, C1, C2 at FILTER_BIASES.
    Icp is the pump's DC current at the lock point times pump_gain, the detector and pump's charge per unit
    of lead near zero error over their DC current."""
    vctrl, frequencies = curves
    points = []
    for ratio in sorted(RATIO_CODES):
        target = ratio * REFERENCE_HZ
        found = 0
        for band, frequency in enumerate(frequencies):
            point = lock_point(vctrl, frequency, target)
            if point is None:
                continue
            vlock, kvco = point
            icp, values = loop_values(pump, filters, vlock)
            icp *= pump_gain
            bandwidth, peaking = loop_response(icp, kvco, ratio, *values)
            points.append({"ratio": ratio, "band": band, "vlock": vlock, "kvco": kvco, "icp": icp, "filter": values,
                           "bandwidth": bandwidth, "peaking": peaking})
            found += 1
        if found == 0:
            raise measure.MeasureError(f"no band reaches {target / 1e6:.0f} MHz inside the window")
    return points


def write_table(path, window, vctrl, frequencies):
    lines = ["band vctrl freq"]
    for band, row in enumerate(frequencies):
        lines += [f"{band} {voltage:.5f} {value:.6e}" for voltage, value in zip(vctrl, row)]
    lines.append(f"# window {window[0]:.5f} {window[1]:.5f}")
    path.write_text("\n".join(lines) + "\n")


def tuning(arguments):
    """The pump's window against the control window, tuning curves of every band over the control window, then
    bandwidth and peaking at every band, ratio and lock point inside it."""
    where = setting()
    folder = where["folder"]
    pump, filters, cpu = pump_sweep(where, folder / "pump")
    current_window = control_window(*pump)
    window = CONTROL_WINDOW
    middle = 0.5 * (window[0] + window[1])
    icp_middle = loop_values(pump, filters, middle)[0]

    # small-signal pump gain: the charge per cycle against lead at 20 ps over the DC current
    found = charge.gains(where, middle)
    cpu += found["charge_cpu_s"]
    pump_gain = found["charge_gain_20ps"] * found["charge_icp_ua"] * 1e-6 / icp_middle
    report({
        "pump_window_low_v": current_window[0],
        "pump_window_high_v": current_window[1],
        "pump_window_margin_mv": 1e3 * min(window[0] - current_window[0], current_window[1] - window[1]),
        "icp_middle_ua": icp_middle * 1e6,
        "icp_small_signal_ua": pump_gain * icp_middle * 1e6,
        "pump_gain_ratio": pump_gain,
        "charge_gain_20ps": found["charge_gain_20ps"],
        "filter_r_kohm": filters[1, 0] / 1e3,
        "filter_c1_pf": filters[1, 1] * 1e12,
        "filter_c2_pf": filters[1, 2] * 1e12,
        "filter_shunt_us": filters[1, 3] * 1e6,
    })

    vctrl = np.linspace(*window, CURVE_POINTS)
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        found = list(pool.map(lambda band: ring_curve(where, band, vctrl, f"band{band}"), range(8)))
    frequencies = np.array([values for values, _, _ in found])
    cpu += sum(seconds for _, _, seconds in found)
    write_table(folder / "tuning.txt", window, vctrl, frequencies)
    failed = [f"band {band}: {problem}" for band, (_, problems, _) in enumerate(found) for problem in problems]
    if failed:
        raise measure.MeasureError("; ".join(failed))
    figures = {
        "fmin_mhz": frequencies[0, 0] / 1e6,
        "fmax_mhz": frequencies[-1, -1] / 1e6,
        "band_overlap_pct": measure.least_overlap(frequencies[:, 0] / 1e6, frequencies[:, -1] / 1e6),
    }
    report(figures)

    points = loop_points((vctrl, frequencies), pump, filters, pump_gain)
    lines = ["ratio band vlock kvco_mhz_per_v slope_per_v icp_ua r_kohm c1_pf c2_pf bandwidth_mhz peaking_db"]
    for point in points:
        lines.append(f"{point['ratio']} {point['band']} {point['vlock']:.4f} {point['kvco'] / 1e6:.2f}"
                     f" {point['kvco'] / (point['ratio'] * REFERENCE_HZ):.4f} {point['icp'] * 1e6:.3f}"
                     f" {point['filter'][0] / 1e3:.4f} {point['filter'][1] * 1e12:.3f} {point['filter'][2] * 1e12:.4f}"
                     f" {point['bandwidth'] / 1e6:.4f} {point['peaking']:.4f}")
    (folder / "lock_points.txt").write_text("\n".join(lines) + "\n")
    narrowest, widest, peaked = extremes(points)
    slopes = [point["kvco"] / (point["ratio"] * REFERENCE_HZ) for point in points]
    report({"lock_points": len(points), "least_slope_per_v": min(slopes), "most_slope_per_v": max(slopes),
            "bw_min_mhz": narrowest["bandwidth"] / 1e6, "bw_max_mhz": widest["bandwidth"] / 1e6,
            "peaking_db": peaked["peaking"], "tuning_cpu_s": cpu})
    for name, point in (("bw_min_mhz", narrowest), ("bw_max_mhz", widest), ("peaking_db", peaked)):
        print(f"{name} comes from band {point['band']} at ratio {point['ratio']}, lock point {point['vlock']:.3f} V")


def plot_curves(table, output, title):
    rows = np.loadtxt(table, skiprows=1, ndmin=2)
    window = None
    with open(table) as stream:
        for line in stream:
            if line.startswith("# window"):
                window = [float(value) for value in line.split()[2:4]]
    if window is None or rows.shape[1] != 3:
        raise measure.MeasureError(f"{table} is not a tuning table with its window")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for band in range(8):
        chosen = rows[rows[:, 0] == band]
        axes.plot(chosen[:, 1], chosen[:, 2] / 1e6, ".-", label=f"band {band}")
    axes.axvspan(*window, color="0.93", zorder=0, label="control window")
    axes.set_xlim(window[0] - 0.1, window[1] + 0.1)
    for ratio in sorted(RATIO_CODES):
        axes.axhline(ratio * REFERENCE_HZ / 1e6, color="0.5", lw=0.6, ls="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("output frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(output)


def add_commands(commands):
    one = commands.add_parser("tuning", help="window, tuning curves of every band, bandwidth and peaking")
    one.set_defaults(action=tuning)
