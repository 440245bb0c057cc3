#!/usr/bin/env python3
"""Command benches of the clock multiplier, run by signoff from the project root."""

import argparse
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 100e6
RATIO_CODES = {6: 0, 7: 1, 8: 2}
TRIM_PRESET = 0b10000
SUPPLY_PRESET = 2
PHASE_LEAD_S = 1e-9
TUNING_POINTS = [0.4, 0.5, 0.65, 0.85, 1.05, 1.2, 1.3]
MIDDLE = 0.85
NEVER = (1.0, 1.0, 1.0)
FRONT_WIRES = {"up": "8f", "upb": "8f", "dn": "8f", "dnb": "8f", "vcp": "6f", "vctrl": "16f", "fb": "20f",
               "ibias_cp": "40f", "ibias_cmp": "40f"}
CORE_WIRES = {"outp": "6f", "outn": "6f", "vb": "6f", "vddr": "20f", "ibias_vco": "30f", "ibias_dac": "30f",
              "clk_int": "8f", "div_clk": "8f", "fb": "20f"}
# rshunt lets the operating point converge with the dynamic nodes of the divider, so that .ic holds
TRAP = ".option method=trap reltol=1e-3 itl4=50 rshunt=1e12"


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
    }


def workers():
    return max(1, round((os.cpu_count() or 3) / 3))


def run_ngspice(deck, folder, name):
    """Run one deck in folder, and return its output and CPU seconds. An ngspice error or a non-zero exit fails."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(done.stdout)
    faults = [line for line in done.stdout.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|Unable to open", line)]
    if done.returncode != 0 or faults:
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode}): {faults[0] if faults else 'see ' + str(log)}")
    return done.stdout, after.ru_utime - before.ru_utime


def deck_head(where, title):
    return "\n".join([
        f"* {title}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f'.include "{ROOT / "spice" / "pll_core.spice"}"',
        TRAP,
        "vsup vdd 0 {vdd}",
    ])


def control_sources(controls, vdd):
    return [f"v{name} {name} 0 {vdd if level else 0}" for name, level in controls.items()]


# open-loop tuning of the ring, on its own header, trim DAC and bias

def tuning_deck(where, band, vctrl, trim=TRIM_PRESET, supply=SUPPLY_PRESET, stop=40e-9):
    controls = bits("band", band, 3) | bits("trim", trim, 5) | {f"sel{index}": int(index == supply) for index in (1, 2, 3)}
    lines = [
        deck_head(where, f"ring tuning, band {band}, vctrl {vctrl}"),
        *control_sources(controls, where["vdd"]),
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        f"vtune vctrl 0 {vctrl}",
        "xbias vdd 0 ibias_cp ibias_cmp ibias_dac ibias_vco bias",
        "xmirror_cp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "xmirror_cmp ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "xheader sel1 sel2 sel3 vdd vddr 0 header",
        "xdac trim0 trim1 trim2 trim3 trim4 ibias_dac vb vddr 0 trim_dac",
        "xvco vctrl ibias_vco vb band0 band1 band2 ring_start outp outn vddr 0 vco",
        "xd2s_out outp outn clk_int vdd 0 d2s",
        "xd2s_div outp outn div_clk vdd 0 d2s",
        "xdiv div_clk ratio0 ratio1 fb vdd 0 divider",
        "xdriver clk_int clk_out vdd 0 out_driver",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "vratio0 ratio0 0 0",
        "vratio1 ratio1 0 {vdd}",
        "* the core's wire estimates on the ring's nets",
        *[f"cw_{net} {net} 0 {value}" for net, value in CORE_WIRES.items()],
        ".save v(outp) v(outn)",
        f".tran 10p {stop:g} 0 10p",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let ring = v(outp) - v(outn)",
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
    """The band whose ring frequency at mid window lies nearest the target, on the ring's own bench."""
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        mids = list(pool.map(lambda band: ring_frequency(where, band, MIDDLE, f"tune_b{band}_mid"), range(8)))
    return int(np.argmin([abs(np.log(f / target)) for f in mids]))


def check_preset(table, vctrl, folder):
    if abs(table["vctrl"][0] - vctrl) > 1e-3:
        raise BenchError(f"vctrl started at {table['vctrl'][0]:.4f} V, not at its preset {vctrl:.4f} V ({folder})")


