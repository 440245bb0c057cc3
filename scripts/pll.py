#!/usr/bin/env python3
"""Command benches of the clock multiplier, run by signoff from the project root."""

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from pllbench import calibration, drift, loop, model, noise, plots, pump, ring, tuning  # noqa: E402
from pllbench.common import BenchError  # noqa: E402

MODULES = (loop, tuning, model, calibration, noise, pump, drift, ring, plots)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pll.py")
    commands = parser.add_subparsers(dest="command", required=True)
    for module in MODULES:
        module.add_commands(commands)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (BenchError, measure.MeasureError) as error:
        print(f"pll.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    # user and system time of a bench and every simulation that it ran, for the table of CI's CPU time
    if os.environ.get("SIGNOFF_DIR"):
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
