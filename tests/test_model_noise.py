"""Known answers of the noise integration and the noise sources."""

import numpy as np
import pytest

from model import linear, noise
from model.params import BOLTZMANN, Element, Filter, LoopParameters, ModelError

F0 = 4e9


def loop(icp=200e-6, kvco=150e6, r=12e3, c=25e-12):
    network = Filter((Element("rz", "R", "in", "nz", r), Element("cz", "C", "nz", "vss", c)), output="in")
    return LoopParameters(icp=icp, kvco=kvco, filter=network, temperature=300.0)


def test_white_noise_over_the_band():
    f = noise.grid()
    level = 3e-16
    assert noise.integrate(f, np.full(f.size, level)) == pytest.approx(level * (40e6 - 10e3), rel=1e-3)


def test_one_over_f_squared_over_a_part_of_the_band():
    f = noise.grid()
    level = 1e-6
    value = noise.integrate(f, level / f**2, 1e5, 1e6)
    assert value == pytest.approx(level * (1 / 1e5 - 1 / 1e6), rel=1e-3)


def test_jitter_of_a_flat_phase_noise():
    # L = -120 dBc/Hz over 10 kHz to 40 MHz: sqrt(2 * 1e-12 * 39.99e6) / (2 pi 4 GHz) = 356 fs
    f = noise.grid()
    psd = np.full(f.size, 2 * 1e-12)
    assert noise.jitter(f, psd, F0) == pytest.approx(np.sqrt(2e-12 * 39.99e6) / (2 * np.pi * F0), rel=1e-3)


def test_resistor_noise_through_an_rc():
    # 4kTR of one resistor with a capacitor across it: 4kTR / (1 + (w R C)^2) at the node
    network = Filter((Element("r", "R", "in", "vss", 10e3), Element("c", "C", "in", "vss", 2e-12)), output="in")
    f = np.array([1e6, 7.96e6, 5e7])
    density = np.abs(linear.transimpedance(network, f, "in", "vss")) ** 2 * 4 * BOLTZMANN * 300 / 10e3
    expected = 4 * BOLTZMANN * 300 * 10e3 / (1 + (2 * np.pi * f * 10e3 * 2e-12) ** 2)
    np.testing.assert_allclose(density, expected, rtol=1e-9)


def test_zero_resistor_through_the_loop():
    # in the series R-C filter the resistor's noise voltage reaches vctrl whole:
    # S_phi = 4kTR (Kvco / f)^2 / |1 + G|^2
    params = loop()
    f = np.array([1e5, 1e6, 1e7])
    rz = params.filter.resistors()[0]
    got = noise.resistor(params, f, rz)
    g = linear.open_loop(params, f)
    expected = 4 * BOLTZMANN * 300 * rz.value * (params.kvco / f) ** 2 / np.abs(1 + g) ** 2
    np.testing.assert_allclose(got, expected, rtol=1e-9)


def test_in_band_reference_noise_is_multiplied_by_n_squared():
    params = loop()
    f = np.array([1e4])
    profile = noise.crystal(f, -150.0, -300.0, 1e3)
    assert noise.reference(params, f, profile)[0] == pytest.approx(2e-15 * 32**2, rel=0.01)


def test_oscillator_noise_is_passed_far_outside_the_loop():
    params = loop()
    f = np.array([1e4, 4e8])
    free = np.array([1.0, 1.0])
    shaped = noise.oscillator(params, f, free)
    assert shaped[0] < 1e-3
    assert shaped[1] == pytest.approx(1.0, rel=0.01)


def test_isf_of_a_linear_tank():
    # h(x) = cos(x) / q_max with stationary white noise gives S = S_i / (2 q_max^2 w^2)
    q_max = 1e-12
    x = 2 * np.pi * np.arange(32) / 32
    f = np.array([1e6])
    free = noise.oscillator_free(f, {"tp": np.cos(x) / q_max}, {"tp": np.full(32, 1e-22)})
    assert free[0] == pytest.approx(1e-22 / (2 * q_max**2 * (2 * np.pi * 1e6) ** 2), rel=1e-9)


def test_flicker_reaches_the_phase_through_the_isf_mean():
    x = 2 * np.pi * np.arange(16) / 16
    f = np.array([1e5])
    even = noise.oscillator_free(f, {"tp": np.cos(x)}, {"tp": np.zeros(16)}, {"tp": np.full(16, 1e-18)})
    offset = noise.oscillator_free(f, {"tp": 0.1 + np.cos(x)}, {"tp": np.zeros(16)}, {"tp": np.full(16, 1e-18)})
    assert even[0] == pytest.approx(0.0, abs=1e-40)
    assert offset[0] == pytest.approx(0.01 * 1e-18 / 1e5 / (2 * np.pi * 1e5) ** 2, rel=1e-9)


def test_edge_jitter_sampled_at_the_reference_rate():
    # 100 fs on every fb edge, in band: S_phi = N^2 * 2 (2 pi f_ref sigma)^2 / f_ref
    params = loop()
    got = noise.edge_jitter(params, np.array([1e4]), 100e-15)[0]
    expected = 32**2 * 2 * (2 * np.pi * 125e6 * 100e-15) ** 2 / 125e6
    assert got == pytest.approx(expected, rel=0.01)


def test_pump_noise_scales_with_its_on_time():
    params = loop()
    f = np.array([1e5])
    full = noise.pump(params, f, np.array([1e-22]), 1.0)
    part = noise.pump(params, f, np.array([1e-22]), 0.025)
    assert part[0] == pytest.approx(0.025 * full[0])


@pytest.mark.parametrize("first, second", [(1e-16, 4e-16), (4e-16, 1e-16)])
def test_shares_follow_each_source_in_either_order(first, second):
    f = noise.grid()
    sources = {"a": np.full(f.size, first), "b": np.full(f.size, second)}
    total, shares = noise.budget(f, sources, F0)
    assert shares["a"] == pytest.approx(100 * first / (first + second))
    assert shares["b"] == pytest.approx(100 * second / (first + second))
    assert total == pytest.approx(np.sqrt((first + second) * (40e6 - 10e3)) / (2 * np.pi * F0), rel=1e-3)


@pytest.mark.parametrize("f, psd", [
    ([1e4, 1e5], [1.0]),
    ([1e4, 1e5], [1.0, float("nan")]),
    ([1e5, 1e4], [1.0, 1.0]),
    ([1e4, 1e5], [1.0, -1.0]),
    ([1e4], [1.0]),
])
def test_garbled_spectra_fail(f, psd):
    with pytest.raises(ModelError):
        noise.integrate(np.array(f), np.array(psd), 1e4, 1e5)


def test_a_band_outside_the_spectrum_fails():
    f = np.logspace(5, 7, 50)
    with pytest.raises(ModelError):
        noise.integrate(f, np.ones(50))


def test_oscillator_noise_needs_every_node():
    with pytest.raises(ModelError):
        noise.oscillator_free(np.array([1e6]), {"tp": np.ones(8)}, {"tn": np.ones(8)})
    with pytest.raises(ModelError):
        noise.oscillator_free(np.array([1e6]), {"tp": np.ones(8)}, {"tp": np.ones(7)})


def test_a_pump_on_time_outside_the_cycle_fails():
    with pytest.raises(ModelError):
        noise.pump(loop(), np.array([1e5]), np.array([1e-22]), 1.5)
