"""Supply sensitivity of the ring on the core's ring path (pll_ring) at the codes that the model's calibration picks, the ripple jitter
after trim, and the half-measurements of the trim search on transistors."""

import concurrent.futures
import math
import sys
import threading

import numpy as np

import measure

from . import model
from .common import CONTROL_WINDOW, KLU, REFERENCE_HZ, RATIO_CODES, ROOT, TRIM_PRESET, VMID_SHARE, BenchError, bits, control_sources, report, run_ngspice, setting, workers
from .core import RING_ONLY, core_instance, deck_head
from .loop import closing_point

sys.path.insert(0, str(ROOT / "rtl"))
import logic_bench  # noqa: E402

# the least-squares slope over -1%, 0 and +1% is the central difference of the two outer points,
# so the nominal run adds nothing to a sensitivity, and its frequency and vddr come from the lock point's run
SUPPLY_STEPS = (-0.01, 0.01)
# searches for band and vctrl run at 25 ps, while the figures need 12.5 ps
# because 25 ps moved the 800 MHz sensitivity by 0.014% per % against 12.5 ps at tt
SEARCH_STEP_S = 25e-12
STEP_S = 12.5e-12
SETTLE_S = 15e-9
# 25 ns holds 15 cycles at 600 MHz for the fit of every edge; the step-resolution row shows what the step leaves
MEASURE_S = 25e-9
# a search compares the frequency with a 0.1% tolerance, which 16 cycles at 800 MHz resolve
SEARCH_MEASURE_S = 20e-9
# A band walk's first probes can land in a band far below the target, which gives only four or five edges in a search
# run on the extracted ring at ss_hot. Three edges still place such a band below the target.
SEARCH_EDGES = 3
# first guess of d(ln f)/d(vctrl), replaced by the secant after one step
TUNING_SLOPE = 0.42
FREQUENCY_TOLERANCE = 1e-3
# the search reads only a sign, which 0.5% of frequency does not move
SEARCH_TOLERANCE = 5e-3
LOCK_TOLERANCE = 3e-4
LOCK_CYCLES = 16
# The sign rows' halves lock for 16 cycles, as the trim search's do. At 10 cycles the lock phase at 00000 had not
# settled from the model-started lock point (-38.1 ps against -55.8 ps at tt, extraction, run folder cal-after).
SIGN_LOCK_CYCLES = 16
# reference cycles that a sign half watches the comparators; the run stops at the first trip
SIGN_WATCH = 64
# the logic's controls follow ref's falling edge by a flip-flop delay
# a change placed exactly on that edge sets two breakpoints a rounding error apart, and the run stops with a time step too small
LOGIC_DELAY = 0.2e-9
ZERO, FULL = 0b00000, 0b11111
V1, V2, V3 = 1, 2, 3
PERIOD = 1 / REFERENCE_HZ


# measurement

def fitted_frequency(edges, least=8):
    """Frequency from a straight-line fit of edge number against edge time."""
    if len(edges) < least:
        raise BenchError(f"only {len(edges)} rising edges, fewer than the {least} that a frequency needs")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    if not period > 0:
        raise BenchError("edge times do not advance")
    return float(1 / period)


