"""The reference spur: detector, pump and filter at lock, through the oscillator's gain at 800 MHz,
and the watch of a half-measurement from the same lock point."""

import math

import numpy as np

import measure

from . import charge
from .common import (KLU, RATIO_CODES, REFERENCE_HZ, SUPPLY_PRESET, TRAP, TRIM_PRESET, VMID_SHARE, BenchError, bits, control_sources, report,
                     run_ngspice, setting)
from .core import RING_ONLY, core_instance, deck_head

RATIO = 8
EDGE_S = 40e-12
SOURCE_OHMS = 200
# the first hold measures from 5 ns to 14 ns: band 3, the search's first probe, runs near 480 MHz at ss_hot, and an 11 ns hold
# missed its third edge in one mismatch sample (ss_hot sample 8 of the clean-clone run of commit bd927f2)
RING_FIRST_S = 14e-9
RING_SKIP_S = 5e-9
FIRST_BAND = 5
RING_HOLD_S = 12e-9
RING_SETTLE_S = 6e-9
SEARCH_MAX_STEP = "25p"
GAIN_MAX_STEP = "10p"
GAIN_STEP_V = 0.05
SLOPE_GUESS_PER_V = 0.42
BALANCE_PROBE_S = 20e-12
BALANCE_TOLERANCE_C = 0.02e-15
BALANCE_TRIES = 4
SETTLE_CYCLES = 1
JUDGED_CYCLES = 3
PROBE_MAX_STEP = "10p"
FINE_MAX_STEP = "5p"
RESET_CYCLES = 3
WATCH_CYCLES = 8
WATCH_DRIFT_S = 30e-12
# a run stops this long after the last window that it is read over
READ_MARGIN_S = 0.2e-9
PUMP_WIRES = {"ref": "12f", "fb": "20f", "up": "8f", "upb": "8f", "dn": "8f", "dnb": "8f", "vcp": "6f", "vctrl": "16f",
              "ibias_cp": "40f", "ibias_cmp": "40f", "cmp_hi": "12f", "cmp_lo": "12f"}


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


