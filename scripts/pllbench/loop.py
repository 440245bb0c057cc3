"""The whole transistor loop, and the front end on transistors around the behavioural oscillator."""

import concurrent.futures
import measure

from .common import (RATIO_CODES, REFERENCE_HZ, ROOT, SUPPLY_PRESET, TRAP, TRIM_PRESET, BenchError, bits,
                     control_sources, report, run_ngspice, setting, workers)
from .core import NEVER, PHASE_LEAD_S, closing_point, closing_sources, core_instance, deck_head
from . import model
from .tuning import MIDDLE

LOOP_COLUMNS = ["ref", "fb", "clk_out", "vctrl", "supply"]
# At 25 ps the feedback edges of the ff_cold loop scattered by 12 ps from cycle to cycle, more than lock allows.
# At 20 ps they scatter by 4.1 ps at ff_cold and 2.7 ps at tt, and against 10 ps the settling time moved by 0 ns at
# ff_cold and 30 ns at tt, and the peak phase error by 5.3% and 3.7% (the loop decks of the clean-clone run of commit
# bd927f2, rerun at 20 ps on a lightly loaded machine in 704 s and 539 s of CPU). The loop bench at ss_hot at 20 ps
# (signoff sim at commit 647c355) settled in 753 ns against 823 ns at 10 ps, with a peak phase error of 985 ps against
# 951 ps, and model_agreement went from 4.9% to 9.3%.
CLOSED_STEP_S = 20e-12
OPEN_STEP_S = 25e-12
FRONT_WIRES = {"up": "8f", "upb": "8f", "dn": "8f", "dnb": "8f", "vcp": "6f", "vctrl": "16f", "fb": "20f",
               "ibias_cp": "40f", "ibias_cmp": "40f"}


def check_preset(table, vctrl, folder):
    if abs(table["vctrl"][0] - vctrl) > 1e-3:
        raise BenchError(f"vctrl started at {table['vctrl'][0]:.4f} V, not at its preset {vctrl:.4f} V ({folder})")


def loop_transient(vctrl, stop, step):
    """The transient and the table of LOOP_COLUMNS that every loop run writes."""
    return [
        f".save v(ref) v(fb) v(clk_out) v({vctrl}) i(vsup)",
        f".tran {step:.6g} {stop:.12g} 0 {step:.6g}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let ref = v(ref)", "let fb = v(fb)", "let clk_out = v(clk_out)", f"let vctrl = v({vctrl})", "let supply = i(vsup)",
        "wrdata loop.txt ref fb clk_out vctrl supply",
        "rusage traniter tranpoints trantime",
        ".endc",
        ".end",
    ]


def loop_deck(where, band, vlock, ratio, start, stop, step=CLOSED_STEP_S, solver="sparse"):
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
        *([".option klu"] if solver == "klu" else []),
        *loop_transient("xcore.vctrl", stop, step),
    ]
    return "\n".join(lines) + "\n"


def open_loop(where, band, vctrl, ratio, name, stop=60e-9):
    """The whole core with the loop open and vctrl held on the filter: its output frequency and feedback edges."""
    folder = where["folder"] / name
    run_ngspice(loop_deck(where, band, vctrl, ratio, NEVER, stop, OPEN_STEP_S), folder, "open")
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


