#!/usr/bin/env python3
"""Self-checking bench of pll_ctrl: the RTL through d_cosim around the behavioural model, and the Icarus reset test."""

import argparse
import concurrent.futures
import math
import os
import resource
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(HERE))

from pllbench import model  # noqa: E402
from pllbench.common import CONTROL_WINDOW, BenchError, run_ngspice, workers  # noqa: E402
from logic_trace import NS, TraceError, common_rules, fb_counts, read_vcd  # noqa: E402

US = 1e-6
REFERENCE_DELAY = 2 * NS
REFERENCE_PERIOD = 10 * NS
RELEASE = 100.5 * NS
RATIO_CODES = {6: 0, 7: 1, 8: 2}
AUTO_RELOCK = 1 << 5
MANUAL_TRIM = 1 << 3
MANUAL_BAND = 1 << 4

INPUTS = ["ref", "rst_n", "fb", "cmp_hi", "cmp_lo", "addr0", "addr1", "addr2"] + [f"wdata{i}" for i in range(8)] + ["write"]
OUTPUTS = (["cfg_clk"] + [f"rdata{i}" for i in range(8)]
           + ["loop_en", "pump_reset", "vctrl_preset", "ring_start", "sel1", "sel2", "sel3", "band0", "band1", "band2"]
           + [f"trim{i}" for i in range(5)] + ["ratio0", "ratio1", "lock", "lol", "cal_fail", "cal_done"])
PINS = OUTPUTS[9:]
BAND = ("band2", "band1", "band0")
TRIM = ("trim4", "trim3", "trim2", "trim1", "trim0")
SUPPLY = ("sel3", "sel2", "sel1")
RDATA = tuple(f"rdata{i}" for i in reversed(range(8)))


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise BenchError(f"unreadable number {text!r}")
    try:
        return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)
    except ValueError:
        raise BenchError(f"unreadable number {text!r}") from None


def model_defaults(path=ROOT / "model" / "pll_model.sp"):
    """The parameters on pll_model's .subckt line, with their defaults."""
    lines = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt pll_model")]
    if len(starts) != 1:
        raise BenchError(f"{path} holds no single .subckt pll_model")
    text = lines[starts[0]]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    values = {key.lower(): spice_number(value) for key, value in re.findall(r"(\w+)=(\S+)", text)}
    wanted = [f"f_{point}{band}" for point in ("low", "mid", "high") for band in range(8)] + ["sens0", "sens_step", "pull"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"pll_model has no parameter {', '.join(missing)}")
    return values


def nearest_band(defaults, ratio=8):
    """The band whose mid-window frequency at trim 10000 is nearest the target, as the band search picks it."""
    target = ratio * 100e6
    return min(range(8), key=lambda band: abs(defaults[f"f_mid{band}"] - target))


def null_code(defaults, params):
    sens0 = spice_number(str(params.get("sens0", defaults["sens0"])))
    return -sens0 / defaults["sens_step"]


def straddle(defaults, ratio=8):
    """Band curves moved so that the target sits 2% above one band's middle and 3.5% under the next one's."""
    target = ratio * 100e6
    below = max([band for band in range(7) if defaults[f"f_mid{band}"] <= target] or [0])
    params = {}
    for band, middle in ((below, 0.98 * target), (below + 1, 1.035 * target)):
        scale = middle / defaults[f"f_mid{band}"]
        for point in ("low", "mid", "high"):
            params[f"f_{point}{band}"] = f"{defaults[f'f_{point}{band}'] * scale / 1e6:.2f}meg"
    return params


@dataclass
class Case:
    name: str
    stop: float
    vdd: float = 1.8
    params: dict = field(default_factory=dict)
    writes: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    resets: list = field(default_factory=list)
    outage: tuple = ()
    force_high: tuple = ()
    pin: float = 0.0
    until: str = ""
    check: object = None
    null: float = 0.0


def on_edge(t):
    """The first ref rising edge at or after t, where register strobes start."""
    cycles = max(0, math.ceil((t - REFERENCE_DELAY) / REFERENCE_PERIOD - 1e-6))
    return REFERENCE_DELAY + cycles * REFERENCE_PERIOD