def open_loop(where, band, vctrl, ratio, name, stop=60e-9):
    """The whole core with the loop open and vctrl held on the filter: its output frequency and feedback edges."""
    folder = where["folder"] / name
    run_ngspice(loop_deck(where, band, vctrl, ratio, NEVER, stop), folder, "open")
    table = measure.read_table(folder / "loop.txt", LOOP_COLUMNS)
    check_preset(table, vctrl, folder)
    return measure.frequency(table["time"], table["clk_out"], where["vdd"] / 2, skip=20e-9), table


def find_lock_point(where, band, ratio):
    """The vctrl of the target output frequency, from the whole core in open loop at three control voltages.

    The ring's own bench lacks the core's wiring and loads, which moved the lock point by 65 mV at tt."""
    target = ratio * REFERENCE_HZ
    points = [MIDDLE - 0.15, MIDDLE, MIDDLE + 0.15]
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        found = [f for f, _ in pool.map(lambda v: open_loop(where, band, v, ratio, f"open_{v:.2f}"), points)]
    vlock, slope = measure.lock_point(points, found, target)
    if not 0.3 < vlock < 1.5:
        raise BenchError(f"no usable lock point: band {band} reaches {target / 1e6:.0f} MHz at vctrl {vlock:.2f} V")
    return float(vlock), float(slope)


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


