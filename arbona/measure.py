"""Measurements on simulated waveforms: edges, phase error, settling, cycle counts, power."""

import numpy as np


class MeasureError(ValueError):
    """A waveform or a measurement that cannot give a figure."""


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("a trace needs two equal one-dimensional arrays of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a trace holds a value that is not finite")
    # ngspice writes a breakpoint's time more than once, so equal times are allowed
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time runs backwards or stands still through the trace")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated, for rising or falling edges."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    t, v = _check_trace(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges, period):
    """Phase error at each reference edge: the nearest feedback edge minus the reference edge.

    Positive means the feedback edge is late (the oscillator is slow in phase).
    Reference edges with no feedback edge within half a period are dropped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or no feedback edges")
    if period <= 0:
        raise MeasureError("the period must be positive")
    position = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before = fb_edges[position - 1]
    after = fb_edges[position] if fb_edges.size > 1 else before
    nearest = np.where(np.abs(after - ref_edges) < np.abs(ref_edges - before), after, before)
    error = nearest - ref_edges
    keep = np.abs(error) < period / 2
    if not np.any(keep):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return ref_edges[keep], error[keep]


def settle_time(times, errors, band, hold):
    """Time from which the error stays within +-band of its final value until the end.

    The final value is the error at the last edge. The error must have held for at
    least `hold` before the end; otherwise None is returned (not settled in the run).
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < 2 or times.shape != errors.shape:
        raise MeasureError("settling needs two or more phase errors with their times")
    if band <= 0 or hold <= 0:
        raise MeasureError("band and hold must be positive")
    outside = np.nonzero(np.abs(errors - errors[-1]) > band)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= times.size or times[-1] - times[first] < hold:
        return None
    return times[first]


def cycle_counts(edges, windows):
    """Number of edges in each window [windows[k], windows[k+1])."""
    edges = np.asarray(edges, dtype=float)
    windows = np.asarray(windows, dtype=float)
    if windows.size < 2 or np.any(np.diff(windows) <= 0):
        raise MeasureError("windows need two or more increasing boundaries")
    if edges.size == 0:
        raise MeasureError("no edges to count")
    return np.diff(np.searchsorted(edges, windows, side="left"))


def count_error(counts, expected):
    """Largest deviation of any count from the expected one."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no counts")
    return int(np.max(np.abs(counts - expected)))


def centred_windows(edges, boundaries):
    """Shift window boundaries to the middle between two edges at the first boundary.

    Counting edges in windows that start half an edge interval away from any edge keeps a
    count from flipping by one when an edge sits on the boundary.
    """
    edges = np.asarray(edges, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if edges.size < 2 or boundaries.size < 1:
        raise MeasureError("centring needs two edges and a boundary")
    position = np.searchsorted(edges, boundaries[0])
    if position == 0 or position >= edges.size:
        raise MeasureError("the first boundary is not between two edges")
    middle = 0.5 * (edges[position - 1] + edges[position])
    return boundaries + (middle - boundaries[0])


def correction_pct(initial, final, free_final):
    """Share of an initial offset that the loop removed, against the same circuit running free.

    `free_final` is the error at the same edge with the pump never enabled, so a residual
    frequency error of the start cancels; with none it equals `initial`.
    """
    if initial == 0 or not all(np.isfinite([initial, final, free_final])):
        raise MeasureError("the initial offset must be finite and non-zero, and the errors finite")
    return 100.0 * (free_final - final) / initial


def average_power(t, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn from the supply (positive into the circuit)."""
    t, current = _check_trace(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("the power window lies outside the trace")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    iw = np.interp(tw, t, current)
    return vdd * np.trapezoid(iw, tw) / (stop - start)


def frequency(edges):
    """Mean frequency from a run of edges of one polarity."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("frequency needs two edges or more")
    return (edges.size - 1) / (edges[-1] - edges[0])