def pwl(steps, vdd, edge=100e-12):
    """A PWL source from (time, level) steps, starting low."""
    points = [(0.0, 0.0)]
    level = 0.0
    for t, value in sorted(steps):
        target = vdd if value else 0.0
        if target == level:
            continue
        points += [(t, level), (t + edge, target)]
        level = target
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def port_sources(case):
    """Reset, address, data and strobe waveforms."""
    steps = {name: [] for name in ["rst_n", "addr0", "addr1", "addr2", "write"] + [f"wdata{i}" for i in range(8)]}

    # Verilator starts every flop at zero, so the internal reset has no falling edge until
    # rst_n has been high for two reference cycles. It is pulsed high first, then held low.
    steps["rst_n"] += [(1 * NS, 1), (31 * NS, 0), (RELEASE, 1)]
    for low, high in case.resets:
        steps["rst_n"] += [(low, 0), (high, 1)]

    # register writes and reads hold for one logic cycle from a ref rising edge
    events = [(on_edge(t), "write", address, data) for t, address, data in case.writes]
    events += [(on_edge(t), "read", address, 0) for t, address in case.reads]
    for t, kind, address, data in sorted(events):
        for bit in range(3):
            steps[f"addr{bit}"].append((t - 2 * NS, (address >> bit) & 1))
        if kind == "write":
            for bit in range(8):
                steps[f"wdata{bit}"].append((t - 2 * NS, (data >> bit) & 1))
            steps["write"] += [(t, 1), (t + 20 * NS, 0)]
    return [f"v{name} {name} 0 {pwl(points, case.vdd)}" for name, points in steps.items()]


