import os
import stat


def fake_ngspice(folder, text, code=0):
    """An ngspice stand-in on PATH that prints text and exits with code."""
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}


def signoff_environment(folder):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}


def tran_stop(deck):
    """The stop time of a deck's .tran line."""
    return float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
