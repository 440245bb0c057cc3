"""The reference spur: detector, pump and filter at lock, through the oscillator's gain at 800 MHz."""

import math

import numpy as np

from .common import (RATIO_CODES, REFERENCE_HZ, SUPPLY_PRESET, TRAP, TRIM_PRESET, BenchError, bits, control_sources, report,
                     run_ngspice, setting)
from .core import core_instance, deck_head

RATIO = 8
EDGE_S = 40e-12
SOURCE_OHMS = 200
RING_STOP_S = 20e-9
RING_SKIP_S = 6e-9
GAIN_STEP_V = 0.05
SLOPE_GUESS_PER_V = 0.42
BALANCE_PROBE_S = 20e-12
BALANCE_TOLERANCE_C = 0.02e-15
BALANCE_TRIES = 4
PUMP_CYCLES = 8
JUDGED_CYCLES = 5
RESET_CYCLES = 3
WATCH_CYCLES = 8
WATCH_DRIFT_S = 30e-12
PUMP_WIRES = {"ref": "12f", "fb": "20f", "up": "8f", "upb": "8f", "dn": "8f", "dnb": "8f", "vcp": "6f", "vctrl": "16f",
              "ibias_cp": "40f", "ibias_cmp": "40f", "cmp_hi": "12f", "cmp_lo": "12f"}


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, time first."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise BenchError(f"no simulation output at {path} ({error.strerror})") from None
    head, rows = lines[0].split(), [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(name not in head for name in names):
        raise BenchError(f"{path} lacks rows or one of the columns {', '.join(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError(f"{path} holds a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(head) or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path} holds a ragged, non-finite or unordered table")
    return {name: data[:, head.index(name)] for name in [head[0], *names]}


def rising_crossings(time, signal, level):
    below = signal[:-1] < level
    index = np.nonzero(below & (signal[1:] >= level))[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, signal, level, skip):
    edges = rising_crossings(time, signal, level)
    edges = edges[edges >= skip]
    if len(edges) < 4:
        raise BenchError(f"only {len(edges)} rising edges after {skip * 1e9:.0f} ns, so the ring did not run")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def integral(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def charge_per_cycle(time, current, start, period, cycles):
    """Mean charge per period over whole periods from start."""
    return integral(time, current, start, start + cycles * period) / cycles


def tone_amplitude(time, signal, start, period, cycles):
    """Peak amplitude of the component at 1 / period over whole periods, after a straight line is taken out."""
    stop = start + cycles * period
    if cycles < 2 or not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start:g} to {stop:g} s lies outside the run, or holds fewer than two cycles")
    # a 5 ps grid resolves the detector's pulses, which the simulator's own points follow unevenly
    points = np.linspace(start, stop, 2000 * cycles + 1)
    values = np.interp(points, time, signal)
    # the drift is the line through the first and last cycle's means, which a periodic signal leaves flat
    first = integral(points, values, start, start + period) / period
    last = integral(points, values, stop - period, stop) / period
    values = values - (last - first) * (points - start) / ((cycles - 1) * period)
    phase = 2 * math.pi * (points - start) / period
    cosine = 2 * integral(points, values * np.cos(phase), start, stop) / (stop - start)
    sine = 2 * integral(points, values * np.sin(phase), start, stop) / (stop - start)
    return math.hypot(cosine, sine)


def spur_dbc(gain_hz_per_v, amplitude_v, reference_hz=REFERENCE_HZ):
    """Narrowband FM: the sideband of a tone of amplitude_v on the control input, relative to the carrier."""
    if gain_hz_per_v <= 0 or amplitude_v <= 0:
        raise BenchError(f"a spur needs a positive gain and ripple, not {gain_hz_per_v:g} Hz/V and {amplitude_v:g} V")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * reference_hz))


def next_offset(offsets, charges):
    """The fb delay at which the net charge per cycle crosses zero, by a secant through the last two runs."""
    (first, second), (low, high) = offsets[-2:], charges[-2:]
    if high == low:
        raise BenchError(f"the charge per cycle did not move between fb delays of {first * 1e12:.1f} and {second * 1e12:.1f} ps")
    return second - high * (second - first) / (high - low)


