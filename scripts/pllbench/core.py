"""The one writer of the analog top's instance and the loads on its pins."""

from .common import ROOT, TRAP

CORE_PORTS = ("ref band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel1 sel2 sel3 ratio0 ratio1"
              " loop_en pump_reset vctrl_preset ring_start cmp_hi cmp_lo fb clk_out vdd 0")


def deck_head(where, title, includes=()):
    return "\n".join([
        f"* {title}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f'.include "{ROOT / "spice" / "pll_core.spice"}"',
        *[f'.include "{path}"' for path in includes],
        TRAP,
        "vsup vdd 0 {vdd}",
    ])


def core_instance(name="xcore"):
    """pll_core with its output load and the pins' loads."""
    return [
        f"{name} {CORE_PORTS.split(' loop_en')[0]}",
        f"+ loop_en{CORE_PORTS.split(' loop_en')[1]} pll_core",
        "* output load: 200 fF",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "cflag_hi cmp_hi 0 5f",
        "cflag_lo cmp_lo 0 5f",
        "cfb_pin fb 0 5f",
    ]
