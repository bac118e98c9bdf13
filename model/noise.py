"""Noise sources shaped by the closed loop, integrated to jitter.

Every spectrum here is one-sided phase noise S_phi(f) in rad^2/Hz at the 4 GHz output,
which is twice the single-sideband L(f).
"""

import numpy as np

from . import linear
from .params import BOLTZMANN, ModelError

BAND = (10e3, 40e6)


def grid(low=BAND[0], high=BAND[1], points=2001):
    return np.logspace(np.log10(low), np.log10(high), points)


def _checked(f, psd):
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.size < 2 or psd.shape != f.shape:
        raise ModelError("a spectrum needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise ModelError("a spectrum holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("frequencies must be positive and rising")
    if np.any(psd < 0):
        raise ModelError("a noise density is negative")
    return f, psd


def integrate(f, psd, low=BAND[0], high=BAND[1]):
    """Integral of the density over [low, high], trapezoidal on a log axis."""
    f, psd = _checked(f, psd)
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9) or low >= high:
        raise ModelError(f"the band {low:g} to {high:g} Hz is not inside the spectrum")
    inside = (f > low) & (f < high)
    x = np.concatenate(([low], f[inside], [high]))
    y = np.exp(np.interp(np.log(x), np.log(f), np.log(np.maximum(psd, 1e-300))))
    return float(np.trapezoid(y * x, np.log(x)))


def jitter(f, psd, f0, low=BAND[0], high=BAND[1]):
    """rms jitter in seconds: sqrt(2 * integral of L(f)) / (2 pi f0), with L = S_phi / 2."""
    if not f0 > 0:
        raise ModelError("the carrier frequency must be positive")
    return np.sqrt(integrate(f, psd, low, high)) / (2 * np.pi * f0)


# free-running oscillator

def oscillator_free(f, isf, white, flicker=None):
    """Phase noise of the free-running oscillator from its impulse sensitivity.

    isf[node] holds h(x) in rad/C at equally spaced phases of one cycle, white[node] the
    device noise current density into that node (A^2/Hz) at the same phases, and
    flicker[node] the coefficient K(x) of a K/f part. A white source gives
    <h^2 S> / (2 pi f)^2; a flicker source reaches the phase through the cycle mean of
    h * sqrt(K), which gives the 1/f^3 part.
    """
    f = np.asarray(f, dtype=float)
    if not isf or set(isf) != set(white) or (flicker is not None and set(flicker) != set(isf)):
        raise ModelError("every node needs its sensitivity and its noise")
    diffusion = 0.0
    upconverted = 0.0
    for node, h in isf.items():
        h = np.asarray(h, dtype=float)
        s = np.asarray(white[node], dtype=float)
        if h.ndim != 1 or h.size < 4 or s.shape != h.shape or not np.all(np.isfinite(h * s)) or np.any(s < 0):
            raise ModelError(f"node {node}: sensitivity and noise must be finite, equally long, four phases or more")
        diffusion += np.mean(h**2 * s)
        if flicker is not None:
            k = np.asarray(flicker[node], dtype=float)
            if k.shape != h.shape or np.any(k < 0) or not np.all(np.isfinite(k)):
                raise ModelError(f"node {node}: flicker coefficients must be finite and not negative")
            upconverted += np.mean(h * np.sqrt(k)) ** 2
    omega = 2 * np.pi * f
    return (diffusion + upconverted / f) / omega**2


def amplitude_path(f, hz_per_ampere, current_psd):
    """Phase noise from tail current noise that moves the frequency through the amplitude."""
    f, current_psd = _checked(f, current_psd)
    return hz_per_ampere**2 * current_psd / f**2


# sources shaped by the loop

def oscillator(params, f, free):
    return np.abs(linear.oscillator_transfer(params, f)) ** 2 * free


def pump(params, f, current_psd, duty):
    """Pump output noise current (A^2/Hz, both sources on) for the share of the cycle it is on."""
    if not 0 < duty <= 1:
        raise ModelError(f"pump on-time share {duty!r} must lie in (0, 1]")
    return np.abs(linear.pump_transfer(params, f)) ** 2 * np.asarray(current_psd) * duty


def resistor(params, f, element):
    """4kT/R of one filter resistor, as a current across it, through the filter and the loop."""
    if element.kind != "R":
        raise ModelError(f"{element.name} is not a resistor")
    current = 4 * BOLTZMANN * params.temperature / element.value
    return np.abs(linear.filter_node_transfer(params, f, element.a, element.b)) ** 2 * current


def edge_jitter(params, f, sigma_t):
    """White jitter of sigma_t seconds on every fb or PFD edge, sampled at the reference rate."""
    if not sigma_t >= 0:
        raise ModelError("edge jitter must not be negative")
    per_edge = 2 * (2 * np.pi * params.f_ref * sigma_t) ** 2 / params.f_ref
    return np.abs(linear.reference_transfer(params, f)) ** 2 * per_edge


def crystal(f, floor_dbc, slope_dbc, slope_at):
    """Reference single-sideband profile: a floor plus a 1/f^2 part, as S_phi = 2 L."""
    f = np.asarray(f, dtype=float)
    ssb = 10 ** (floor_dbc / 10) + 10 ** (slope_dbc / 10) * (slope_at / f) ** 2
    return 2 * ssb


def reference(params, f, profile):
    return np.abs(linear.reference_transfer(params, f)) ** 2 * profile


def budget(f, sources, f0):
    """Total jitter (s) and each source's share of the integrated phase variance, in percent."""
    if not sources:
        raise ModelError("no noise source")
    variances = {name: integrate(f, psd) for name, psd in sources.items()}
    total = sum(variances.values())
    if not total > 0:
        raise ModelError("the sources integrate to no noise")
    shares = {name: 100 * value / total for name, value in variances.items()}
    return np.sqrt(total) / (2 * np.pi * f0), shares