def judge_loop(path, vdd, ratio, close, power=False):
    """The lock figures of a closed-loop run, from the reference edges after the loop was closed."""
    table = measure.read_table(path, LOOP_COLUMNS)
    time = table["time"]
    ref_edges = measure.rising_edges(time, table["ref"], vdd / 2)
    fb_edges = measure.rising_edges(time, table["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref_edges[ref_edges > close], fb_edges)
    locked, figures = measure.lock_judgement(time, table["ref"], table["fb"], table["clk_out"], table["vctrl"], vdd / 2, ratio)
    figures = {"initial_phase_error_ps": errors[0] * 1e12, **figures, "locked": int(locked)}
    figures |= model.step_response(times, errors, close)
    if power:
        figures["power_mw"] = 1e3 * measure.mean_power(time, table["supply"], vdd, ref_edges[-21], ref_edges[-1])
    return figures


def loop(arguments):
    """The model's fit, the whole transistor loop from preset codes and vctrl with a phase error, then the
    fitted model from the same phase and frequency error, compared on settling and peak phase error."""
    where = setting()
    ratio, vdd = arguments.ratio, where["vdd"]
    parameters, fitted = model.fixed_supply_fit(where, ratio * REFERENCE_HZ)
    model.write_parameters(parameters, where["folder"] / "model_parameters.sp")
    band = fitted["fit_band"]
    vlock, slope = find_lock_point(where, band, ratio)
    frequency, table = open_loop(where, band, vlock, ratio, "open")
    report({"band": band, "vctrl_preset_v": vlock, "tuning_slope_per_v": slope, "open_loop_mhz": frequency / 1e6,
            **{name: value for name, value in fitted.items() if name != "fit_band"}})
    start = closing_point(table, vdd, PHASE_LEAD_S, 30e-9)

    stop = start[2] + arguments.run_ns * 1e-9
    deck = loop_deck(where, band, vlock, ratio, start, stop, arguments.step_ps * 1e-12, arguments.solver)
    _, cpu = run_ngspice(deck, where["folder"], "loop")
    check_preset(measure.read_table(where["folder"] / "loop.txt", ["vctrl"]), vlock, where["folder"])
    transistors = judge_loop(where["folder"] / "loop.txt", vdd, ratio, start[2], power=True)
    report(transistors)
    print(f"loop_cpu_s = {cpu:.1f}")

    # The transistors lock a few mV away from their open-loop lock point (7 mV at ff_cold), so their run is
    # a frequency step as well as a phase step. The model starts with the same offset from its own lock point.
    table = measure.read_table(where["folder"] / "loop.txt", ["ref", "vctrl"])
    final = model.final_control(table["time"], table["ref"], table["vctrl"], vdd / 2)
    vstart = model.matched_preset(parameters, band, ratio * REFERENCE_HZ, vlock, final)
    report({"final_vctrl_v": final, "model_vctrl_preset_v": vstart})
    behaviour = model.loop_response(where, parameters, band, vstart, ratio, run_ns=arguments.run_ns)
    report(behaviour)
    compared = {"settle_ns": behaviour["model_settle_ns"], "peak_phase_error_ps": behaviour["model_peak_phase_error_ps"]}
    print(f"model_error_pct = {model.model_error_pct(compared, transistors):.6g}")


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
        "xbias vdd 0 ibias_cp ibias_cmp bias",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb ibias_cp ibias_cmp loop_en pump_reset vctrl_preset vcp vctrl cmp_hi cmp_lo vdd 0 charge_pump",
        "xlf vctrl 0 loop_filter",
        f"xosc vctrl clk_out fb behavioural_oscillator fvco0={options.ratio * REFERENCE_HZ:.9g} kvco={options.kvco:.9g}"
        f" vlock={options.vlock:.6g} ratio={options.ratio} vdd={{vdd}}",
        *[f"cw_{net} {net} 0 {value}" for net, value in FRONT_WIRES.items()],
        f".ic v(vctrl)={options.vlock + options.preset_error:.5f} v(xlf.zero)={options.vlock + options.preset_error:.5f}",
        *loop_transient("vctrl", stop, CLOSED_STEP_S),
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


def behavioural_options(parser, kvco, vlock):
    parser.add_argument("--ratio", type=int, choices=sorted(RATIO_CODES), default=8)
    parser.add_argument("--kvco", type=float, default=kvco, help="oscillator gain, Hz/V")
    parser.add_argument("--vlock", type=float, default=vlock, help="vctrl at the target frequency, V")
    parser.add_argument("--preset-error", type=float, default=0.0, help="vctrl preset less its lock value, V")
    parser.add_argument("--run-ns", type=float, default=1500)


def add_commands(commands):
    one = commands.add_parser("loop", help="the whole transistor loop from preset codes and vctrl with a phase error")
    one.add_argument("--ratio", type=int, choices=sorted(RATIO_CODES), default=8)
    # With the detector's reset delayed, the loop's gain halved and its slow tail (R C1 near 600 ns at ss_hot) stretched:
    # at 1200 ns the phase still moved 10.9 ps over the last 20 cycles at ss_hot (loop bench, signoff sim), over the
    # 10 ps that lock allows, so the run is 1500 ns long.
    one.add_argument("--run-ns", type=float, default=1500, help="closed-loop run after the loop closes, ns")
    one.add_argument("--step-ps", type=float, default=CLOSED_STEP_S * 1e12, help="largest time step of the closed-loop run")
    # KLU gave the same lock figures at all three corners on the extraction, with 19% less CPU at tt (failures
    # document, CI over its time budget)
    one.add_argument("--solver", choices=("sparse", "klu"), default="klu", help="matrix solver of the closed-loop run")
    one.set_defaults(action=loop)
    one = commands.add_parser("front-end", help="transistor detector, pump and filter around the behavioural oscillator")
    behavioural_options(one, kvco=356e6, vlock=0.86)
    one.set_defaults(action=front_end)
