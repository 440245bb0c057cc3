#!/usr/bin/env python3
"""Directed testbench of pll_ctrl's trim search in Icarus: every trial code, decision and final code against the
binary search's walk for set comparator answers."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))

from pllbench.common import BenchError  # noqa: E402

CASE = re.compile(r"^case (\w+): (pass|FAIL) \((\d+) halves\)$")
REASON = re.compile(r"^  (\w+): (.+)$")
FIGURE = re.compile(r"^(failures|cases) = (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def read_log(text):
    """Failures, cases and each case's result and reasons from the testbench's output.

    Every line but the simulator's own $finish note must be read, and the counts must agree with the case lines."""
    results = {}
    figures = {}
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        case, reason, figure = CASE.match(line), REASON.match(line), FIGURE.match(line)
        if case:
            if case.group(1) in results:
                raise BenchError(f"case {case.group(1)} printed twice")
            results[case.group(1)] = {"passed": case.group(2) == "pass", "halves": int(case.group(3)), "reasons": []}
        elif reason:
            if reason.group(1) not in results:
                raise BenchError(f"a reason for case {reason.group(1)}, which has no result line before it")
            results[reason.group(1)]["reasons"].append(reason.group(2))
        elif figure:
            if figure.group(1) in figures:
                raise BenchError(f"{figure.group(1)} printed twice")
            figures[figure.group(1)] = int(figure.group(2))
        else:
            raise BenchError(f"unread line in the trim walk's output: {line!r}")

    missing = [name for name in ("failures", "cases") if name not in figures]
    if missing:
        raise BenchError(f"the trim walk printed no {' or '.join(missing)}")
    if figures["cases"] != len(results) or not results:
        raise BenchError(f"the trim walk counted {figures['cases']} cases and printed {len(results)}")
    reasons = sum(len(result["reasons"]) for result in results.values())
    if figures["failures"] != reasons:
        raise BenchError(f"the trim walk counted {figures['failures']} failures and printed {reasons} reasons")
    wrong = [name for name, result in results.items() if result["passed"] == bool(result["reasons"])]
    if wrong:
        raise BenchError(f"case {wrong[0]} passed with reasons, or failed with none")
    return {"failures": figures["failures"], "cases": figures["cases"], "results": results}


def run(folder, design=HERE / "pll_ctrl.sv", bench=HERE / "pll_ctrl_trim_tb.sv"):
    """Build and run the testbench in folder. Returns what read_log reads, or raises BenchError when it can't run."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found")
    folder.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "trim_walk.vvp"), str(design), str(bench)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(folder / "trim_walk.vvp")], cwd=folder, capture_output=True, text=True)
    (folder / "trim_walk.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the trim walk exited {done.returncode}: see {folder / 'trim_walk.log'}")
    return read_log(done.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "trim_walk")
    try:
        found = run(folder)
    except BenchError as error:
        print(f"trim walk failed: {error}", file=sys.stderr)
        return 1
    for name, result in found["results"].items():
        print(f"case {name}: {'pass' if result['passed'] else 'FAIL'} ({result['halves']} halves)")
        for reason in result["reasons"]:
            print(f"  {name}: {reason}")
    print(f"failures = {found['failures']}")
    print(f"cases = {found['cases']}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