def plot_tuning(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = np.loadtxt(arguments.table, skiprows=1)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for band in range(8):
        chosen = rows[rows[:, 0] == band]
        axes.plot(chosen[:, 1], chosen[:, 2] / 1e6, ".-", label=f"band {band}")
    axes.axvspan(0.5, 1.2, color="0.93", zorder=0)
    axes.axhline(800, color="0.5", lw=0.6, ls="--")
    axes.axhline(600, color="0.5", lw=0.6, ls="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(arguments.output)


# the whole transistor loop

def closing_sources(start):
    """Reference, pump reset and loop switch for a run that closes the loop at start = (pre, first, close)."""
    pre, first, close = start
    half = 0.5 / REFERENCE_HZ
    return [
        f"vpre ref_pre 0 pulse(0 {{vdd}} {pre:.12g} 40p 40p 2n 1)",
        f"vref ref_source ref_pre pulse(0 {{vdd}} {first:.12g} 40p 40p {half - 40e-12:.12g} {2 * half:.12g})",
        "rref ref_source ref 200",
        f"vreset pump_reset 0 pwl(0 {{vdd}} {close - 0.3e-9:.12g} {{vdd}} {close - 0.25e-9:.12g} 0)",
        f"vloop loop_en 0 pwl(0 0 {close:.12g} 0 {close + 0.05e-9:.12g} {{vdd}})",
    ]


def loop_transient(vctrl, stop):
    """The transient and the table of LOOP_COLUMNS that every loop run writes."""
    return [
        f".save v(ref) v(fb) v(clk_out) v({vctrl}) i(vsup)",
        f".tran 25p {stop:.12g} 0 25p",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let ref = v(ref)", "let fb = v(fb)", "let clk_out = v(clk_out)", f"let vctrl = v({vctrl})", "let supply = i(vsup)",
        "wrdata loop.txt ref fb clk_out vctrl supply",
        "rusage traniter tranpoints trantime",
        ".endc",
        ".end",
    ]


def loop_deck(where, band, vlock, ratio, start, stop):
    vdd = where["vdd"]
    controls = bits("band", band, 3) | bits("trim", TRIM_PRESET, 5) | bits("ratio", RATIO_CODES[ratio], 2)
    controls |= {f"sel{index}": int(index == SUPPLY_PRESET) for index in (1, 2, 3)} | {"vctrl_preset": 0}
    lines = [
        deck_head(where, f"whole loop, N = {ratio}, band {band}, vctrl preset {vlock:.4f} V"),
        *control_sources(controls, vdd),
        *closing_sources(start)[:3],
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        *closing_sources(start)[3:],
        "xcore ref band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel1 sel2 sel3 ratio0 ratio1",
        "+ loop_en pump_reset vctrl_preset ring_start cmp_hi cmp_lo fb clk_out vdd 0 pll_core",
        "* output load: 200 fF",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "cflag_hi cmp_hi 0 5f",
        "cflag_lo cmp_lo 0 5f",
        "cfb_pin fb 0 5f",
        f".ic v(xcore.vctrl)={vlock:.5f} v(xcore.xlf.zero)={vlock:.5f}",
        *loop_transient("xcore.vctrl", stop),
    ]
    return "\n".join(lines) + "\n"


LOOP_COLUMNS = ["ref", "fb", "clk_out", "vctrl", "supply"]


def closing_point(table, vdd, lead, earliest):
    """A reference that leads the second feedback edge after earliest by lead.

    A tristate detector keeps whatever pairing of edges it starts with, so one short reference pulse just
    after the first feedback edge clears it before the periodic reference begins. Returns the time of that
    pulse, of the first periodic edge, and of closing the loop (3 ns before it, in a quiet interval)."""
    edges = measure.rising_edges(table["time"], table["fb"], vdd / 2)
    edges = edges[edges >= earliest]
    if len(edges) < 2:
        raise BenchError(f"the open loop gave {len(edges)} feedback edges after {earliest * 1e9:.0f} ns")
    first = edges[1] - lead
    return edges[0] + 1e-9, first, first - 3e-9


def loop(arguments):
    where = setting()
    ratio, vdd = arguments.ratio, where["vdd"]
    target = ratio * REFERENCE_HZ
    band = find_band(where, target)
    vlock, slope = find_lock_point(where, band, ratio)
    frequency, table = open_loop(where, band, vlock, ratio, "open")
    report({"band": band, "vctrl_preset_v": vlock, "tuning_slope_per_v": slope, "open_loop_mhz": frequency / 1e6})
    start = closing_point(table, vdd, PHASE_LEAD_S, 30e-9)

    stop = start[2] + arguments.run_ns * 1e-9
    _, cpu = run_ngspice(loop_deck(where, band, vlock, ratio, start, stop), where["folder"], "loop")
    check_preset(measure.read_table(where["folder"] / "loop.txt", ["vctrl"]), vlock, where["folder"])
    report(judge_loop(where["folder"] / "loop.txt", vdd, ratio, start[2], power=True))
    print(f"loop_cpu_s = {cpu:.1f}")


def front_end_deck(where, options, start, stop):
    """The detector, pump, filter and bias on transistors around the behavioural oscillator and divider."""
    oscillator = ROOT / "model" / "oscillator.sp"
    lines = [
        f"* transistor front end around the behavioural oscillator, N = {options.ratio}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f'.include "{oscillator}"',
        TRAP,
        "vsup vdd 0 {vdd}",
        *closing_sources(start),
        "vpreset vctrl_preset 0 0",
        "xbias vdd 0 ibias_cp ibias_cmp ibias_dac ibias_vco bias",
        "xload_dac ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "xload_vco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb ibias_cp ibias_cmp loop_en pump_reset vctrl_preset vcp vctrl cmp_hi cmp_lo vdd 0 charge_pump",
        "xlf vctrl 0 loop_filter",
        f"xosc vctrl clk_out fb behavioural_oscillator fvco0={options.ratio * REFERENCE_HZ:.9g} kvco={options.kvco:.9g}"
        f" vlock={options.vlock:.6g} ratio={options.ratio} vdd={{vdd}}",
        *[f"cw_{net} {net} 0 {value}" for net, value in FRONT_WIRES.items()],
        f".ic v(vctrl)={options.vlock + options.preset_error:.5f} v(xlf.zero)={options.vlock + options.preset_error:.5f}",
        *loop_transient("vctrl", stop),
    ]
    return "\n".join(lines) + "\n"


def front_end(arguments):
    """The first swap: detector, pump, filter and bias on transistors, oscillator and divider behavioural."""
    where = setting()
    run_ngspice(front_end_deck(where, arguments, NEVER, 60e-9), where["folder"] / "open", "front_end")
    table = measure.read_table(where["folder"] / "open" / "loop.txt", LOOP_COLUMNS)
    start = closing_point(table, where["vdd"], PHASE_LEAD_S, 30e-9)
    stop = start[2] + arguments.run_ns * 1e-9
    _, cpu = run_ngspice(front_end_deck(where, arguments, start, stop), where["folder"], "front_end")
    check_preset(measure.read_table(where["folder"] / "loop.txt", ["vctrl"]), arguments.vlock + arguments.preset_error, where["folder"])
    report(judge_loop(where["folder"] / "loop.txt", where["vdd"], arguments.ratio, start[2]))
    print(f"front_end_cpu_s = {cpu:.1f}")


def judge_loop(path, vdd, ratio, close, power=False):
    """The lock figures of a closed-loop run, from the reference edges after the loop was closed."""
    table = measure.read_table(path, LOOP_COLUMNS)
    time = table["time"]
    ref_edges = measure.rising_edges(time, table["ref"], vdd / 2)
    fb_edges = measure.rising_edges(time, table["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref_edges[ref_edges > close], fb_edges)
    locked, figures = measure.lock_judgement(time, table["ref"], table["fb"], table["clk_out"], table["vctrl"], vdd / 2, ratio)
    figures = {"initial_phase_error_ps": errors[0] * 1e12, **figures, "locked": int(locked)}
    figures["settle_ns"] = (measure.settle_time(times, errors, 20e-12) - close) * 1e9
    if power:
        figures["power_mw"] = 1e3 * measure.mean_power(time, table["supply"], vdd, ref_edges[-21], ref_edges[-1])
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_deck(values):
    text = (ROOT / "model" / "loop.sp").read_text().replace(".include oscillator.sp", f'.include "{ROOT / "model" / "oscillator.sp"}"')
    extra = ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())
    return text.replace("\n.end\n", f"\n{extra}\n.end\n") if text.endswith("\n.end\n") else text + extra + "\n"


def model(arguments):
    """The behavioural loop from the same start as the transistor loop: preset vctrl and a phase lead."""
    folder = Path(arguments.folder)
    values = {"ratio": arguments.ratio, "kvco": arguments.kvco, "vlock": arguments.vlock,
              "vstart": arguments.vlock + arguments.preset_error, "fvco0": arguments.ratio * REFERENCE_HZ}
    run_ngspice(model_deck(values | {"stop": 60e-9}), folder / "open", "model")
    table = measure.read_table(folder / "open" / "loop.txt", LOOP_COLUMNS)
    pre, first, close = closing_point(table, 1.8, PHASE_LEAD_S, 30e-9)
    values |= {"pre": pre, "ref_delay": first, "close": close, "stop": close + arguments.run_ns * 1e-9}
    run_ngspice(model_deck(values), folder, "model")
    report(judge_loop(folder / "loop.txt", 1.8, arguments.ratio, close))


def plot_lock(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = measure.read_table(arguments.table, LOOP_COLUMNS)
    vdd = float(np.max(table["ref"]))
    # the first reference edge is the pulse that clears the detector before the loop closes
    ref_edges = measure.rising_edges(table["time"], table["ref"], vdd / 2)[1:]
    fb_edges = measure.rising_edges(table["time"], table["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    means = measure.cycle_means(table["time"], table["vctrl"], ref_edges)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    top.plot(table["time"] * 1e6, table["vctrl"], lw=0.5, color="0.6", label="vctrl")
    top.plot(ref_edges[:-1] * 1e6, means, ".-", ms=2, lw=0.8, label="mean over each reference cycle")
    top.set_ylabel("vctrl (V)")
    top.legend(fontsize=7)
    bottom.plot(times * 1e6, errors * 1e12, ".-", ms=2, lw=0.8)
    bottom.set_ylabel("fb lag (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


def behavioural_options(parser, kvco, vlock):
    parser.add_argument("--ratio", type=int, choices=sorted(RATIO_CODES), default=8)
    parser.add_argument("--kvco", type=float, default=kvco, help="oscillator gain, Hz/V")
    parser.add_argument("--vlock", type=float, default=vlock, help="vctrl at the target frequency, V")
    parser.add_argument("--preset-error", type=float, default=0.0, help="vctrl preset less its lock value, V")
    parser.add_argument("--run-ns", type=float, default=1500)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pll.py")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("loop", help="the whole transistor loop from preset codes and vctrl with a phase error")
    one.add_argument("--ratio", type=int, choices=sorted(RATIO_CODES), default=8)
    one.add_argument("--run-ns", type=float, default=1500)
    one.set_defaults(action=loop)
    one = commands.add_parser("plot-lock", help="plot a loop run's vctrl and phase error")
    one.add_argument("table")
    one.add_argument("output")
    one.add_argument("--title", default="")
    one.set_defaults(action=plot_lock)
    one = commands.add_parser("tuning", help="ring frequency of every band over the control range")
    one.set_defaults(action=tuning)
    one = commands.add_parser("plot-tuning", help="plot the tuning curves")
    one.add_argument("table")
    one.add_argument("output")
    one.add_argument("--title", default="")
    one.set_defaults(action=plot_tuning)
    one = commands.add_parser("front-end", help="transistor detector, pump and filter around the behavioural oscillator")
    behavioural_options(one, kvco=356e6, vlock=0.86)
    one.set_defaults(action=front_end)
    one = commands.add_parser("model", help="the behavioural loop from preset vctrl with a phase error")
    behavioural_options(one, kvco=320e6, vlock=0.85)
    one.add_argument("--folder", default="build/model")
    one.set_defaults(action=model)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (BenchError, measure.MeasureError) as error:
        print(f"pll.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