def ring_deck(where, holds, step):
    """The core's ring path (pll_ring) with vctrl forced, through holds of (band, vctrl) in turn, the first one from the ring's start."""
    controls = bits("trim", TRIM_PRESET, 5) | bits("ratio", RATIO_CODES[RATIO], 2)
    controls |= {f"sel{index}": int(index == SUPPLY_PRESET) for index in (1, 2, 3)}
    controls |= {"loop_en": 0, "pump_reset": 0, "vctrl_preset": 0}
    changes = hold_starts(len(holds))[1:]
    levels = {f"band{index}": [where["vdd"] * ((band >> index) & 1) for band, _ in holds] for index in range(3)}
    levels["xcore.vctrl"] = [vctrl for _, vctrl in holds]
    stop = hold_starts(len(holds) + 1)[-1]
    lines = [
        deck_head(where, f"ring path with vctrl forced, holds {', '.join(f'band {band} at {vctrl:.4f} V' for band, vctrl in holds)}"),
        *control_sources(controls, where["vdd"]),
        *[f"v{name.split('.')[-1]} {name} 0 {stepped(values, changes)}" for name, values in levels.items()],
        "vref_source ref_source 0 0",
        f"rref ref_source ref {SOURCE_OHMS}",
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        KLU,
        *core_instance(core=RING_ONLY),
        ".save v(clk_out)",
        f".tran {step} {stop:.12g} 0 {step}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let clk_out = v(clk_out)",
        "wrdata ring.txt clk_out",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_starts(count):
    return [0.0] + [RING_FIRST_S + index * RING_HOLD_S for index in range(count - 1)]


def stepped(values, changes):
    """A source that steps through values at the given times, with 50 ps edges."""
    if len(set(values)) == 1:
        return f"{values[0]:.5f}"
    points = [f"0 {values[0]:.5f}"]
    for before, after, time in zip(values, values[1:], changes):
        points += [f"{time:.12g} {before:.5f}", f"{time + 50e-12:.12g} {after:.5f}"]
    return f"pwl({' '.join(points)})"


def hold_frequencies(time, signal, level, count):
    """The mean frequency in each hold, from its settled part: after the ring's start in the first, after the step in the others."""
    starts = hold_starts(count + 1)
    windows = [(RING_SKIP_S, starts[1])] + [(begin + RING_SETTLE_S, end) for begin, end in zip(starts[1:-1], starts[2:])]
    if time[-1] < windows[-1][1] * (1 - 1e-9):
        raise BenchError(f"the ring run stops at {time[-1] * 1e9:.2f} ns, before its last hold ends at {windows[-1][1] * 1e9:.2f} ns")
    found = []
    for begin, end in windows:
        inside = time <= end
        found.append(measure.frequency(time[inside], signal[inside], level, begin))
    return found


def ring_frequencies(where, holds, name, step=GAIN_MAX_STEP):
    folder = where["folder"] / name
    simulate(where, ring_deck(where, holds, step), folder, "ring")
    table = measure.read_table(folder / "ring.txt", ["clk_out"])
    return hold_frequencies(table["time"], table["clk_out"], where["vdd"] / 2, len(holds))


def kept_band(frequency, target, start=FIRST_BAND):
    """The band that the logic's band search keeps: the least band that reaches the target at vmid, or the one below
    it if that is nearer. frequency(band) gives a band's frequency at vmid, and each band is asked once. The walk
    starts at the band that 800 MHz takes at tt and steps toward the target until it has the two bands either side
    of it, which takes two runs at tt and ss_hot where the bisection of eight bands takes three. Returns the band
    and its frequency."""
    found = {}

    def at(band):
        if band not in found:
            found[band] = frequency(band)
        return found[band]

    band = start
    if at(band) >= target:
        while band > 0 and at(band - 1) >= target:
            band -= 1
    else:
        while band < 7 and at(band) < target:
            band += 1
        # a climb that ends at the top band has not run it yet
        at(band)
    candidates = [one for one in (band - 1, band) if one in found]
    band = min(candidates, key=lambda one: abs(math.log(found[one] / target)))
    return band, found[band]


def oscillator_gain(where):
    """The band that the band search would keep, and the lock point and gain at 800 MHz in it."""
    target, middle = RATIO * REFERENCE_HZ, VMID_SHARE * where["vdd"]
    start = where.get("cpu_s", 0.0)
    # a 25 ps step is enough to rank the bands, but the gain needs 10 ps
    band, frequency = kept_band(lambda one: ring_frequencies(where, [(one, middle)], f"ring_b{one}", SEARCH_MAX_STEP)[0], target)
    walked = where.get("cpu_s", 0.0)
    where["band_walk_cpu_s"] = walked - start

    # both gain points come from one run, and the second is read 6 ns after the step in vctrl,
    # because the ring's frequency creeps on for about 5 ns after such a step
    guess = middle + math.log(target / frequency) / SLOPE_GUESS_PER_V
    points = [guess - GAIN_STEP_V, guess + GAIN_STEP_V]
    frequencies = ring_frequencies(where, [(band, vctrl) for vctrl in points], f"gain_b{band}")
    for _ in range(3):
        if frequencies[0] > target:
            points, frequencies = [points[0] - 2 * GAIN_STEP_V, points[0]], [None, frequencies[0]]
            frequencies[0] = ring_frequencies(where, [(band, points[0])], f"gain_b{band}_{points[0]:.4f}")[0]
        elif frequencies[1] < target:
            points, frequencies = [points[1], points[1] + 2 * GAIN_STEP_V], [frequencies[1], None]
            frequencies[1] = ring_frequencies(where, [(band, points[1])], f"gain_b{band}_{points[1]:.4f}")[0]
        else:
            break
    vlock, gain = gain_at(points, frequencies, target)
    where["gain_cpu_s"] = where.get("cpu_s", 0.0) - walked
    return band, vlock, gain


def front_end(where, vlock, title, ref_line, fb_line, controls, probes):
    """Bias, detector, pump and filter as the core wires them, with vctrl and the filter's inner node at vlock."""
    return [
        f"* {title}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        TRAP,
        KLU,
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


def table_writer(stop, probes, name, step):
    return [
        f".tran 2p {stop:.12g} 0 {step}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        *[f"let {column} = {probe}" for column, probe in probes.items()],
        f"wrdata {name} {' '.join(probes)}",
        ".endc",
        ".end",
    ]


def pump_deck(where, vlock, delay, step):
    period = 1 / REFERENCE_HZ
    start = 2e-9
    stop = start + (SETTLE_CYCLES + JUDGED_CYCLES - 0.25) * period + READ_MARGIN_S
    high = period / 2 - EDGE_S
    probes = {"vctrl": "v(vctrl)", "charge_current": "i(vsense)", "ref": "v(ref)"}
    lines = front_end(
        where, vlock, f"detector, pump and filter at lock, fb delayed by {delay * 1e12:.3f} ps",
        f"vref_source ref_source 0 pulse(0 {{vdd}} {start:.12g} {EDGE_S:g} {EDGE_S:g} {high:.12g} {period:.12g})",
        f"vfb_source fb_source 0 pulse(0 {{vdd}} {start + delay:.12g} {EDGE_S:g} {EDGE_S:g} {high:.12g} {period:.12g})",
        control_sources({"loop_en": 1, "pump_reset": 0, "vctrl_preset": 0}, where["vdd"]), probes)
    return "\n".join(lines + table_writer(stop, probes, "pump.txt", step)) + "\n", start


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
    return "\n".join(lines + table_writer(stop, probes, "watch.txt", FINE_MAX_STEP)) + "\n", release


def watch_figures(time, buffer, high, low, reference, release, level, period):
    """The flag that rose first, the cycles to it, and how far the reference (vctrl_buf) moved before it.

    The settled shift is read a quarter period before each ref edge, when the pulses are over. The peak takes every point."""
    rises = {"hi": measure.rising_edges(time, high, level), "lo": measure.rising_edges(time, low, level)}
    rises = {flag: edges[edges > release] for flag, edges in rises.items()}
    firsts = {flag: edges[0] for flag, edges in rises.items() if len(edges)}
    if not firsts:
        raise BenchError(f"neither comparator tripped within {(time[-1] - release) / period:.0f} cycles of the watch")
    flag = min(firsts, key=firsts.get)
    trip = firsts[flag]
    held = np.interp(release, time, buffer)
    edges = measure.rising_edges(time, reference, level)
    quiet = edges[(edges > release + period / 4) & (edges <= trip + period / 4)] - period / 4
    settled = np.interp(quiet, time, buffer) - held if len(quiet) else np.zeros(1)
    inside = (time > release) & (time < trip)
    peak = np.max(np.abs(buffer[inside] - held)) if np.any(inside) else 0.0
    return flag, (trip - release) / period, float(np.max(np.abs(settled))), float(peak)


def pump_run(where, vlock, delay, name, step=FINE_MAX_STEP):
    """Net charge into the filter per reference cycle, and the 100 MHz amplitude of vctrl, over the judged cycles."""
    deck, start = pump_deck(where, vlock, delay, step)
    folder = where["folder"] / name
    simulate(where, deck, folder, "pump")
    table = measure.read_table(folder / "pump.txt", ["vctrl", "charge_current", "ref"])
    period = 1 / REFERENCE_HZ
    edges = measure.rising_edges(table["time"], table["ref"], where["vdd"] / 2)
    if len(edges) <= SETTLE_CYCLES:
        raise BenchError(f"only {len(edges)} reference edges reached the detector in {folder}")
    # whole cycles that begin a quarter period before a reference edge, so that no pulse is cut
    begin = edges[SETTLE_CYCLES] - period / 4
    # ngspice gives a source's current flowing from its + node through it, here from the pump into the filter
    charge = charge_per_cycle(table["time"], table["charge_current"], begin, period, JUDGED_CYCLES)
    amplitude = tone_amplitude(table["time"], table["vctrl"], begin, period, JUDGED_CYCLES)
    return charge, amplitude


def simulate(where, deck, folder, name):
    _, cpu = run_ngspice(deck, folder, name)
    where["cpu_s"] += cpu


def lock_balance(where, probes=None):
    """The band and lock point at 800 MHz, the gain there, and the fb delay at which the pump's charge per cycle is zero.

    The delay is the static phase error, positive when fb lags ref. probes(vlock) may give the charge per cycle at
    fb delays of 0 and BALANCE_PROBE_S from another run, in place of the two probe runs."""
    band, vlock, gain = oscillator_gain(where)
    # the probes only aim the search and run at 10 ps, while the judged runs use 5 ps
    offsets = [0.0, BALANCE_PROBE_S]
    if probes is None:
        charges = [pump_run(where, vlock, delay, f"pump_{index}", PROBE_MAX_STEP)[0] for index, delay in enumerate(offsets)]
    else:
        charges = list(probes(vlock))
    spent = where.get("cpu_s", 0.0)
    for _ in range(BALANCE_TRIES):
        offsets.append(next_offset(offsets, charges))
        charge, amplitude = pump_run(where, vlock, offsets[-1], f"pump_{len(offsets) - 1}")
        charges.append(charge)
        if abs(charge) < BALANCE_TOLERANCE_C:
            break
    else:
        raise BenchError(f"no balancing fb delay within {BALANCE_TRIES} tries: {charges[-1] * 1e15:.3f} fC a cycle at {offsets[-1] * 1e12:.2f} ps")
    where["balance_cpu_s"] = where.get("cpu_s", 0.0) - spent
    return {"band": band, "vlock": vlock, "gain": gain, "offsets": offsets, "charges": charges, "amplitude": amplitude}


def pump(arguments):
    where = setting() | {"cpu_s": 0.0}
    found = {}

    def probes(vlock):
        # the charge gain's run gives the balance search its first two points
        found.update(charge.gains(where, vlock))
        where["cpu_s"] += found["charge_cpu_s"]
        return found["charge_0ps_fc"] * 1e-15, found[f"charge_{round(BALANCE_PROBE_S * 1e12)}ps_fc"] * 1e-15

    lock = lock_balance(where, probes)
    charges, gain, amplitude = lock["charges"], lock["gain"], lock["amplitude"]
    report({name: value for name, value in found.items() if name != "charge_cpu_s"})
    report({"band": lock["band"], "vlock_v": lock["vlock"], "kvco_mhz_per_v": gain / 1e6,
            "charge_zero_error_fc": charges[0] * 1e15, "charge_slope_ua": (charges[1] - charges[0]) / BALANCE_PROBE_S * 1e6,
            "static_phase_error_ps": lock["offsets"][-1] * 1e12, "charge_balanced_fc": charges[-1] * 1e15,
            "ripple_mv": amplitude * 1e3, "ref_spur_dbc": spur_dbc(gain, amplitude), "balance_runs": len(charges) - 2})
    report({name: where.get(name, 0.0) for name in ("band_walk_cpu_s", "gain_cpu_s", "balance_cpu_s")}
           | {"charge_cpu_s": found.get("charge_cpu_s", 0.0), "pump_cpu_s": where["cpu_s"]})


def watch(arguments):
    """Both watches from the lock phase: fb drifting late (ring slowed), then early."""
    where = setting() | {"cpu_s": 0.0}
    lock = lock_balance(where)
    report({"band": lock["band"], "vlock_v": lock["vlock"], "static_phase_error_ps": lock["offsets"][-1] * 1e12})

    wrong, worst_settled, worst_peak = 0, 0.0, 0.0
    for name, drift, expected in (("late", WATCH_DRIFT_S, "hi"), ("early", -WATCH_DRIFT_S, "lo")):
        deck, release = watch_deck(where, lock["vlock"], lock["offsets"][-1], drift)
        folder = where["folder"] / f"watch_{name}"
        simulate(where, deck, folder, "watch")
        table = measure.read_table(folder / "watch.txt", ["buffer", "cmp_hi", "cmp_lo", "ref"])
        flag, cycles, settled, peak = watch_figures(table["time"], table["buffer"], table["cmp_hi"], table["cmp_lo"], table["ref"],
                                                    release, where["vdd"] / 2, 1 / REFERENCE_HZ)
        wrong += flag != expected
        worst_settled, worst_peak = max(worst_settled, settled), max(worst_peak, peak)
        report({f"watch_{name}_cycles": cycles})
    report({"watch_wrong_trips": wrong, "watch_reference_shift_mv": worst_settled * 1e3, "watch_reference_peak_mv": worst_peak * 1e3,
            "watch_cpu_s": where["cpu_s"]})


def add_commands(commands):
    one = commands.add_parser("pump", help="reference spur of the detector, pump and filter at lock, at the ring's gain")
    one.set_defaults(action=pump)
    one = commands.add_parser("watch", help="the comparators and the follower's reference in both watches from the lock phase")
    one.set_defaults(action=watch)
