"""The whole transistor loop, and the front end on transistors around the behavioural oscillator."""

import concurrent.futures
from pathlib import Path

import measure

from .common import (RATIO_CODES, REFERENCE_HZ, ROOT, SUPPLY_PRESET, TRAP, TRIM_PRESET, BenchError, bits,
                     control_sources, report, run_ngspice, setting, workers)
from .core import core_instance, deck_head
from .tuning import MIDDLE, find_band

PHASE_LEAD_S = 1e-9
NEVER = (1.0, 1.0, 1.0)
LOOP_COLUMNS = ["ref", "fb", "clk_out", "vctrl", "supply"]
FRONT_WIRES = {"up": "8f", "upb": "8f", "dn": "8f", "dnb": "8f", "vcp": "6f", "vctrl": "16f", "fb": "20f",
               "ibias_cp": "40f", "ibias_cmp": "40f"}


def check_preset(table, vctrl, folder):
    if abs(table["vctrl"][0] - vctrl) > 1e-3:
        raise BenchError(f"vctrl started at {table['vctrl'][0]:.4f} V, not at its preset {vctrl:.4f} V ({folder})")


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
        *core_instance(),
        f".ic v(xcore.vctrl)={vlock:.5f} v(xcore.xlf.zero)={vlock:.5f}",
        *loop_transient("xcore.vctrl", stop),
    ]
    return "\n".join(lines) + "\n"


def open_loop(where, band, vctrl, ratio, name, stop=60e-9):
    """The whole core with the loop open and vctrl held on the filter: its output frequency and feedback edges."""
    folder = where["folder"] / name
    run_ngspice(loop_deck(where, band, vctrl, ratio, NEVER, stop), folder, "open")
    table = measure.read_table(folder / "loop.txt", LOOP_COLUMNS)
    check_preset(table, vctrl, folder)
    return measure.frequency(table["time"], table["clk_out"], where["vdd"] / 2, skip=20e-9), table


def find_lock_point(where, band, ratio):
    """The vctrl of the target output frequency, from the whole core in open loop at three control voltages."""
    target = ratio * REFERENCE_HZ
    points = [MIDDLE - 0.15, MIDDLE, MIDDLE + 0.15]
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        found = [f for f, _ in pool.map(lambda v: open_loop(where, band, v, ratio, f"open_{v:.2f}"), points)]
    vlock, slope = measure.lock_point(points, found, target)
    if not 0.3 < vlock < 1.5:
        raise BenchError(f"no usable lock point: band {band} reaches {target / 1e6:.0f} MHz at vctrl {vlock:.2f} V")
    return float(vlock), float(slope)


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


def loop(arguments):
    where = setting()
    ratio, vdd = arguments.ratio, where["vdd"]
    band = find_band(where, ratio * REFERENCE_HZ)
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


def behavioural_options(parser, kvco, vlock):
    parser.add_argument("--ratio", type=int, choices=sorted(RATIO_CODES), default=8)
    parser.add_argument("--kvco", type=float, default=kvco, help="oscillator gain, Hz/V")
    parser.add_argument("--vlock", type=float, default=vlock, help="vctrl at the target frequency, V")
    parser.add_argument("--preset-error", type=float, default=0.0, help="vctrl preset less its lock value, V")
    parser.add_argument("--run-ns", type=float, default=1500)


def add_commands(commands):
    one = commands.add_parser("loop", help="the whole transistor loop from preset codes and vctrl with a phase error")
    one.add_argument("--ratio", type=int, choices=sorted(RATIO_CODES), default=8)
    one.add_argument("--run-ns", type=float, default=1500)
    one.set_defaults(action=loop)
    one = commands.add_parser("front-end", help="transistor detector, pump and filter around the behavioural oscillator")
    behavioural_options(one, kvco=356e6, vlock=0.86)
    one.set_defaults(action=front_end)
    one = commands.add_parser("model", help="the behavioural loop from preset vctrl with a phase error")
    behavioural_options(one, kvco=320e6, vlock=0.85)
    one.add_argument("--folder", default="build/model")
    one.set_defaults(action=model)
