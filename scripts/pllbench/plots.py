"""Plots for the documents: lock transient and tuning curves."""

import numpy as np

import measure

from . import tuning
from .loop import LOOP_COLUMNS


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_tuning(arguments):
    tuning.plot_curves(arguments.table, arguments.output, arguments.title)


def plot_lock(arguments):
    plt = pyplot()
    table = measure.read_table(arguments.table, LOOP_COLUMNS)
    vdd = float(np.max(table["ref"]))
    # the first reference edge is the pulse that clears the detector before the loop closes
    ref_edges = measure.rising_edges(table["time"], table["ref"], vdd / 2)[1:]
    fb_edges = measure.rising_edges(table["time"], table["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    means = measure.cycle_means(table["time"], table["vctrl"], ref_edges)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    top.plot(table["time"] * 1e6, table["vctrl"], lw=0.5, color="0.6", label="vctrl")
    top.plot(ref_edges[:-1] * 1e6, means, ".-", ms=2, lw=0.8, label="mean over each reference cycle")
    top.set_ylabel("vctrl (V)")
    top.legend(fontsize=7)
    bottom.plot(times * 1e6, errors * 1e12, ".-", ms=2, lw=0.8)
    bottom.set_ylabel("phase error, fb lag (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


def add_commands(commands):
    for name, action, text in (("plot-lock", plot_lock, "plot a loop run's vctrl and phase error"),
                               ("plot-tuning", plot_tuning, "plot the tuning curves")):
        one = commands.add_parser(name, help=text)
        one.add_argument("table")
        one.add_argument("output")
        one.add_argument("--title", default="")
        one.set_defaults(action=action)
