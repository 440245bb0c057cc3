"""Subcircuits of a SPICE netlist, as the benches that look inside a block read them."""

import re
from itertools import takewhile
from pathlib import Path

from .common import BenchError


def read_subcircuits(netlist):
    """The first definition of every subcircuit in a SPICE file (ngspice keeps the first), by lower-case name, as
    its ports and its elements' words."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist} ({error.strerror})") from None

    # logical lines
    lines = []
    for number, line in enumerate(text.lower().splitlines(), 1):
        line = re.sub(r"\s[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{netlist} line {number} continues no line")
            lines[-1][1].extend(re.sub(r"\s*=\s*", "=", line[1:]).split())
        else:
            lines.append((number, re.sub(r"\s*=\s*", "=", line).split()))

    subcircuits, open_ones = {}, []
    for number, words in lines:
        if words[0] == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{netlist} line {number} names no subcircuit")
            ports = list(takewhile(lambda word: "=" not in word and word != "params:", words[2:]))
            open_ones.append((words[1], ports, []))
        elif words[0] == ".ends":
            if not open_ones:
                raise BenchError(f"{netlist} line {number} ends no subcircuit")
            name, ports, elements = open_ones.pop()
            subcircuits.setdefault(name, (ports, elements))
        elif open_ones and not words[0].startswith("."):
            open_ones[-1][2].append(words)
    if open_ones:
        raise BenchError(f"{netlist} leaves subcircuit {open_ones[-1][0]} open")
    return subcircuits