def deck(case, library, osdi):
    vdd = case.vdd
    lines = [
        f"* logic bench, case {case.name}",
        f'.include "{ROOT / "model" / "pll_model.sp"}"',
        f"vsup vdd 0 {vdd}",
        "",
        "* reference with 100 ps edges through 50 Ohm",
        f"vrefpulse refpulse 0 pulse(0 {vdd} {REFERENCE_DELAY:g} 100p 100p 4.9n 10n)",
    ]
    if case.outage:
        # the reference stops in its low phase and comes back whole
        start, stop = (on_edge(t) + 6 * NS for t in case.outage)
        lines += [f"vrefgate refgate 0 pwl(0 1 {start:.6e} 1 {start + 100e-12:.6e} 0 {stop:.6e} 0 {stop + 100e-12:.6e} 1)",
                  "brefgated refsource 0 v=v(refpulse)*v(refgate)",
                  "rref refsource ref 50"]
    else:
        lines.append("rref refpulse ref 50")
    lines += ["cref ref 0 2f", ""]
    lines += port_sources(case)

    comparator_high = "cmp_hi"
    if case.force_high:
        start, stop = case.force_high
        lines += [f"vforce force 0 pwl(0 0 {start:.6e} 0 {start + 100e-12:.6e} {vdd} {stop:.6e} {vdd} {stop + 100e-12:.6e} 0)",
                  "bforce cmp_hi_forced 0 v=max(v(cmp_hi), v(force))"]
        comparator_high = "cmp_hi_forced"

    if case.pin:
        # vctrl held 13 mV under its locked value, about 0.5% slow, so a cycle slips every 2 us
        lines += [f"vpinned pinned 0 pwl(0 {vdd} {case.pin:.6e} {vdd} {case.pin + 1e-9:.6e} 0)",
                  "bsense sense 0 v=v(xpll.vctrl)",
                  "shold sense held pinned 0 hold_switch",
                  ".model hold_switch sw vt={} vh=0.1 ron=100 roff=1e12".format(vdd / 2),
                  "cheld held 0 1n",
                  f"vpinning pinning 0 pwl(0 0 {case.pin + 2e-9:.6e} 0 {case.pin + 3e-9:.6e} 1)",
                  "bpin xpll.vctrl 0 i=v(pinning)*(v(xpll.vctrl)-v(held)+13m)/10"]

    digital_in = [f"d_{name}" for name in INPUTS]
    analog_in = ["ref", "rst_n", "fb", comparator_high, "cmp_lo"] + INPUTS[5:]
    lines += [
        "",
        "* logic through d_cosim, whose vectors list the most significant bit first",
        f"aread [{' '.join(analog_in)}] [{' '.join(digital_in)}] pin_in",
        f"alogic [{' '.join(reversed(digital_in))}] [{' '.join('d_' + name for name in reversed(OUTPUTS))}] logic_model",
        f'.model logic_model d_cosim simulation="{library}" delay=10p',
        f"adrive [{' '.join('d_' + name for name in PINS)}] [{' '.join(PINS)}] pin_out",
        f".model pin_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
        f".model pin_out dac_bridge(out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p)",
        "",
        "* the analog top",
        "xpll ref band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel1 sel2 sel3 ratio0 ratio1",
        "+ loop_en pump_reset vctrl_preset ring_start cmp_hi cmp_lo fb clk_out vdd 0 pll_model",
    ]
    if case.params:
        lines.append("+ " + " ".join(f"{key}={value}" for key, value in case.params.items()))
    # clk_out stays unloaded: the model's clk_out is a sine whose edges need no points of their own
    lines += ["cfb fb 0 2f", ""]

    if case.until:
        lines.append(f"bdone done 0 v=(time > 1u)*({case.until})")
    traced = ["d_ref", "d_rst_n", "d_fb", "d_cmp_hi", "d_cmp_lo"] + [f"d_{name}" for name in OUTPUTS[1:]]
    lines += [
        ".control",
        f"pre_osdi {osdi}",
        "save v(xpll.vctrl)" + (" v(done)" if case.until else ""),
    ]
    if case.until:
        lines.append("stop when v(done) > 0.5")
    lines += [
        f"tran 10n {case.stop:.6e}",
        f"eprvcd {' '.join(traced)} > trace.vcd",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# case checks, each returning a list of reasons

def at_end(trace, name):
    return trace.value(name, trace.end)


def locked_rise(trace, after=0.0):
    rises = trace.edges("lock", "1", after)
    return rises[0] if rises else None


def check_calibrated(trace, ratio, reasons, expect_fail=False, null=None):
    for name, wanted in (("cal_done", "1"), ("lol", "0"), ("cal_fail", "1" if expect_fail else "0")):
        if at_end(trace, name) != wanted:
            reasons.append(f"{name} is {at_end(trace, name)} at the end, wanted {wanted}")
    code = trace.bus(("ratio1", "ratio0"), trace.end)
    if code != RATIO_CODES[ratio]:
        reasons.append(f"ratio code {code} at the end, wanted {RATIO_CODES[ratio]}")
    trim = trace.bus(TRIM, trace.end)
    if expect_fail:
        if trim != 0b10000:
            reasons.append(f"trim {trim:05b} after a failed calibration, wanted 10000")
    elif trim is None or abs(trim - null) > 1.5:
        reasons.append(f"trim {trim} at the end, the model nulls at {null:.1f}")


def check_locked(trace, reasons):
    if at_end(trace, "lock") != "1":
        reasons.append("lock is not asserted at the end")
        return
    done = trace.edges("cal_done", "1")
    rise = locked_rise(trace)
    if done and rise is not None and rise < done[-1]:
        reasons.append("lock rose before cal_done")
    counts = fb_counts(trace, trace.end - 2.6 * US, 1)
    if not counts or abs(counts[0] - 256) > 1:
        reasons.append(f"fb counted {counts} in the last 256 reference cycles, wanted 256")


def trims_during_watches(trace):
    """Trim codes in force at every step of the supply to V1 or V3 during a trim search."""
    codes = []
    for t, before, after in trace.bus_changes(SUPPLY):
        if before in (0b100, 0b001) and after == 0b101:
            codes.append(trace.bus(TRIM, t))
    return codes


def cold_start(ratio):
    def check(trace, reasons, case):
        check_calibrated(trace, ratio, reasons, null=case.null)
        check_locked(trace, reasons)
    return check


def never_balanced(expect_code):
    def check(trace, reasons, case):
        check_calibrated(trace, 8, reasons, expect_fail=True)
        measured = trims_during_watches(trace)
        if expect_code not in measured:
            reasons.append(f"the search never measured {expect_code:05b} (measured {sorted(set(measured))})")
    return check


def check_band_midpoint(trace, reasons, case):
    check_calibrated(trace, 8, reasons, null=case.null)
    check_locked(trace, reasons)
    steps = [t for t, before, after in trace.bus_changes(SUPPLY) if before == 0b100 and after == 0b101]
    if not steps:
        reasons.append("no trim search ran")
        return
    first, last = trace.bus(BAND, steps[0]), trace.bus(BAND, trace.end)
    if first == last:
        reasons.append(f"the band stayed {first} after the final band search, the case needs it to move")
    restarts = [t for t, before, after in trace.bus_changes(TRIM, steps[0]) if after == 0b10000]
    if not restarts or trace.bus(BAND, restarts[0]) != last:
        reasons.append("the trim search did not run again in the new band")


def check_band_pull(trace, reasons, case):
    # the case ends when the pulled trial 11000 has been decided
    codes = trims_during_watches(trace)
    if trace.bus(TRIM, trace.end) != 0b10100 or 0b11000 not in codes:
        reasons.append(f"the search did not go from 11000 to 10100 (codes {codes})")
        return
    steps = [t for t, before, after in trace.bus_changes(SUPPLY) if before in (0b100, 0b001) and after == 0b101]
    pulled = [t for t in steps if trace.bus(TRIM, t) == 0b11000]
    decided = [t for t, before, after in trace.bus_changes(TRIM) if before == 0b11000][0]
    searches = trace.edges("vctrl_preset", "1", pulled[0], decided)
    if not searches:
        reasons.append("no band search ran at 11000")
    elif not [t for t in pulled if t > searches[0]]:
        reasons.append("11000 was not measured again after its band search")
    if trace.value("cal_fail", trace.end) != "0":
        reasons.append("cal_fail set")


# cases on the model fitted at the extreme corners, whose parameter files the model bench wrote
CORNER_FITS = {"ss_hot": (1.71, ROOT / "tests" / "cases" / "model_ss_hot.sp"),
               "ff_cold": (1.89, ROOT / "tests" / "cases" / "model_ff_cold.sp")}
RATIO_SPAN = 40 * US


def lock_point(parameters, band, ratio, vdd):
    """vctrl at which the model locks at ratio in band, at trim 10000 on V2."""
    return model.lock_vctrl(parameters, band, ratio * 100e6, 0b10000, 2, vdd)


def check_window(parameters, vdd):
    """Each ratio in turn locks in a band whose lock point lies inside the control window."""
    def check(trace, reasons, case):
        for index, ratio in enumerate((6, 7, 8)):
            begin, end = index * RATIO_SPAN, (index + 1) * RATIO_SPAN
            rises = [t for t in trace.edges("lock", "1", begin) if t < end]
            if not rises:
                reasons.append(f"no lock at ratio {ratio} between {begin / US:.0f} and {end / US:.0f} us")
                continue
            band = trace.bus(BAND, rises[0])
            try:
                vlock = lock_point(parameters, band, ratio, vdd)
            except BenchError as error:
                reasons.append(f"ratio {ratio}, band {band}: {error}")
                continue
            if not CONTROL_WINDOW[0] <= vlock <= CONTROL_WINDOW[1]:
                reasons.append(f"ratio {ratio} locks in band {band} at {vlock:.3f} V, outside {CONTROL_WINDOW[0]} to"
                               f" {CONTROL_WINDOW[1]} V")
    return check


def window_case(corner):
    """Ratios 6, 7 and 8 in turn at trim 10000 on the model fitted at corner, each band found by the logic."""
    vdd, path = CORNER_FITS[corner]
    parameters = model.read_parameters(path)
    trim_only = MANUAL_TRIM | AUTO_RELOCK
    writes = [(200 * NS, 3, 16), (240 * NS, 0, trim_only | RATIO_CODES[6]),
              (RATIO_SPAN, 0, trim_only | RATIO_CODES[7]), (2 * RATIO_SPAN, 0, trim_only | RATIO_CODES[8])]
    values = {name: f"{value:.9g}" for name, value in sorted(parameters.items())}
    return Case(f"window_{corner}", 3 * RATIO_SPAN, vdd=vdd, params=values, writes=writes,
                until=f"(time > {2 * RATIO_SPAN + 5 * US:.6e})*(v(lock) > 0.9)", check=check_window(parameters, vdd))


def check_slow_pole(trace, reasons, case):
    check_calibrated(trace, 8, reasons, null=case.null)
    codes = trims_during_watches(trace)
    if len(codes) < 3 or abs(codes[2] - codes[0]) != 8:
        reasons.append(f"the second trial is not eight LSB from the first (codes {codes})")


def retried_then_cleared(timeout):
    def check(trace, reasons, case):
        changes = [(t, before, after) for t, before, after in trace.bus_changes(TRIM) if t > 1 * US]
        if not changes or changes[0][2] != 0b01000:
            reasons.append(f"the first decision gave {changes[0][2] if changes else None}, wanted 01000")
            return
        decided = changes[0][0]
        steps_down = [t for t, before, after in trace.bus_changes(SUPPLY, 0, decided) if before == 0b100 and after == 0b101]
        if len(steps_down) != 2:
            reasons.append(f"{len(steps_down)} steps down before the first decision, wanted 2 (a retry)")
        if timeout:
            releases = trace.edges("pump_reset", "0", 1 * US, decided)
            closes = trace.edges("pump_reset", "1", 1 * US, decided) + [decided]
            watches = []
            for t in releases:
                end = min(c for c in closes if c > t)
                if not trace.edges("loop_en", "1", t, end):
                    watches.append(end - t)
            long_watches = [w for w in watches if w > 600 * NS]
            if len(long_watches) != 4:
                reasons.append(f"{len(long_watches)} watches ran to their timeout, wanted 4 ({[round(w / NS) for w in watches]} ns)")
        if at_end(trace, "cal_fail") != "0":
            reasons.append("cal_fail set by a single cleared bit")
    return check


def check_outage(stopped, back):
    def check(trace, reasons, case):
        start = on_edge(stopped) + 6 * NS
        finish = on_edge(back) + 6 * NS
        if trace.value("lock", start) != "1":
            reasons.append("not locked when the reference stopped")
            return
        falls = trace.edges("lock", "0", start)
        if not falls or falls[0] - start > 1 * US:
            reasons.append("lock did not fall within 1 us of the outage")
        if trace.value("lol", start + 1 * US) != "1":
            reasons.append("lol not set during the outage")
        rises = trace.edges("lock", "1", start)
        if rises and rises[0] < finish + 4 * 256 * REFERENCE_PERIOD:
            reasons.append(f"lock came back {(rises[0] - finish) / US:.2f} us after the reference, before four fresh windows")
        if not rises:
            reasons.append("lock never came back")
        if at_end(trace, "lol") != "1":
            reasons.append("lol did not stay set")
    return check


def check_long_lock(start):
    def check(trace, reasons, case):
        rise = locked_rise(trace)
        if rise is None or rise > start:
            reasons.append("not locked by the start of the hold")
            return
        if trace.edges("lock", "0", rise):
            reasons.append(f"lock dropped at {trace.edges('lock', '0', rise)[0] / US:.2f} us while fb was aligned")
        if trace.edges("lol", "1", rise):
            reasons.append("lol set while locked")
        ref = trace.edges("ref", "1", trace.end - 200 * NS)
        feedback = trace.edges("fb", "1", trace.end - 200 * NS)
        offsets = [min(abs(f - r) for r in ref) for f in feedback]
        if not offsets or max(offsets) > 100e-12:
            reasons.append(f"fb not aligned to ref in lock (offsets up to {max(offsets, default=0) / 1e-12:.0f} ps)")
    return check


def check_drift(pin):
    def check(trace, reasons, case):
        if trace.value("lock", pin) != "1":
            reasons.append("not locked when vctrl was pinned")
            return
        falls = trace.edges("lock", "0", pin)
        lols = trace.edges("lol", "1", pin)
        # full windows between the pin and loss of lock, after which a relock stops the ring
        span = (lols[0] if lols else trace.end) - pin - 50 * NS
        counts = fb_counts(trace, pin + 50 * NS, max(1, int(span / (256 * REFERENCE_PERIOD))))
        if not counts or any(not 253 <= count <= 255 for count in counts):
            reasons.append(f"fb counts {counts} after the pin, the case needs 253 to 255 a window")
        if not falls:
            reasons.append("lock held through the slips")
        if not lols:
            reasons.append("lol never set")
    return check


def check_bad_ratio(write_time, read_status, read_control):
    def check(trace, reasons, case):
        if trace.value("lock", write_time) != "1":
            reasons.append("not locked before the write")
            return
        status = trace.bus(RDATA, on_edge(read_status) + 15 * NS)
        control = trace.bus(RDATA, on_edge(read_control) + 15 * NS)
        if status is None or not status & 0x10:
            reasons.append(f"bad write not set in STATUS ({status})")
        if control is None or control & 0b11 != 2:
            reasons.append(f"CTRL ratio reads {control}, wanted 2")
        if trace.bus(("ratio1", "ratio0"), trace.end) != 2:
            reasons.append("ratio pins moved")
        if trace.edges("lock", "0", write_time):
            reasons.append("lock dropped after the refused write")
        if status is not None and status >> 5 != 4:
            reasons.append(f"sequencer state {status >> 5} after the write, wanted 4 (no restart)")
        cleared = trace.bus(RDATA, trace.end)
        if cleared is None or cleared & 0x10:
            reasons.append("bad write not cleared by writing one to it")
    return check


def check_reset_mid_trim(low, high):
    def check(trace, reasons, case):
        if trace.value("vctrl_preset", low - 1 * NS) != "0":
            reasons.append("the reset did not land in the trim search")
        held = high - 10 * NS
        wanted = {"loop_en": "0", "pump_reset": "1", "vctrl_preset": "1", "ring_start": "1", "lock": "0",
                  "lol": "0", "cal_fail": "0", "cal_done": "0"}
        for name, value in wanted.items():
            if trace.value(name, held) != value:
                reasons.append(f"{name} is {trace.value(name, held)} in reset, wanted {value}")
        for names, value in ((SUPPLY, 0b010), (BAND, 0b100), (TRIM, 0b10000), (("ratio1", "ratio0"), 2)):
            if trace.bus(names, held) != value:
                reasons.append(f"{names[0][:-1]} is {trace.bus(names, held)} in reset, wanted {value}")
        check_calibrated(trace, 8, reasons, null=case.null)
        check_locked(trace, reasons)
    return check


def cases(defaults):
    ctrl = lambda ratio=8, band=False, trim=False, relock=True: (  # noqa: E731
        RATIO_CODES[ratio] | (MANUAL_BAND if band else 0) | (MANUAL_TRIM if trim else 0) | (AUTO_RELOCK if relock else 0))
    band = nearest_band(defaults)
    manual_band = [(200 * NS, 2, band), (240 * NS, 0, ctrl(band=True))]
    manual_both = [(200 * NS, 2, band), (240 * NS, 3, 16), (280 * NS, 0, ctrl(band=True, trim=True))]
    relock_off = [(200 * NS, 2, band), (240 * NS, 3, 16), (280 * NS, 0, ctrl(band=True, trim=True, relock=False))]
    locked = "(v(lock) > 0.9)"
    done = "(v(cal_done) > 0.9)"
    trim_changed = "(v(trim4) < 0.9)"
    ss_hot = {"icp": "60u", "rfilter": "9.6k", "c1": "54p", "c2": "1.08p"}

    result = []
    for ratio in (6, 7, 8):
        writes = [] if ratio == 8 else [(200 * NS, 0, ctrl(ratio))]
        result.append(Case(f"cold_start_ratio_{ratio}", 160 * US, writes=writes, until=locked, check=cold_start(ratio)))

    result += [
        Case("over_compensated", 80 * US, params={"sens0": -0.2}, writes=manual_band, until=done, check=never_balanced(0)),
        Case("under_compensated", 80 * US, params={"sens0": 1.0}, writes=manual_band, until=done, check=never_balanced(31)),
        Case("band_midpoint", 200 * US, params=straddle(defaults), until=locked, check=check_band_midpoint),
        Case("trim_pulls_band", 100 * US, params={"pull": -0.03}, until="(v(trim3) < 0.9)*(v(trim2) > 0.9)",
             check=check_band_pull),
        Case("slow_pole_ss_hot", 80 * US, vdd=1.71, params=ss_hot, writes=manual_band, until=done, check=check_slow_pole),
        Case("reference_outage", 64 * US, writes=relock_off, outage=(28 * US, 38 * US), until="(time > 40u)*(v(lock) > 0.9)",
             check=check_outage(28 * US, 38 * US)),
        Case("long_lock_aligned", 44 * US, writes=manual_both, check=check_long_lock(24 * US)),
        Case("slow_drift", 38 * US, writes=manual_both, pin=26 * US, check=check_drift(26 * US)),
        Case("ratio_3_refused", 29 * US, writes=manual_both + [(26 * US, 0, ctrl(band=True, trim=True) | 3), (27.5 * US, 1, 0x10)],
             reads=[(26.5 * US, 1), (27 * US, 0), (28 * US, 1)], check=check_bad_ratio(26 * US, 26.5 * US, 27 * US)),
        Case("reset_in_trim", 120 * US, writes=manual_band + [(14.5 * US, 2, band), (14.54 * US, 0, ctrl(band=True))],
             resets=[(14 * US, 14.3 * US)], until=locked,
             check=check_reset_mid_trim(14 * US, 14.3 * US)),
        Case("agreeing_trips", 30 * US, writes=manual_band, force_high=(9 * US, 30 * US), until=trim_changed,
             check=retried_then_cleared(False)),
        Case("timeout", 30 * US, params={"window": 1.5}, writes=manual_band, until=trim_changed, check=retried_then_cleared(True)),
        *[window_case(corner) for corner in CORNER_FITS],
    ]
    for case in result:
        case.null = null_code(defaults, case.params)
    return result


# cases whose run passes through a trim decision, so a wrong keep or clear can move them; over_compensated
# stays with the sequencer's cases because that bench must hold a calibration that cannot succeed
TRIM_CASES = ("cold_start_ratio_6", "cold_start_ratio_7", "cold_start_ratio_8", "under_compensated", "band_midpoint",
              "trim_pulls_band", "slow_pole_ss_hot", "reset_in_trim")


def selections(chosen):
    """The named case lists: every case, the trim cases and the rest."""
    names = [case.name for case in chosen]
    missing = [name for name in TRIM_CASES if name not in names]
    if missing:
        raise BenchError(f"no case named {', '.join(missing)} for the trim selection")
    return {"all": list(chosen),
            "sequence": [case for case in chosen if case.name not in TRIM_CASES],
            "trim": [case for case in chosen if case.name in TRIM_CASES]}


def select(chosen, text):
    """The cases that text names, as selections or case names separated by commas, in the bench's order."""
    words = [word.strip() for word in text.split(",")]
    if not all(words):
        raise BenchError(f"empty name in the case selection {text!r}")
    groups = selections(chosen)
    names = {case.name for case in chosen}
    unknown = [word for word in words if word not in groups and word not in names]
    if unknown:
        raise BenchError(f"no case or selection named {', '.join(unknown)}")
    wanted = set()
    for word in words:
        wanted |= {case.name for case in groups[word]} if word in groups else {word}
    return [case for case in chosen if case.name in wanted]


def longest(timings):
    """The (case, CPU seconds) pair with the most CPU time."""
    if not timings:
        raise ValueError("no case ran")
    return max(timings, key=lambda item: item[1])


def calibration_case(ratio, params, vdd=1.8, stop=160 * US):
    """A cold start at ratio around the model with params, ended when cal_done rises, for benches that
    measure the analog top at the codes that the logic picks."""
    writes = [] if ratio == 8 else [(200 * NS, 0, RATIO_CODES[ratio] | AUTO_RELOCK)]
    return Case(f"calibration_ratio_{ratio}", stop, vdd=vdd, params=params, writes=writes, until="(v(cal_done) > 0.9)")


def ended_codes(path):
    """Trim, band and ratio codes and the four flags at the end of a trace, each None where a bit is unknown."""
    try:
        trace = read_vcd(Path(path).read_text(), {f"d_{name}": name for name in INPUTS + OUTPUTS})
        codes = {"trim": trace.bus(TRIM, trace.end), "band": trace.bus(BAND, trace.end),
                 "ratio": trace.bus(("ratio1", "ratio0"), trace.end)}
        for name in ("cal_done", "cal_fail", "lock", "lol"):
            codes[name] = trace.bus((name,), trace.end)
    except (TraceError, OSError) as error:
        raise BenchError(f"no codes from {path}: {error}") from None
    return codes


def calibrate(case, folder, library, osdi):
    """Run a calibration case in its own folder under folder, and return the codes that it ends with and its CPU seconds."""
    where = folder / case.name
    if where.exists():
        shutil.rmtree(where)
    _, cpu = run_ngspice(deck(case, library, osdi), where, case.name)
    return ended_codes(where / "trace.vcd"), cpu


def reset_rules(case):
    return [(low - 1 * NS, high + 200 * NS) for low, high in case.resets]


def run_case(case, folder, library, osdi):
    """Simulate one case, and return (ran to its end, reasons, CPU seconds)."""
    where = folder / case.name
    if where.exists():
        shutil.rmtree(where)
    started = time.process_time()
    try:
        _, cpu = run_ngspice(deck(case, library, osdi), where, case.name)
        trace = read_vcd((where / "trace.vcd").read_text(), {f"d_{name}": name for name in INPUTS + OUTPUTS})
    except (BenchError, TraceError, OSError) as error:
        return False, [f"simulation failed: {error}"], time.process_time() - started
    reasons = common_rules(trace, RELEASE + 100 * NS, reset_rules(case))
    case.check(trace, reasons, case)
    return True, reasons, cpu


def reset_test(folder, design=HERE / "pll_ctrl.sv", bench=HERE / "pll_ctrl_reset_tb.sv"):
    """The Icarus reset test. Returns the unknown bits, or raises BenchError when it can't run."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found")
    where = folder / "reset"
    where.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(where / "reset.vvp"), str(design), str(bench)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(where / "reset.vvp")], cwd=where, capture_output=True, text=True)
    (where / "reset.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^reset_unknown_bits = (\d+)$", done.stdout, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed no count (exit {done.returncode})")
    unknown = int(found[0])
    if (unknown == 0) != (done.returncode == 0):
        raise BenchError(f"the reset test exited {done.returncode} with {unknown} unknown bits")
    return unknown


def build_library(folder):
    """Verilate the wrapper into a d_cosim library, and compile the oscillator's Verilog-A."""
    for tool in ("ngspice", "verilator", "openvaf"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found")
    where = folder / "verilated"
    if where.exists():
        shutil.rmtree(where)
    where.mkdir(parents=True)
    # vlnggen names its library after a source ending in .v, so the wrapper is copied under that name
    shutil.copy(HERE / "pll_ctrl_cosim.sv", where / "pll_ctrl_cosim.v")
    shutil.copy(HERE / "pll_ctrl.sv", where / "pll_ctrl.sv")
    done = subprocess.run(["ngspice", "vlnggen", "pll_ctrl_cosim.v", "pll_ctrl.sv"], cwd=where, capture_output=True, text=True)
    (where / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = where / "pll_ctrl_cosim.so"
    if not library.exists():
        raise BenchError(f"vlnggen built no library: see {where / 'vlnggen.log'}")
    osdi = folder / "ring_oscillator.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ring_oscillator.va"), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed: {done.stdout.strip()} {done.stderr.strip()}")
    return library, osdi


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default="all",
                        help="selections (all, sequence, trim) or case names, separated by commas")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        chosen = select(cases(model_defaults()), options.cases)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    try:
        unknown_bits = reset_test(folder)
        library, osdi = build_library(folder)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    failures = 0
    finished = 0
    crashed = False
    timings = []
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        results = list(pool.map(lambda case: run_case(case, folder, library, osdi), chosen))
    for case, (ran, reasons, cpu) in zip(chosen, results):
        finished += ran
        crashed |= not ran
        failures += len(reasons)
        timings.append((case.name, cpu))
        print(f"case {case.name}: {'pass' if not reasons else 'FAIL'} ({cpu:.0f} s CPU)", flush=True)
        for reason in reasons:
            print(f"  {case.name}: {reason}", flush=True)

    slowest = longest(timings)
    print(f"longest case: {slowest[0]}, {slowest[1]:.0f} s CPU")
    print(f"failures = {failures}")
    print(f"cases = {finished}")
    print(f"reset_unknown_bits = {unknown_bits}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
