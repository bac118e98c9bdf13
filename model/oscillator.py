"""Oscillator figures from simulated waveforms: impulse sensitivity, band choice, lock voltage."""

import numpy as np

from .params import ModelError


def kick_response(crossings, kicks, charges, before=4, settle=6, after=5):
    """Phase of each kick in its cycle (rad) and the phase shift per coulomb it left (rad/C).

    `crossings` are the rising zero crossings of the differential tank voltage. Around each
    kick, one quadratic in the crossing index with a step at the kick is fitted through the
    `before` crossings ahead of it and `after` crossings starting `settle` cycles later, so a
    slow drift of the frequency drops out and the step is the shift. A kick that advances the
    crossings gives a positive shift.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if crossings.ndim != 1 or crossings.size < before + settle + after + 1:
        raise ModelError("too few oscillator crossings for the kick response")
    if kicks.shape != charges.shape or kicks.size == 0 or np.any(charges == 0):
        raise ModelError("every kick needs its time and a non-zero charge")
    if np.any(np.diff(crossings) <= 0) or not np.all(np.isfinite(crossings)):
        raise ModelError("crossings must be finite and rising")
    phases = []
    shifts = []
    for time, charge in zip(kicks, charges):
        first = int(np.searchsorted(crossings, time))
        if first < before or first + settle + after > crossings.size:
            raise ModelError(f"the kick at {time:.4e} s lacks crossings before or after it")
        index = np.concatenate((np.arange(first - before, first), np.arange(first + settle, first + settle + after)))
        n = (index - first).astype(float)
        design = np.column_stack((np.ones(n.size), n, n**2, (n >= 0).astype(float)))
        (offset, period, curve, late), *_ = np.linalg.lstsq(design, crossings[index], rcond=None)
        if not period > 0:
            raise ModelError("the oscillator period around a kick is not positive")
        last = offset - period + curve
        phases.append(2 * np.pi * ((time - last) / period % 1.0))
        shifts.append(-2 * np.pi * late / period / charge)
    return np.array(phases), np.array(shifts)


def resample(phases, values, points):
    """Periodic linear interpolation of scattered samples onto `points` equal phases from 0."""
    phases = np.asarray(phases, dtype=float) % (2 * np.pi)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 4 or not np.all(np.isfinite(values)):
        raise ModelError("four finite samples or more are needed to resample over a cycle")
    order = np.argsort(phases)
    grid = 2 * np.pi * np.arange(points) / points
    return np.interp(grid, phases[order], values[order], period=2 * np.pi)


def nearest_band(frequencies, target):
    """Index of the band whose frequency lies nearest the target; a tie keeps the lower index."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise ModelError("the band curve needs one finite frequency a band")
    return int(np.argmin(np.abs(frequencies - target)))


def secant_step(points, target, slope_guess, low, high):
    """Next control voltage toward the target frequency from the two points nearest it."""
    if not points:
        raise ModelError("a secant step needs a point")
    ordered = sorted(points, key=lambda point: abs(point[1] - target))
    slope = slope_guess
    if len(ordered) >= 2:
        (v0, f0), (v1, f1) = ordered[:2]
        if v1 != v0 and (f1 - f0) / (v1 - v0) > 0:
            slope = (f1 - f0) / (v1 - v0)
    if not slope > 0:
        raise ModelError("the oscillator gain must be positive for the secant")
    v0, f0 = ordered[0]
    return float(np.clip(v0 + (target - f0) / slope, low, high))


def local_slope(points, at):
    """Slope df/dv from the two points that straddle `at`, else from the two nearest it."""
    ordered = sorted(points)
    if len(ordered) < 2:
        raise ModelError("a slope needs two points")
    volts = np.array([v for v, _ in ordered])
    freqs = np.array([f for _, f in ordered])
    if np.any(np.diff(volts) <= 0):
        raise ModelError("two points share one control voltage")
    k = int(np.clip(np.searchsorted(volts, at), 1, volts.size - 1))
    return float((freqs[k] - freqs[k - 1]) / (volts[k] - volts[k - 1]))
