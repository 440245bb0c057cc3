"""Charge gain of the detector and pump against lead, and their charge at zero lead."""

import math

import measure

from . import pump
from .common import REFERENCE_HZ, BenchError, control_sources, run_ngspice

# Signs alternate so that vctrl stays near the lock point through the run. The pump's current is taken from
# the 1 ns leads, where the edges of a pulse are a small part of its charge.
LEADS_PS = (0, 20, -20, 50, -50, 100, -100, 200, -200, 1000, -1000)
GAIN_LEADS_PS = (20, 50, 100, 200)
LONG_LEAD_PS = 1000
# The pump's charge in a cycle depends on the pulses before it, because the follower and the steering nodes
# recover over several cycles. Each lead is held for two cycles and only the second is read, and three cycles at
# zero lead let the bias settle first.
HOLD_CYCLES = 2
SETTLE_CYCLES = 3
STEP = "10p"


def charge_name(lead_ps):
    return f"charge_{lead_ps}ps_fc" if lead_ps >= 0 else f"charge_minus{-lead_ps}ps_fc"


def gain_figures(charges, gain_leads_ps=GAIN_LEADS_PS, long_lead_ps=LONG_LEAD_PS):
    """Figures from the charge per reference cycle in C at each lead in ps (positive when fb lags ref).

    The pump's current is (Q(+long) - Q(-long)) / (2 long), and the gain at L is (Q(+L) - Q(-L)) / (2 Icp L),
    which leaves out the charge at zero lead. static_offset_ps is Q(0) / Icp, so a positive offset
    locks with fb leading ref by about that much."""
    needed = [0] + [sign * lead for lead in (*gain_leads_ps, long_lead_ps) for sign in (1, -1)]
    missing = [lead for lead in needed if lead not in charges]
    if missing:
        raise BenchError(f"no charge at leads of {', '.join(f'{lead} ps' for lead in missing)}")
    try:
        values = {lead: float(charges[lead]) for lead in needed}
    except (TypeError, ValueError):
        raise BenchError("a charge per cycle is not a number") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError("a charge per cycle is not finite")

    icp = (values[long_lead_ps] - values[-long_lead_ps]) / (2 * long_lead_ps * 1e-12)
    if icp <= 0:
        raise BenchError(f"the charge does not rise with lead between -{long_lead_ps} and {long_lead_ps} ps")
    gains = {lead: (values[lead] - values[-lead]) / (2 * icp * lead * 1e-12) for lead in gain_leads_ps}

    figures = {"charge_icp_ua": icp * 1e6}
    figures |= {charge_name(lead): values[lead] * 1e15 for lead in sorted(values)}
    figures |= {f"charge_gain_{lead}ps": gain for lead, gain in gains.items()}
    figures |= {"charge_gain_min": min(gains.values()), "charge_gain_max": max(gains.values()),
                "charge_zero_lead_fc": values[0] * 1e15, "static_offset_ps": values[0] / icp * 1e12}
    return figures


def charge_wave(leads_ps, start, period=1 / REFERENCE_HZ):
    """fb as a pwl source whose rising edge lags ref's by the given lead in every cycle."""
    points = [(0.0, "0")]
    for index, lead in enumerate(leads_ps):
        rise = start + index * period + lead * 1e-12
        fall = rise + period / 2 - pump.EDGE_S
        points += [(rise, "0"), (rise + pump.EDGE_S, "{vdd}"), (fall, "{vdd}"), (fall + pump.EDGE_S, "0")]
    return "pwl(" + " ".join(f"{time:.12g} {level}" for time, level in points) + ")"


def charge_sequence(leads_ps):
    """The lead of every cycle of the charge run, and the indices of the cycles that are read."""
    sequence = [0] * SETTLE_CYCLES + [lead for lead in leads_ps for _ in range(HOLD_CYCLES)]
    read = [SETTLE_CYCLES + (index + 1) * HOLD_CYCLES - 1 for index in range(len(leads_ps))]
    return sequence, read


def charge_deck(where, vlock, leads_ps, start=3e-9):
    """The pump bench's detector, pump and filter with fb stepped through a lead a cycle."""
    period = 1 / REFERENCE_HZ
    probes = {"charge_current": "i(vsense)", "ref": "v(ref)"}
    lines = pump.front_end(
        where, vlock, f"pump charge per cycle against lead, {len(leads_ps)} cycles",
        f"vref_source ref_source 0 pulse(0 {{vdd}} {start:.12g} {pump.EDGE_S:g} {pump.EDGE_S:g} {period / 2 - pump.EDGE_S:.12g} {period:.12g})",
        f"vfb_source fb_source 0 {charge_wave(leads_ps, start)}",
        control_sources({"loop_en": 1, "pump_reset": 0, "vctrl_preset": 0}, where["vdd"]), probes)
    stop = start + (len(leads_ps) - 0.25) * period + pump.READ_MARGIN_S
    return "\n".join(lines + pump.table_writer(stop, probes, "charge.txt", STEP)) + "\n"


def cycle_charges(time, current, edges, count, period=1 / REFERENCE_HZ):
    """Charge in each of count cycles that begin a quarter period before the reference edges."""
    if len(edges) < count:
        raise BenchError(f"only {len(edges)} reference edges for {count} cycles of charge")
    return [pump.integral(time, current, edge - period / 4, edge + 3 * period / 4) for edge in edges[:count]]


def gains(where, vlock, leads_ps=LEADS_PS, gain_leads_ps=GAIN_LEADS_PS):
    """The detector's and pump's charge figures at lock point vlock, from one run, with its CPU seconds."""
    folder = where["folder"] / "charge_gain"
    sequence, read = charge_sequence(leads_ps)
    _, cpu = run_ngspice(charge_deck(where, vlock, sequence), folder, "charge")

    table = measure.read_table(folder / "charge.txt", ["charge_current", "ref"])
    edges = measure.rising_edges(table["time"], table["ref"], where["vdd"] / 2)
    charges = cycle_charges(table["time"], table["charge_current"], edges, len(sequence))
    figures = gain_figures({lead: charges[index] for lead, index in zip(leads_ps, read)}, gain_leads_ps)
    return figures | {"charge_cpu_s": cpu}
