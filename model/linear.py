"""Phase-domain linear loop: filter network, open loop, crossover and margin, noise transfers."""

import numpy as np

from .params import ModelError


def admittance(network, f):
    """Nodal admittance matrices of the network at each frequency, shape (len(f), n, n)."""
    nodes = network.nodes()
    index = {node: k for k, node in enumerate(nodes)}
    s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    y = np.zeros((s.size, len(nodes), len(nodes)), dtype=complex)
    for element in network.elements:
        g = np.full(s.size, 1 / element.value, dtype=complex) if element.kind == "R" else s * element.value
        a = index.get(element.a)
        b = index.get(element.b)
        if a is not None:
            y[:, a, a] += g
        if b is not None:
            y[:, b, b] += g
        if a is not None and b is not None:
            y[:, a, b] -= g
            y[:, b, a] -= g
    return y, index


def transimpedance(network, f, into, out_from=None, to=None):
    """Voltage at `to` (default the output) per ampere pushed into node `into` and out of `out_from`."""
    y, index = admittance(network, f)
    to = network.output if to is None else to
    drive = np.zeros(len(index), dtype=complex)
    for node, sign in ((into, 1.0), (out_from, -1.0)):
        if node is None or node == network.ground:
            continue
        if node not in index:
            raise ModelError(f"node {node} is not in the filter")
        drive[index[node]] += sign
    try:
        voltages = np.linalg.solve(y, np.broadcast_to(drive, (y.shape[0], drive.size))[..., None])[..., 0]
    except np.linalg.LinAlgError as exc:
        raise ModelError("the filter network has a floating node") from exc
    return voltages[:, index[to]]


def filter_impedance(params, f):
    """vctrl per ampere of pump current."""
    return transimpedance(params.filter, f, params.filter.source)


def open_loop(params, f):
    """Loop gain G = Icp/(2 pi) * Z * 2 pi Kvco / s / N."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return params.icp * filter_impedance(params, f) * params.kvco / (2j * np.pi * f * params.n)


def crossover(params, low=1e3, high=1e9, points=4000):
    """Unity-gain frequency of the open loop; the loop must cross exactly once in [low, high]."""
    f = np.logspace(np.log10(low), np.log10(high), points)
    magnitude = np.log(np.abs(open_loop(params, f)))
    change = np.nonzero(np.diff(np.sign(magnitude)) != 0)[0]
    if change.size != 1:
        raise ModelError(f"the open loop crosses unity {change.size} times between {low:g} and {high:g} Hz")
    k = change[0]
    lo, hi = np.log(f[k]), np.log(f[k + 1])
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if np.log(np.abs(open_loop(params, np.exp(mid))[0])) > 0:
            lo = mid
        else:
            hi = mid
    return float(np.exp(0.5 * (lo + hi)))


def phase_margin(params, fc=None):
    """180 degrees plus the open loop's phase at the crossover, phase taken in (-360, 0]."""
    fc = crossover(params) if fc is None else fc
    phase = np.degrees(np.angle(open_loop(params, fc)[0]))
    if phase > 0:
        phase -= 360.0
    return float(180.0 + phase)


def closed_loop(params, f):
    """G/(1+G) and 1/(1+G)."""
    g = open_loop(params, f)
    return g / (1 + g), 1 / (1 + g)


def reference_transfer(params, f):
    """Output phase per radian of phase at the PFD input (reference, divider, PFD)."""
    low, _ = closed_loop(params, f)
    return params.n * low


def pump_transfer(params, f):
    """Output phase per ampere of pump noise current."""
    return 2 * np.pi / params.icp * reference_transfer(params, f)


def oscillator_transfer(params, f):
    """Output phase per radian of free-running oscillator phase."""
    _, high = closed_loop(params, f)
    return high


def filter_node_transfer(params, f, a, b):
    """Output phase per ampere of noise current pushed into node a and out of node b of the filter."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    z = transimpedance(params.filter, f, a, b)
    return z * params.kvco / (1j * f) * oscillator_transfer(params, f)