def sensitivity(supplies, frequencies):
    """Relative frequency change per relative supply change about the mean point, a plain ratio (0.43 is +0.43% per %)."""
    supplies, frequencies = np.asarray(supplies, float), np.asarray(frequencies, float)
    if len(supplies) < 2 or len(supplies) != len(frequencies) or np.ptp(supplies) <= 0:
        raise BenchError("a sensitivity needs two or more distinct supply points, each with a frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise BenchError("a sensitivity needs positive, finite frequencies")
    return float(np.polyfit(supplies / supplies.mean() - 1, frequencies / frequencies.mean() - 1, 1)[0])


def successive_search(under_compensated, width=5):
    """The code that the sign-only search keeps. Each bit from the top is set on trial and kept where
    the ring is still under-compensated (frequency rising with supply)."""
    code = 0
    for bit in reversed(range(width)):
        if under_compensated(code | (1 << bit)):
            code |= 1 << bit
    return code


def first_trip(time, high, low, level, start, stop):
    """The comparator that trips first after start, +1 for cmp_hi, -1 for cmp_lo and 0 for none by stop, and its time."""
    trips = []
    for sign, signal in ((1, high), (-1, low)):
        if np.interp(start, time, signal) >= level:
            raise BenchError(f"{'cmp_hi' if sign > 0 else 'cmp_lo'} was already high when the watch began")
        edges = measure.rising_edges(time, signal, level)
        edges = edges[(edges > start) & (edges <= stop)]
        if len(edges):
            trips.append((edges[0], sign))
    if not trips:
        return 0, None
    moment, sign = min(trips)
    return sign, moment


def expected_trip(step, under):
    """The comparator that a step down (-1) or up (+1) trips on an under-compensated or over-compensated ring."""
    return -step if under else step


# open loop on the core's ring path (pll_ring: pll_core without its idle front end)

def supply_selects(supply):
    return {f"sel{index}": int(index == supply) for index in (V1, V2, V3)}


def open_loop_deck(where, point, scale=0.0, hold=None, step=SEARCH_STEP_S, measure=MEASURE_S):
    """The core's ring path (pll_ring) with vctrl forced, on a supply moved by scale (0.01 is +1%), measured for
    measure seconds after SETTLE_S. hold forces vddr, so that vdd then reaches the ring only through the loads that the
    divider and the output driver, both on vdd, put on the converters."""
    vdd = where["vdd"] * (1 + scale)
    controls = (bits("band", point["band"], 3) | bits("trim", point["trim"], 5) | bits("ratio", RATIO_CODES[point["ratio"]], 2)
                | supply_selects(point["supply"]) | {"loop_en": 0, "pump_reset": 0, "vctrl_preset": 0})
    lines = [
        deck_head(where, f"open loop, band {point['band']}, trim {point['trim']:05b}, V{point['supply']},"
                         f" vctrl {point['vctrl']:.4f} V, supply {100 * scale:+.1f}%"),
        *control_sources(controls, vdd),
        f"vref ref_source 0 pulse(0 {vdd:.6g} {PERIOD / 2:.6g} 40p 40p {PERIOD / 2 - 40e-12:.6g} {PERIOD:.6g})",
        "rref ref_source ref 200",
        f"vstart ring_start 0 pwl(0 {vdd:.6g} 2n {vdd:.6g} 2.05n 0)",
        f"vtune xcore.vctrl 0 {point['vctrl']:.6f}",
        *([f"vhold xcore.vddr 0 {hold:.6f}"] if hold is not None else []),
        *core_instance(core=RING_ONLY),
        KLU,
        ".save v(clk_out) v(xcore.vddr)",
        f".tran {step:.6g} {SETTLE_S + measure:.6g} 0 {step:.6g}",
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


def read_open_loop(path, vdd, least=8):
    """Output frequency after the settling time, from a fit of every edge, and the mean vddr there."""
    table = measure.read_table(path, ["clk_out", "vddr"])
    edges = measure.rising_edges(table["time"], table["clk_out"], vdd / 2)
    frequency = fitted_frequency(edges[edges >= SETTLE_S], least)
    inside = table["time"] >= SETTLE_S
    vddr = np.trapezoid(table["vddr"][inside], table["time"][inside]) / np.ptp(table["time"][inside])
    return frequency, float(vddr)


class Core:
    """Open-loop runs of the core at one corner, at most limit ngspice at a time, each run made once.
    With the model's parameters fitted at this corner, a lock point starts from the model's band and vctrl."""

    def __init__(self, where, limit, parameters=None):
        self.where = where
        self.parameters = parameters
        self.gate = threading.Semaphore(limit)
        self.lock = threading.Lock()
        self.done = {}
        self.cpu = 0.0

    def spent(self, seconds):
        with self.lock:
            self.cpu += seconds

    def frequency(self, point, scale=0.0, hold=None, step=SEARCH_STEP_S, measure=MEASURE_S):
        name = (f"r{point['ratio']}_t{point['trim']:05b}_v{point['supply']}_b{point['band']}_c{point['vctrl']:.5f}"
                f"_s{100 * scale:+.1f}" + ("" if hold is None else f"_h{hold:.5f}") + f"_d{step * 1e12:g}"
                + ("" if measure == MEASURE_S else f"_m{measure * 1e9:g}"))
        # two threads can ask for the same run at once, and the second waits for the first one's folder
        with self.lock:
            job, owner = self.done.get(name), False
            if job is None:
                job, owner = concurrent.futures.Future(), True
                self.done[name] = job
        if not owner:
            return job.result()
        try:
            with self.gate:
                folder = self.where["folder"] / "open" / name
                _, cpu = run_ngspice(open_loop_deck(self.where, point, scale, hold, step, measure), folder, "open")
            self.spent(cpu)
            found = read_open_loop(folder / "open.txt", self.where["vdd"] * (1 + scale), SEARCH_EDGES if measure == SEARCH_MEASURE_S else 8)
        except BaseException as error:
            job.set_exception(error)
            raise
        job.set_result(found)
        return found

    def search(self, point):
        """Frequency and vddr of a search run."""
        return self.frequency(point, measure=SEARCH_MEASURE_S)

    def find_band(self, ratio, trim, supply, at=None):
        """The logic's band search with vctrl at vmid: the least band that reaches the target, or the one below if nearer.
        at gives a band's frequency at vmid; without it each band is run on the transistors."""
        target = ratio * REFERENCE_HZ
        vmid = VMID_SHARE * self.where["vdd"]
        if at is None:
            def at(band):
                return self.search({"ratio": ratio, "trim": trim, "supply": supply, "band": band, "vctrl": vmid})[0]

        return model.searched_band(at, target)

    def model_start(self, ratio, trim, supply, band):
        """The model's band (the logic's search rule on the model's frequencies) when band is None, and the model's vctrl
        and tuning slope there; the vctrl is None where the model does not reach the target inside the window."""
        target, vdd = ratio * REFERENCE_HZ, self.where["vdd"]

        def at(one, vctrl=VMID_SHARE * vdd):
            return model.model_frequency(self.parameters, one, vctrl, trim, supply, vdd)

        band = self.find_band(ratio, trim, supply, at) if band is None else band
        try:
            vctrl = model.lock_vctrl(self.parameters, band, target, trim, supply, vdd)
        except BenchError:
            return band, None, TUNING_SLOPE
        if not CONTROL_WINDOW[0] <= vctrl <= CONTROL_WINDOW[1]:
            return band, None, TUNING_SLOPE
        slope = math.log(at(band, vctrl + 0.01) / at(band, vctrl - 0.01)) / 0.02
        return band, vctrl, max(slope, 0.05)

    def lock_point(self, ratio, trim, supply=V2, band=None, tolerance=FREQUENCY_TOLERANCE, origin=None):
        """Band and forced vctrl that put the output within tolerance of ratio times the reference, from the search runs.
        Without a band the band search runs first: on the model where the core has one, then on the transistors if
        vctrl leaves the window in the model's band. A given band that needs vctrl outside the window falls back the same way."""
        target = ratio * REFERENCE_HZ
        origin = origin or ("given" if band is not None else "model" if self.parameters is not None else "transistors")
        vctrl, slope = VMID_SHARE * self.where["vdd"], TUNING_SLOPE
        if origin in ("given", "model") and self.parameters is not None:
            band, start, slope = self.model_start(ratio, trim, supply, band)
            vctrl = vctrl if start is None else start
        elif origin == "transistors":
            band = self.find_band(ratio, trim, supply)
        point = {"ratio": ratio, "trim": trim, "supply": supply, "band": band, "vctrl": vctrl}
        frequency = self.search(point)[0]
        for _ in range(6):
            if abs(math.log(frequency / target)) < tolerance:
                return point, frequency
            vctrl = point["vctrl"] + math.log(target / frequency) / slope
            if not CONTROL_WINDOW[0] <= vctrl <= CONTROL_WINDOW[1]:
                if origin == "transistors":
                    raise BenchError(f"trim {trim:05b} on V{supply}: band {point['band']} needs vctrl {vctrl:.3f} V for"
                                     f" {target / 1e6:.0f} MHz, outside {CONTROL_WINDOW[0]} to {CONTROL_WINDOW[1]} V")
                following = "model" if origin == "given" and self.parameters is not None else "transistors"
                return self.lock_point(ratio, trim, supply, None, tolerance, following)
            found = self.search(point | {"vctrl": vctrl})[0]
            if abs(vctrl - point["vctrl"]) > 1e-3 and found != frequency:
                slope = max(math.log(found / frequency) / (vctrl - point["vctrl"]), 0.05)
            point, frequency = point | {"vctrl": vctrl}, found
        raise BenchError(f"trim {trim:05b} on V{supply}: vctrl did not settle on {target / 1e6:.0f} MHz (last {frequency / 1e6:.2f} MHz)")

    def sensitivity(self, point, hold=None, step=STEP_S):
        """Sensitivity at a point over SUPPLY_STEPS, with the frequency and vddr of the point's nominal search run."""
        with concurrent.futures.ThreadPoolExecutor(len(SUPPLY_STEPS)) as pool:
            found = list(pool.map(lambda scale: self.frequency(point, scale, hold, step), SUPPLY_STEPS))
        frequency, vddr = self.search(point)
        return sensitivity([1 + scale for scale in SUPPLY_STEPS], [one for one, _ in found]), frequency, vddr


# figures of one ratio

def code_figures(core, ratio, trim, label, band=None):
    """Signed sensitivity at the lock point of one code, with its band, vctrl and frequency."""
    point, _ = core.lock_point(ratio, trim, band=band)
    signed, frequency, vddr = core.sensitivity(point)
    figures = {f"sens_{ratio}00_{label}_pct": signed, f"band_{ratio}00_{label}": point["band"],
               f"vctrl_{ratio}00_{label}_v": point["vctrl"], f"freq_{ratio}00_{label}_mhz": frequency / 1e6}
    return figures, point, signed, vddr


def fixed_figures(core, ratio):
    """Figures at 00000 and 10000 of one ratio."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(code_figures, core, ratio, trim, label) for trim, label in ((ZERO, "trim00000"), (TRIM_PRESET, "trim10000"))]
        return {name: value for job in jobs for name, value in job.result()[0].items()}


def trimmed_figures(core, ratio, code, band=None, step_check=False):
    """The row figure at the picked code as a magnitude, its signed value, and the part with vddr held."""
    found, point, signed, vddr = code_figures(core, ratio, code, "picked", band)
    figures = found | {f"trim_{ratio}00_code": code, f"sens_trim_{ratio}00_pct": abs(signed)}
    vdd_only, _, _ = core.sensitivity(point, hold=vddr)
    figures |= {f"vddr_{ratio}00_v": vddr, f"sens_vdd_only_{ratio}00_pct": abs(vdd_only), f"sens_vdd_only_{ratio}00_signed_pct": vdd_only}
    if step_check:
        halved, _, _ = core.sensitivity(point, step=STEP_S / 2)
        figures[f"sens_{ratio}00_step_change_pct"] = abs(halved - signed)
    return figures


def null_figures(core, ratio, band):
    """The transistor null: the code that the sign-only search keeps on the sensitivity with vdd stepped."""
    code = successive_search(
        lambda trim: core.sensitivity(core.lock_point(ratio, trim, band=band, tolerance=SEARCH_TOLERANCE)[0])[0] > 0)
    found, _, signed, _ = code_figures(core, ratio, code, "null", band)
    return found | {f"null_{ratio}00_code": code, f"sens_null_{ratio}00_pct": abs(signed)}


# the model's calibration

def picked_code(codes, ratio):
    """The code that the rows are read at: the one that the search ended with, or 10000 after cal_fail."""
    unknown = [name for name in ("trim", "band", "ratio", "cal_done", "cal_fail") if codes.get(name) is None]
    if unknown:
        raise BenchError(f"the calibration at ratio {ratio} ended with {', '.join(unknown)} unknown")
    if codes["cal_done"] != 1:
        raise BenchError(f"the calibration at ratio {ratio} ended without cal_done")
    if codes["ratio"] != RATIO_CODES[ratio]:
        raise BenchError(f"the calibration at ratio {ratio} ended with ratio code {codes['ratio']}")
    return TRIM_PRESET if codes["cal_fail"] else codes["trim"]


def null_distance(fitted, ratio, code):
    """The picked code less the transistor null that the fit found in the ratio's lock band, in LSB."""
    null = fitted.get(f"fit_null_{ratio}00_code")
    if null is None or not math.isfinite(null):
        raise BenchError(f"the fit gave no null at ratio {ratio}")
    return code - null


def model_calibration(core, parameters, ratio, library, osdi):
    """The codes that the logic picks around the fitted model from a cold start at ratio, and the run's CPU seconds."""
    values = {name: f"{value:.9g}" for name, value in sorted(parameters.items())}
    case = logic_bench.calibration_case(ratio, values, core.where["vdd"])
    with core.gate:
        return logic_bench.calibrate(case, core.where["folder"] / "logic", library, osdi)


def calibration(arguments):
    where = setting()

    # fit, with the logic built beside it
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        built = pool.submit(logic_bench.build_library, where["folder"] / "logic")
        parameters, fitted = model.fit(where)
        library, osdi = built.result()
    model.write_parameters(parameters, where["folder"] / "model_parameters.sp")
    core = Core(where, arguments.workers or workers(), parameters)
    # the halves and the null search start from the figures at 00000 and 10000
    ends = arguments.ends or arguments.halves or arguments.null

    def picked(ratio):
        codes, cpu = starts[ratio].result()
        code = picked_code(codes, ratio)
        figures = {f"cal_fail_{ratio}00": codes["cal_fail"], f"band_{ratio}00_model": codes["band"], f"model_calibration_{ratio}00_cpu_s": cpu,
                   f"picked_minus_null_{ratio}00_lsb": null_distance(fitted, ratio, code)}
        return figures | trimmed_figures(core, ratio, code, codes["band"], ratio == 8 and arguments.step_check)

    def ripple():
        codes, cpu = starts[8].result()
        with core.gate:
            jitter, ripple_cpu = model.ripple_jitter(where, parameters, picked_code(codes, 8), band=codes["band"])
        return {"ripple_jitter_ps": jitter * 1e12, "ripple_cpu_s": ripple_cpu,
                "model_longest_cpu_s": max(ripple_cpu, *(starts[ratio].result()[1] for ratio in (6, 8)))}

    # cold starts first, so that they hold the gate before the transistor runs queue behind it
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        starts = {ratio: pool.submit(model_calibration, core, parameters, ratio, library, osdi) for ratio in (6, 8)}
        fixed = [pool.submit(fixed_figures, core, ratio) for ratio in (6, 8) if ends]
        trimmed = [pool.submit(picked, ratio) for ratio in (6, 8)]
        # the sign rows' halves, with their lock points started from the fitted model rather than a band search
        signs = [pool.submit(sign_figures, core, trim, -1, SIGN_WATCH) for trim in (ZERO, FULL) if arguments.half_sign]
        jitter = pool.submit(ripple)
        figures = {name: value for job in (*fixed, *trimmed, *signs) for name, value in job.result().items()}
        figures |= jitter.result()
    report(fitted | figures)

    if arguments.null:
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            jobs = [pool.submit(null_figures, core, ratio, figures[f"band_{ratio}00_trim10000"]) for ratio in (6, 8)]
            report({name: value for job in jobs for name, value in job.result().items()})
    if arguments.halves:
        report(half_figures(core, ZERO, steps=(-1,), watch=arguments.watch, signed=figures["sens_800_trim00000_pct"]))


# half-measurements on the closed loop

def half_deck(where, point, start, step, watch, stop=None, lock_cycles=LOCK_CYCLES):
    """The core locked on the supply before the step, then the loop switch opened, the reset gate closed,
    the supply stepped, the reset gate released and the comparators watched for watch reference cycles.

    Every control changes just after ref's falling edge, away from the detector's pulses.
    The run stops at the first trip after release, and stop=None runs the open-loop prerun alone."""
    pre, first, close = start
    vdd = where["vdd"]
    opened = first + lock_cycles * PERIOD + PERIOD / 2 + LOGIC_DELAY
    reset, stepped = opened + PERIOD, opened + 2 * PERIOD
    released = stepped + 2 * PERIOD
    end = released + watch * PERIOD if stop is None else stop
    before, after = (V3, V1) if step < 0 else (V1, V3)
    edge = 50e-12

    def pwl(*pairs):
        return "pwl(" + " ".join(f"{time:.12g} {level:.6g}" for time, level in pairs) + ")"

    controls = bits("band", point["band"], 3) | bits("trim", point["trim"], 5) | bits("ratio", RATIO_CODES[point["ratio"]], 2)
    controls |= {f"sel{V2}": 0, "vctrl_preset": 0}
    half = PERIOD / 2
    lines = [
        deck_head(where, f"half-measurement, trim {point['trim']:05b}, V{before} to V{after}, band {point['band']},"
                         f" vctrl preset {point['vctrl']:.4f} V"),
        *control_sources(controls, vdd),
        f"vpre ref_pre 0 pulse(0 {vdd} {pre:.12g} 40p 40p 2n 1)",
        f"vref ref_source ref_pre pulse(0 {vdd} {first:.12g} 40p 40p {half - 40e-12:.12g} {PERIOD:.12g})",
        "rref ref_source ref 200",
        f"vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        f"vreset pump_reset 0 {pwl((0, vdd), (close - 0.3e-9, vdd), (close - 0.25e-9, 0), (reset, 0), (reset + edge, vdd), (released, vdd), (released + edge, 0))}",
        f"vloop loop_en 0 {pwl((0, 0), (close, 0), (close + edge, vdd), (opened, vdd), (opened + edge, 0))}",
        # make before break: the new switch is on before the old one turns off
        f"vsel_after sel{after} 0 {pwl((0, 0), (stepped, 0), (stepped + edge, vdd))}",
        f"vsel_before sel{before} 0 {pwl((0, vdd), (stepped + 0.5e-9, vdd), (stepped + 0.5e-9 + edge, 0))}",
        *core_instance(),
        f".ic v(xcore.vctrl)={point['vctrl']:.5f} v(xcore.xlf.zero)={point['vctrl']:.5f}",
        ".save v(ref) v(fb) v(cmp_hi) v(cmp_lo) v(xcore.vctrl) v(xcore.vcp) v(xcore.vddr)",
        f".tran {SEARCH_STEP_S:.6g} {end:.12g} 0 {SEARCH_STEP_S:.6g}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"stop when v(cmp_hi) > {vdd / 2:.4f} when time > {released:.12g}",
        f"stop when v(cmp_lo) > {vdd / 2:.4f} when time > {released:.12g}",
        "run",
        "let ref = v(ref)", "let fb = v(fb)", "let cmp_hi = v(cmp_hi)", "let cmp_lo = v(cmp_lo)",
        "let vctrl = v(xcore.vctrl)", "let vcp = v(xcore.vcp)", "let vddr = v(xcore.vddr)",
        "wrdata half.txt ref fb cmp_hi cmp_lo vctrl vcp vddr",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", {"opened": opened, "released": released, "end": end}


HALF_COLUMNS = ["ref", "fb", "cmp_hi", "cmp_lo", "vctrl", "vcp", "vddr"]


def read_half(path, point, start, times, vdd):
    """The comparator that trips first after release (+1 cmp_hi, -1 cmp_lo, 0 none), the reference cycles until
    it, and the last phase error before the loop opened."""
    table = measure.read_table(path, HALF_COLUMNS)
    released, end = times["released"], times["end"]
    if abs(table["vctrl"][0] - point["vctrl"]) > 1e-3:
        raise BenchError(f"vctrl started at {table['vctrl'][0]:.4f} V, not at its preset {point['vctrl']:.4f} V ({path})")
    if table["time"][-1] < released:
        raise BenchError(f"the run in {path} ended before the watch began")
    sign, moment = first_trip(table["time"], table["cmp_hi"], table["cmp_lo"], vdd / 2, released, end)
    ref_edges = measure.rising_edges(table["time"], table["ref"], vdd / 2)
    edges, lags = measure.phase_errors(ref_edges[ref_edges > start[1] - PERIOD / 2], measure.rising_edges(table["time"], table["fb"], vdd / 2))
    if not np.any(edges < times["opened"]):
        raise BenchError(f"no phase error before the loop opened in {path}")
    cycles = (moment - released) / PERIOD if sign else (end - released) / PERIOD
    return sign, float(cycles), float(lags[edges < times["opened"]][-1])


def half_measurement(core, point, step, watch, lock_cycles=LOCK_CYCLES):
    """One half on the core locked at point: the comparator that trips, after how many reference cycles, and the lock phase."""
    where, vdd = core.where, core.where["vdd"]
    name = f"half_t{point['trim']:05b}_{'down' if step < 0 else 'up'}"
    folder = where["folder"] / name
    never = (1.0, 1.0, 1.0)
    with core.gate:
        # the prerun needs only the two feedback edges after 30 ns, which the locked ring puts 10 ns apart
        deck, _ = half_deck(where, point, never, step, watch, stop=30e-9 + 2 * PERIOD + 1e-9)
        _, cpu = run_ngspice(deck, folder / "prerun", "half")
    core.spent(cpu)
    start = closing_point(measure.read_table(folder / "prerun" / "half.txt", HALF_COLUMNS), vdd, 0.0, 30e-9)
    deck, times = half_deck(where, point, start, step, watch, lock_cycles=lock_cycles)
    with core.gate:
        _, cpu = run_ngspice(deck, folder, "half")
    core.spent(cpu)
    return read_half(folder / "half.txt", point, start, times, vdd)


def locked_half(core, trim, band, step, watch, lock_cycles=LOCK_CYCLES):
    """One half at trim on the core locked at 800 MHz in band on the supply before the step (V3 before a step down,
    V1 before a step up): the lock point, and the trip, cycles and lock phase of the half."""
    before = V3 if step < 0 else V1
    point, _ = core.lock_point(8, trim, supply=before, band=band, tolerance=LOCK_TOLERANCE)
    return point, half_measurement(core, point, step, watch, lock_cycles)


def sign_match(step, trip, signed):
    """1 where the comparator that tripped is the one that the sign of the measured sensitivity calls for."""
    if signed == 0:
        return 0
    return int(trip == expected_trip(step, signed > 0))


def half_figures(core, trim, steps=(-1, 1), watch=64, signed=None):
    """Half-measurements at one code on the core locked at 800 MHz on the supply before each step, checked
    against the sign of the sensitivity measured with vdd stepped on the same transistors."""
    label = f"trim{trim:05b}"
    if signed is None:
        signed = core.sensitivity(core.lock_point(8, trim)[0])[0]
    band = core.lock_point(8, trim)[0]["band"]

    with concurrent.futures.ThreadPoolExecutor(len(steps)) as pool:
        results = list(pool.map(lambda step: locked_half(core, trim, band, step, watch), steps))
    figures = {f"sens_800_{label}_pct": signed}
    agree = 1
    for step, (point, (sign, cycles, lag)) in zip(steps, results):
        direction = "down" if step < 0 else "up"
        figures |= {f"half_{direction}_{label}_vctrl_v": point["vctrl"], f"half_{direction}_{label}_trip": sign,
                    f"half_{direction}_{label}_cycles": cycles, f"half_{direction}_{label}_lag_ps": lag * 1e12}
        agree &= sign_match(step, sign, signed)
    figures[f"half_{label}_agrees"] = agree
    return figures


def half_measurements(arguments):
    where = setting()
    core = Core(where, arguments.workers or workers())
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(half_figures, core, trim, (-1, 1), arguments.watch) for trim in (ZERO, FULL)]
        for job in jobs:
            report(job.result())


def sign_figures(core, trim, step, watch):
    """One half at trim on the core locked at 800 MHz, beside the sign of the sensitivity with vdd stepped at the V2 lock point."""
    label = f"{trim:05b}"
    point, _ = core.lock_point(8, trim)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        # a sign needs no more than the search's time step, which also reuses the lock point's own run
        measured = pool.submit(core.sensitivity, point, step=SEARCH_STEP_S)
        locked, (trip, cycles, lag) = locked_half(core, trim, point["band"], step, watch, SIGN_LOCK_CYCLES)
        signed = measured.result()[0]
    return {f"half_sign_sens_{label}_pct": signed, f"half_sign_trip_{label}": trip, f"half_sign_cycles_{label}": cycles,
            f"half_sign_lag_{label}_ps": lag * 1e12, f"half_sign_vctrl_{label}_v": locked["vctrl"], f"half_sign_band_{label}": point["band"],
            f"half_sign_match_{label}": sign_match(step, trip, signed)}


def half_sign(arguments):
    where = setting()
    core = Core(where, arguments.workers or workers())
    step = -1 if arguments.step == "down" else 1
    # both codes take the same step, so that where the trim spans the null their expected trips are
    # opposite comparators, and a comparator that always wins fails one of the two
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(sign_figures, core, trim, step, arguments.watch) for trim in (ZERO, FULL)]
        figures = {name: value for job in jobs for name, value in job.result().items()}
    report(figures | {"half_sign_cpu_s": core.cpu})


# the trim search driven by transistor halves (C3), beside the null of the sensitivity with vdd stepped

def halves_keep(core, trim, band, watch):
    """Both halves at trim on the core locked at 800 MHz in band, and whether the logic keeps the trial bit:
    it keeps it where the step down trips cmp_hi and the step up trips cmp_lo (an under-compensated ring).
    Any other pair clears the bit; the logic's retry would repeat the same deterministic run, so it is not run."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        down, up = (trip for _, (trip, _, _) in pool.map(lambda step: locked_half(core, trim, band, step, watch), (-1, 1)))
    return down == expected_trip(-1, True) and up == expected_trip(1, True), down, up


def halves_search(core, band, watch):
    """The code that the sign-only search keeps when each trial bit is decided by transistor halves, and each trial."""
    trials = []

    def under(trim):
        keep, down, up = halves_keep(core, trim, band, watch)
        trials.append((trim, down, up, keep))
        return keep

    return successive_search(under), trials


def transistor_search(arguments):
    """The trim search at 800 MHz driven by transistor halves, and the transistor null with vdd stepped, in the band that
    the band search keeps at 10000. The row that C3 asks for: the two codes within one LSB."""
    where = setting()
    core = Core(where, arguments.workers or workers())
    band = core.lock_point(8, TRIM_PRESET)[0]["band"]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        searched = pool.submit(halves_search, core, band, arguments.watch)
        null = pool.submit(null_figures, core, 8, band)
        (code, trials), null = searched.result(), null.result()
    figures = {"search_band": band, "halves_800_code": code, **null, "halves_minus_null_lsb": code - null["null_800_code"],
               "halves_within_one_lsb": int(abs(code - null["null_800_code"]) <= 1)}
    for trim, down, up, keep in trials:
        figures |= {f"trial_{trim:05b}_down_trip": down, f"trial_{trim:05b}_up_trip": up, f"trial_{trim:05b}_kept": int(keep)}
    found, _, signed, _ = code_figures(core, 8, code, "halves", band)
    report(figures | found | {"sens_halves_800_pct": abs(signed), "transistor_search_cpu_s": core.cpu})


def add_commands(commands):
    one = commands.add_parser("calibration", help="the model's calibration at ratios 6 and 8, supply sensitivity on the core's ring path"
                                                     " at the picked codes, and the ripple jitter")
    one.add_argument("--workers", type=int, default=0, help="ngspice runs at a time (default: a third of the cores)")
    one.add_argument("--no-halves", dest="halves", action="store_false", help="leave out the step-down half at 00000")
    one.add_argument("--no-step-check", dest="step_check", action="store_false", help="leave out the 800 MHz run at half the time step")
    one.add_argument("--null", action="store_true", help="also search the transistor null at both ratios")
    one.add_argument("--ends", action="store_true", help="also read the sensitivity at 00000 and 10000 at both ratios"
                                                         " (always with the halves or the null search)")
    one.add_argument("--watch", type=int, default=16, help="reference cycles that the half watches the comparators")
    one.add_argument("--half-sign", action="store_true", help="also the step-down half at 00000 and at 11111, each beside"
                                                              " the sign of its V2 sensitivity (the half-sign command's figures)")
    one.set_defaults(action=calibration)
    one = commands.add_parser("half-measurements", help="both half-measurements at 00000 and 11111 on the locked core")
    one.add_argument("--workers", type=int, default=0, help="ngspice runs at a time (default: a third of the cores)")
    one.add_argument("--watch", type=int, default=64, help="reference cycles that each half watches the comparators")
    one.set_defaults(action=half_measurements)
    one = commands.add_parser("half-sign", help="one half at 00000 and one at 11111 on the locked core, each beside the sign"
                                                 " of the sensitivity measured on the same transistors")
    one.add_argument("--workers", type=int, default=0, help="ngspice runs at a time (default: a third of the cores)")
    one.add_argument("--step", choices=("down", "up"), default="down", help="supply step of both halves (default: down, V3 to V1)")
    one.add_argument("--watch", type=int, default=SIGN_WATCH, help="reference cycles that each half watches the comparators")
    one.set_defaults(action=half_sign)
    one = commands.add_parser("trim-search", help="the trim search at 800 MHz decided by transistor halves, beside the"
                                                   " transistor null of the sensitivity with vdd stepped")
    one.add_argument("--workers", type=int, default=0, help="ngspice runs at a time (default: a third of the cores)")
    one.add_argument("--watch", type=int, default=64, help="reference cycles that each half watches the comparators")
    one.set_defaults(action=transistor_search)
