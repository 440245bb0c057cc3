"""The drawn ring on its own: extracted wire on its nodes and its top frequency through the header's V1 switch."""

import measure

from .common import ROOT, BenchError, bits, control_sources, report, run_ngspice, setting
from .core import RING_ONLY, core_instance, deck_head
from .model import spice_number
from .netlist import read_subcircuits

# the schematic's wire estimates on the stage outputs before the ring was drawn; x3 carries the dummy route that
# copies half of the converters' tap
STAGE_WIRE_F = {"x1p": 5e-15, "x1n": 5e-15, "x2p": 5e-15, "x2n": 5e-15, "x3p": 13e-15, "x3n": 13e-15,
                "outp": 5e-15, "outn": 5e-15}
# names that an extraction gives the substrate, which is vss here
SUBSTRATE = {"vss", "0", "gnd", "vsubs", "sub", "substrate"}
# the schematic blocks around the ring, which signoff supplies only in a configuration that lists them
NEIGHBOURS = ("header", "trim_dac", "ring_bias", "d2s", "divider", "out_driver")

FMAX_STOP = 32e-9
FMAX_SKIP = 10e-9


def wire_capacitance(subcircuits, cell="vco"):
    """Capacitance of each net of cell from its capacitor elements, to every other net and to vss alone.

    Only plain capacitors count (C lines), so device gates and junctions, which the models carry, are left out."""
    if cell not in subcircuits:
        raise BenchError(f"the netlist defines no subcircuit {cell}")
    total, to_vss = {}, {}
    for words in subcircuits[cell][1]:
        if not words[0].startswith("c"):
            continue
        values = [word for word in words[3:] if "=" not in word]
        if not values:
            raise BenchError(f"capacitor {words[0]} of {cell} has no value")
        value = spice_number(values[0])
        first, second = ("vss" if node in SUBSTRATE else node for node in words[1:3])
        for node, other in ((first, second), (second, first)):
            total[node] = total.get(node, 0.0) + value
            if other == "vss":
                to_vss[node] = to_vss.get(node, 0.0) + value
    return total, to_vss


def link_estimate(net, core=ROOT / "spice" / "pll_core.spice"):
    """pll_core's wire estimate on a net between blocks."""
    for words in read_subcircuits(core).get("pll_core", ((), ()))[1]:
        if words[0].startswith("cw_") and words[1:3] == [net, "vss"]:
            return spice_number(words[3])
    raise BenchError(f"pll_core carries no wire estimate on {net}")


def wire_figures(subcircuits):
    """The stage outputs' extracted wire against the schematic's estimates, and vbp's capacitance to vss."""
    total, to_vss = wire_capacitance(subcircuits)
    missing = [node for node in (*STAGE_WIRE_F, "vbp") if node not in total]
    if missing:
        raise BenchError(f"the extraction has no wire on {', '.join(missing)}")
    figures = {f"{node}_wire_ff": total[node] * 1e15 for node in STAGE_WIRE_F}
    errors = {node: (total[node] - estimate) * 1e15 for node, estimate in STAGE_WIRE_F.items()}
    figures["stage_wire_error_most_ff"] = max(abs(error) for error in errors.values())
    figures["output_balance_ff"] = (total["outp"] + total["outn"] - total["x3p"] - total["x3n"]) * 1e15 / 2
    figures["vbp_vss_drawn_ff"] = to_vss.get("vbp", 0.0) * 1e15
    figures["vbp_vss_ff"] = (to_vss.get("vbp", 0.0) + link_estimate("vbp")) * 1e15
    return figures


def missing_neighbours(subcircuits):
    """The schematic files of the ring's neighbours that the netlist does not define."""
    return [ROOT / "spice" / f"{block}.spice" for block in NEIGHBOURS if block not in subcircuits]


def fmax_deck(where, includes):
    """The ring path of pll_core at the top band, trim 11111 and vctrl 1.2 V, on the header's V1 switch."""
    controls = bits("band", 7, 3) | bits("trim", 0b11111, 5) | bits("ratio", 2, 2)
    controls |= {"sel1": 1, "sel2": 0, "sel3": 0, "ref": 0, "loop_en": 0, "pump_reset": 0, "vctrl_preset": 0}
    lines = [
        deck_head(where, "drawn ring, top band, V1, trim 11111, vctrl 1.2 V", includes),
        *control_sources(controls, where["vdd"]),
        "vstart ring_start 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        *core_instance(core=RING_ONLY),
        "vtune xcore.vctrl 0 1.2",
        ".save v(xcore.outp) v(xcore.outn)",
        f".tran 10p {FMAX_STOP:.12g} 0 10p",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let ring = v(xcore.outp) - v(xcore.outn)",
        "wrdata ring.txt ring",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_wire(arguments):
    report(wire_figures(read_subcircuits(setting()["netlist"])))


def ring(arguments):
    where = setting()
    subcircuits = read_subcircuits(where["netlist"])
    folder = where["folder"] / "fmax"
    run_ngspice(fmax_deck(where, missing_neighbours(subcircuits)), folder, "fmax")
    table = measure.read_table(folder / "ring.txt", ["ring"])
    report({"fmax_mhz": measure.frequency(table["time"], table["ring"], 0.0, skip=FMAX_SKIP) / 1e6})


def add_commands(commands):
    command = commands.add_parser("ring-wire", help="the drawn ring's wire from its extraction, with no simulation")
    command.set_defaults(action=ring_wire)
    command = commands.add_parser("ring", help="the drawn ring's top frequency through the header's V1 switch")
    command.set_defaults(action=ring)
