"""The one writer of the analog top's instance and the loads on its pins."""

import measure

from .common import REFERENCE_HZ, ROOT, TRAP, BenchError

PHASE_LEAD_S = 1e-9
NEVER = (1.0, 1.0, 1.0)
CORE_PORTS = ("ref band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel1 sel2 sel3 ratio0 ratio1"
              " loop_en pump_reset vctrl_preset ring_start cmp_hi cmp_lo fb clk_out vdd 0")


# the analog top, and the same top without its front end for the runs with the loop open and vctrl forced
# (spice/pll_ring.spice, derived from pll_core.spice by scripts/ring_core.py); every deck reads both, and
# core_instance picks the one that a deck simulates
WHOLE = "pll_core"
RING_ONLY = "pll_ring"


def deck_head(where, title, includes=()):
    return "\n".join([
        f"* {title}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        *[f'.include "{ROOT / "spice" / f"{core}.spice"}"' for core in (WHOLE, RING_ONLY)],
        *[f'.include "{path}"' for path in includes],
        TRAP,
        "vsup vdd 0 {vdd}",
    ])


def core_instance(name="xcore", core=WHOLE):
    """pll_core (or pll_ring) with its output load and the pins' loads."""
    return [
        f"{name} {CORE_PORTS.split(' loop_en')[0]}",
        f"+ loop_en{CORE_PORTS.split(' loop_en')[1]} {core}",
        "* output load: 200 fF",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "cflag_hi cmp_hi 0 5f",
        "cflag_lo cmp_lo 0 5f",
        "cfb_pin fb 0 5f",
    ]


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