def gain_at(points, frequencies, target):
    """The control voltage of the target frequency and the gain there, between two points that bracket it."""
    (low_v, high_v), (low_f, high_f) = points, frequencies
    if not (high_v > low_v and high_f > low_f):
        raise BenchError(f"the ring does not speed up with vctrl ({low_f / 1e6:.1f} MHz at {low_v:.3f} V, {high_f / 1e6:.1f} MHz at {high_v:.3f} V)")
    if not low_f <= target <= high_f:
        raise BenchError(f"{target / 1e6:.0f} MHz lies outside {low_f / 1e6:.1f} to {high_f / 1e6:.1f} MHz")
    share = math.log(target / low_f) / math.log(high_f / low_f)
    return low_v + share * (high_v - low_v), (high_f - low_f) / (high_v - low_v)


def ring_deck(where, band, vctrl):
    controls = bits("band", band, 3) | bits("trim", TRIM_PRESET, 5) | bits("ratio", RATIO_CODES[RATIO], 2)
    controls |= {f"sel{index}": int(index == SUPPLY_PRESET) for index in (1, 2, 3)}
    controls |= {"loop_en": 0, "pump_reset": 0, "vctrl_preset": 0}
    lines = [
        deck_head(where, f"core with vctrl held at {vctrl:.4f} V, band {band}"),
        *control_sources(controls, where["vdd"]),
        "vref_source ref_source 0 0",
        f"rref ref_source ref {SOURCE_OHMS}",
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        f"vtune xcore.vctrl 0 {vctrl:.5f}",
        *core_instance(),
        ".save v(clk_out)",
        f".tran 10p {RING_STOP_S:g} 0 10p",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let clk_out = v(clk_out)",
        "wrdata ring.txt clk_out",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_frequency(where, band, vctrl):
    folder = where["folder"] / f"ring_b{band}_{vctrl:.4f}"
    run_ngspice(ring_deck(where, band, vctrl), folder, "ring")
    table = read_columns(folder / "ring.txt", ["clk_out"])
    return frequency(table["time"], table["clk_out"], where["vdd"] / 2, RING_SKIP_S)


def oscillator_gain(where):
    """The band that the band search would keep, and the lock point and gain at 800 MHz in it."""
    target, middle = RATIO * REFERENCE_HZ, 0.474 * where["vdd"]
    low, high, found = 0, 7, {}
    while low <= high:
        band = (low + high) // 2
        found[band] = ring_frequency(where, band, middle)
        low, high = (band + 1, high) if found[band] < target else (low, band - 1)
    band = min(found, key=lambda one: abs(math.log(found[one] / target)))

    guess = middle + math.log(target / found[band]) / SLOPE_GUESS_PER_V
    points = [guess - GAIN_STEP_V, guess + GAIN_STEP_V]
    frequencies = [ring_frequency(where, band, vctrl) for vctrl in points]
    for _ in range(3):
        if frequencies[0] > target:
            points, frequencies = [points[0] - 2 * GAIN_STEP_V, points[0]], [None, frequencies[0]]
            frequencies[0] = ring_frequency(where, band, points[0])
        elif frequencies[1] < target:
            points, frequencies = [points[1], points[1] + 2 * GAIN_STEP_V], [frequencies[1], None]
            frequencies[1] = ring_frequency(where, band, points[1])
        else:
            break
    vlock, gain = gain_at(points, frequencies, target)
    return band, vlock, gain


def front_end(where, vlock, title, ref_line, fb_line, controls, probes):
    """Bias, detector, pump and filter as the core wires them, with vctrl and the filter's inner node at vlock."""
    return [
        f"* {title}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        TRAP,
        "vsup vdd 0 {vdd}",
        "* ref and fb through the source impedance of a logic output",
        ref_line,
        fb_line,
        f"rref ref_source ref {SOURCE_OHMS}",
        f"rfb fb_source fb {SOURCE_OHMS}",
        *controls,
        "xbias vdd 0 ibias_cp ibias_cmp bias",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb ibias_cp ibias_cmp loop_en pump_reset vctrl_preset vcp pump_out cmp_hi cmp_lo vdd 0 charge_pump",
        "* the charge into the filter is read here",
        "vsense pump_out vctrl 0",
        "xlf vctrl 0 loop_filter",
        "* the ring's transconductor and its degeneration load vctrl",
        "xgm_load gm_drain vctrl gm_source 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58",
        "xrgm_load gm_source 0 0 sky130_fd_pr__res_high_po w=0.69 l=55",
        "xd_load gm_drain gm_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.75 l=0.35 as=0.7975 ad=0.7975 ps=6.08 pd=6.08",
        "cflag_hi cmp_hi 0 5f",
        "cflag_lo cmp_lo 0 5f",
        "cw_gm_drain gm_drain 0 2f",
        "cw_gm_source gm_source 0 2f",
        *[f"cw_{net} {net} 0 {value}" for net, value in PUMP_WIRES.items()],
        f".ic v(vctrl)={vlock:.5f} v(xlf.zero)={vlock:.5f} v(vcp)={vlock:.5f}",
        f".save {' '.join(probes.values())}",
    ]


def table_writer(stop, probes, name):
    return [
        f".tran 2p {stop:.12g} 0 5p",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        *[f"let {column} = {probe}" for column, probe in probes.items()],
        f"wrdata {name} {' '.join(probes)}",
        ".endc",
        ".end",
    ]


def pump_deck(where, vlock, delay):
    period = 1 / REFERENCE_HZ
    start = 2e-9
    stop = start + (PUMP_CYCLES + 0.5) * period
    high = period / 2 - EDGE_S
    probes = {"vctrl": "v(vctrl)", "charge_current": "i(vsense)", "ref": "v(ref)"}
    lines = front_end(
        where, vlock, f"detector, pump and filter at lock, fb delayed by {delay * 1e12:.3f} ps",
        f"vref_source ref_source 0 pulse(0 {{vdd}} {start:.12g} {EDGE_S:g} {EDGE_S:g} {high:.12g} {period:.12g})",
        f"vfb_source fb_source 0 pulse(0 {{vdd}} {start + delay:.12g} {EDGE_S:g} {EDGE_S:g} {high:.12g} {period:.12g})",
        control_sources({"loop_en": 1, "pump_reset": 0, "vctrl_preset": 0}, where["vdd"]), probes)
    return "\n".join(lines + table_writer(stop, probes, "pump.txt")) + "\n", start


def watch_deck(where, vlock, delay, drift):
    """A half-measurement's watch: loop open, pump_reset released half a period after a ref edge, fb drifting."""
    period = 1 / REFERENCE_HZ
    start, release = 2e-9, 2e-9 + (RESET_CYCLES + 0.5) * period
    stop = release + WATCH_CYCLES * period
    fb_period = period + drift
    fb_start = start + delay - RESET_CYCLES * drift
    probes = {"buffer": "v(xpump.vctrl_buf)", "vcp": "v(vcp)", "cmp_hi": "v(cmp_hi)", "cmp_lo": "v(cmp_lo)", "ref": "v(ref)"}
    lines = front_end(
        where, vlock, f"watch with fb drifting {drift * 1e12:.1f} ps a cycle from {delay * 1e12:.3f} ps",
        f"vref_source ref_source 0 pulse(0 {{vdd}} {start:.12g} {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:.12g} {period:.12g})",
        f"vfb_source fb_source 0 pulse(0 {{vdd}} {fb_start:.12g} {EDGE_S:g} {EDGE_S:g} {fb_period / 2 - EDGE_S:.12g} {fb_period:.12g})",
        [*control_sources({"loop_en": 0, "vctrl_preset": 0}, where["vdd"]),
         f"vreset pump_reset 0 pwl(0 {{vdd}} {release:.12g} {{vdd}} {release + 50e-12:.12g} 0)"], probes)
    return "\n".join(lines + table_writer(stop, probes, "watch.txt")) + "\n", release


def watch_figures(time, buffer, high, low, reference, release, level, period):
    """The flag that rose first, the cycles to it, and how far the reference (vctrl_buf) moved before it.

    The settled shift is read a quarter period before each ref edge, when the pulses are over. The peak takes every point."""
    rises = {"hi": rising_crossings(time, high, level), "lo": rising_crossings(time, low, level)}
    rises = {flag: edges[edges > release] for flag, edges in rises.items()}
    firsts = {flag: edges[0] for flag, edges in rises.items() if len(edges)}
    if not firsts:
        raise BenchError(f"neither comparator tripped within {(time[-1] - release) / period:.0f} cycles of the watch")
    flag = min(firsts, key=firsts.get)
    trip = firsts[flag]
    held = np.interp(release, time, buffer)
    edges = rising_crossings(time, reference, level)
    quiet = edges[(edges > release + period / 4) & (edges <= trip + period / 4)] - period / 4
    settled = np.interp(quiet, time, buffer) - held if len(quiet) else np.zeros(1)
    inside = (time > release) & (time < trip)
    peak = np.max(np.abs(buffer[inside] - held)) if np.any(inside) else 0.0
    return flag, (trip - release) / period, float(np.max(np.abs(settled))), float(peak)


def pump_run(where, vlock, delay, name):
    """Net charge into the filter per reference cycle, and the 100 MHz amplitude of vctrl, over the judged cycles."""
    deck, start = pump_deck(where, vlock, delay)
    folder = where["folder"] / name
    run_ngspice(deck, folder, "pump")
    table = read_columns(folder / "pump.txt", ["vctrl", "charge_current", "ref"])
    period = 1 / REFERENCE_HZ
    edges = rising_crossings(table["time"], table["ref"], where["vdd"] / 2)
    if len(edges) < PUMP_CYCLES:
        raise BenchError(f"only {len(edges)} reference edges reached the detector in {folder}")
    # whole cycles that begin a quarter period before a reference edge, so that no pulse is cut
    begin = edges[PUMP_CYCLES - JUDGED_CYCLES - 1] - period / 4
    # ngspice gives a source's current flowing from its + node through it, here from the pump into the filter
    charge = charge_per_cycle(table["time"], table["charge_current"], begin, period, JUDGED_CYCLES)
    amplitude = tone_amplitude(table["time"], table["vctrl"], begin, period, JUDGED_CYCLES)
    return charge, amplitude


def pump(arguments):
    where = setting()
    band, vlock, gain = oscillator_gain(where)
    report({"band": band, "vlock_v": vlock, "kvco_mhz_per_v": gain / 1e6})

    offsets, charges = [0.0, BALANCE_PROBE_S], []
    for index, delay in enumerate(offsets):
        charges.append(pump_run(where, vlock, delay, f"pump_{index}")[0])
    report({"charge_zero_error_fc": charges[0] * 1e15, "charge_slope_ua": (charges[1] - charges[0]) / BALANCE_PROBE_S * 1e6})

    # the fb delay that balances the charge is the static phase error, positive when fb lags ref
    for _ in range(BALANCE_TRIES):
        offsets.append(next_offset(offsets, charges))
        charge, amplitude = pump_run(where, vlock, offsets[-1], f"pump_{len(offsets) - 1}")
        charges.append(charge)
        if abs(charge) < BALANCE_TOLERANCE_C:
            break
    else:
        raise BenchError(f"no balancing fb delay within {BALANCE_TRIES} tries: {charges[-1] * 1e15:.3f} fC a cycle at {offsets[-1] * 1e12:.2f} ps")

    report({"static_phase_error_ps": offsets[-1] * 1e12, "charge_balanced_fc": charges[-1] * 1e15,
            "ripple_mv": amplitude * 1e3, "ref_spur_dbc": spur_dbc(gain, amplitude)})

    # the watch starts from the lock phase, fb drifting late (ring slowed) and then early
    wrong, worst_settled, worst_peak = 0, 0.0, 0.0
    for name, drift, expected in (("late", WATCH_DRIFT_S, "hi"), ("early", -WATCH_DRIFT_S, "lo")):
        deck, release = watch_deck(where, vlock, offsets[-1], drift)
        folder = where["folder"] / f"watch_{name}"
        run_ngspice(deck, folder, "watch")
        table = read_columns(folder / "watch.txt", ["buffer", "cmp_hi", "cmp_lo", "ref"])
        flag, cycles, settled, peak = watch_figures(table["time"], table["buffer"], table["cmp_hi"], table["cmp_lo"], table["ref"],
                                                    release, where["vdd"] / 2, 1 / REFERENCE_HZ)
        wrong += flag != expected
        worst_settled, worst_peak = max(worst_settled, settled), max(worst_peak, peak)
        report({f"watch_{name}_cycles": cycles})
    report({"watch_wrong_trips": wrong, "watch_reference_shift_mv": worst_settled * 1e3, "watch_reference_peak_mv": worst_peak * 1e3})


def add_commands(commands):
    one = commands.add_parser("pump", help="reference spur of the detector, pump and filter at lock, at the ring's gain")
    one.set_defaults(action=pump)
