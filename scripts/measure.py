"""Measurements on simulated waveforms: edges, frequency, phase error, settling, lock and power."""

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the asked-for figure."""


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            head = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"no simulation output at {path} ({error.strerror})") from None
    if not head or not rows:
        raise MeasureError(f"{path} holds no table")
    missing = [name for name in names if name not in head]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (it has {', '.join(head)})")
    if any(len(row) != len(head) for row in rows):
        raise MeasureError(f"{path} has a row with {len({len(row) for row in rows})} different widths")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = data[:, head.index(head[0])]
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has too few points or time running backwards")
    return {name: data[:, head.index(name)] for name in [head[0], *names]}


def rising_edges(time, signal, level):
    """Interpolated times at which signal rises through level."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, signal, level, skip=0.0):
    """Mean frequency from the rising edges after time skip."""
    edges = rising_edges(time, signal, level)
    edges = edges[edges >= skip]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges after {skip:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges):
    """For each reference edge, the nearest feedback edge's time less its own (positive: feedback lags).

    Reference edges with no feedback edge within half a reference period are dropped."""
    if len(reference_edges) < 2 or len(feedback_edges) < 1:
        raise MeasureError("too few reference or feedback edges for a phase error")
    period = np.median(np.diff(reference_edges))
    nearest = np.searchsorted(feedback_edges, reference_edges)
    times, errors = [], []
    for edge, index in zip(reference_edges, nearest):
        candidates = [feedback_edges[i] for i in (index - 1, index) if 0 <= i < len(feedback_edges)]
        closest = min(candidates, key=lambda other: abs(other - edge))
        if abs(closest - edge) < period / 2:
            times.append(edge)
            errors.append(closest - edge)
    return np.array(times), np.array(errors)


def cycle_means(time, signal, edges):
    """The time average of signal over each interval between consecutive edges."""
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(points, time, signal)
        means.append(np.trapezoid(values, points) / (stop - start))
    return np.array(means)


def settle_time(times, errors, band, tail=20):
    """Time of the first reference edge from which the phase error stays within band of its final mean."""
    if len(errors) <= tail:
        raise MeasureError(f"only {len(errors)} phase errors, fewer than the {tail + 1} that settling needs")
    final = np.mean(errors[-tail:])
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if len(outside) == 0:
        return times[0]
    if outside[-1] + 1 >= len(times):
        raise MeasureError("the phase error never settled")
    return times[outside[-1] + 1]


def lock_judgement(time, reference, feedback, output, control, level, ratio, cycles=20):
    """Whether the loop is locked over the last cycles reference periods, with the figures behind it.

    Locked needs the mean feedback period within 0.1% of the reference period, the phase error under
    100 ps and moving less than 10 ps, the per-cycle mean of the control voltage moving less than 2 mV,
    and exactly ratio output edges in every reference period."""
    ref_edges = rising_edges(time, reference, level)
    fb_edges = rising_edges(time, feedback, level)
    out_edges = rising_edges(time, output, level)
    if len(ref_edges) < cycles + 1 or len(fb_edges) < cycles + 1:
        raise MeasureError(f"{len(ref_edges)} reference and {len(fb_edges)} feedback edges, fewer than {cycles + 1}")
    last = ref_edges[-(cycles + 1):]
    ref_period = (last[-1] - last[0]) / cycles
    fb_last = fb_edges[fb_edges >= last[0] - ref_period / 2]
    if len(fb_last) < 2:
        raise MeasureError("no feedback edges in the judged window")
    fb_period = (fb_last[-1] - fb_last[0]) / (len(fb_last) - 1)
    _, errors = phase_errors(last, fb_edges)
    if len(errors) < cycles + 1:
        errors = np.append(errors, [np.inf] * (cycles + 1 - len(errors)))
    means = cycle_means(time, control, last)
    counts = np.histogram(out_edges, bins=last)[0]
    figures = {
        "period_error_pct": 100 * abs(fb_period / ref_period - 1),
        "phase_error_ps": 1e12 * np.max(np.abs(errors)),
        "phase_wander_ps": 1e12 * (np.max(errors) - np.min(errors)),
        "control_wander_mv": 1e3 * (np.max(means) - np.min(means)),
        "edges_per_cycle_min": int(np.min(counts)),
        "edges_per_cycle_max": int(np.max(counts)),
    }
    locked = (figures["period_error_pct"] < 0.1 and figures["phase_error_ps"] < 100 and figures["phase_wander_ps"] < 10
              and figures["control_wander_mv"] < 2 and figures["edges_per_cycle_min"] == ratio == figures["edges_per_cycle_max"])
    return locked, figures


def mean_power(time, supply_current, volts, start, stop):
    """Mean power drawn from a supply source between start and stop (ngspice gives a source's current as negative)."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"power window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    current = np.interp(points, time, supply_current)
    return -volts * np.trapezoid(current, points) / (stop - start)


def least_overlap(low, high):
    """Least overlap of adjacent bands, as a share of the narrower band, in %. low and high are each band's ends."""
    if len(low) != len(high) or len(low) < 2:
        raise MeasureError("band overlap needs the two ends of two or more bands")
    shares = []
    for band in range(len(low) - 1):
        narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
        if narrower <= 0:
            raise MeasureError(f"band {band} or {band + 1} does not rise with vctrl")
        shares.append(100 * (high[band] - low[band + 1]) / narrower)
    return min(shares)


def lock_point(vctrls, frequencies, target):
    """The control voltage of the target frequency, and the relative tuning slope, from a fit of log f to vctrl."""
    slope, offset = np.polyfit(vctrls, np.log(frequencies), 1)
    if slope <= 0:
        raise MeasureError(f"frequency falls with vctrl (slope {slope:.3g} per volt)")
    return (np.log(target) - offset) / slope, slope
