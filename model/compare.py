"""The event-driven loop against a measured phase-step response."""

import numpy as np

from . import events
from .params import ModelError


def lock_voltage(params, band):
    """vctrl at which the band runs at N times the reference, by bisection between the rails."""
    oscillator = events.Oscillator(params)
    target = params.n * params.f_ref
    low, high = 0.0, params.vdd
    if not oscillator.frequency(band, low) <= target <= oscillator.frequency(band, high):
        raise ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz between the rails")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if oscillator.frequency(band, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def trajectory(params, band, vctrl, first_error, cycles):
    """Phase error (fb minus ref, s) at each reference edge of the event-driven loop, started in lock with an offset."""
    loop = events.Loop(params, band=band, vctrl=vctrl, phase=first_error)
    return np.array([loop.step(band, band, 0, 1, 0).phase_error for _ in range(cycles)])


def static_error(params, errors):
    """The part of a measured response that the model does not carry: its last error, unless a charge table gives the model its own."""
    return errors[-1] if params.charge is None else 0.0


def step_error(params, times, errors, step, band=None):
    """Largest gap between the model and a measured step response, in percent of the step.

    `times` are the reference edges after the step (s, from the step), `errors` the measured
    phase errors there (fb minus ref) and `step` the phase step (s, signed). With a single pump
    current the model's loop has no offset of its own, so the measured static error, taken as
    the last error of a settled run, is removed first and the model starts in lock at the
    measured first error less that offset. A measured charge table carries the pump's own
    offset, and then both are compared as they are.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.size < 3 or times.shape != errors.shape:
        raise ModelError("a step response needs three or more edges with their errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ModelError("the step response holds a value that is not finite")
    if not np.isfinite(step) or step == 0:
        raise ModelError("the step must be finite and non-zero")
    index = np.rint((times - times[0]) * params.f_ref).astype(int)
    if np.any(np.diff(index) <= 0) or np.max(np.abs((times - times[0]) * params.f_ref - index)) > 0.1:
        raise ModelError("the edges are not one reference period apart")
    if band is None:
        band = int(np.argmin(np.abs(np.asarray(params.bands) - params.n * params.f_ref)))
    vctrl = lock_voltage(params, band)
    measured = errors - static_error(params, errors)
    model = trajectory(params, band, vctrl, measured[0], int(index[-1]) + 1)[index]
    return float(100 * np.max(np.abs(model - measured)) / abs(step))
