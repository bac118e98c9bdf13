"""Known answers of the model bench's readings: filter cell, band choice, secant, kick response."""

import numpy as np
import pytest

from arbona.model import filter_cell, spice_number
from model import oscillator
from model.params import ModelError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_filter_cell_reads_kit_devices_and_wire_capacitors():
    elements = filter_cell((CASES / "model_filter.spice").read_text())
    found = {name: (kind, a, b, model, value) for name, kind, a, b, model, value in elements}
    assert found["xrz"] == ("R", "in", "nz", "sky130_fd_pr__res_high_po", {"w": "1.41", "l": "62.4"})
    assert found["xcz1"][:3] == ("C", "nz", "vss")
    assert found["xcz1"][4] == {"w": "29.15", "l": "29.15"}
    assert found["xr3"][1:3] == ("in", "vctrl")
    assert found["cw_in"] == ("C", "in", "vss", None, pytest.approx(10e-15))
    assert found["cw_vctrl"][4] == pytest.approx(15e-15)


def test_filter_cell_refuses_a_transistor_and_a_missing_cell():
    with pytest.raises(ModelError):
        filter_cell((CASES / "model_filter_garbled.spice").read_text())
    with pytest.raises(ModelError):
        filter_cell("* no filter here\n.subckt other a b\n.ends other\n")


@pytest.mark.parametrize("text, value", [("14.65k", 14.65e3), ("10f", 10e-15), ("2n", 2e-9), ("1meg", 1e6),
                                         ("0.33pF", 0.33e-12), ("5", 5.0), ("1e-3", 1e-3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k10", "1.2.3", "abc"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ModelError):
        spice_number(text)


@pytest.mark.parametrize("frequencies, band", [
    ([4.05e9, 3.99e9, 3.93e9], 1),
    ([3.93e9, 3.99e9, 4.05e9], 1),
    ([4.02e9, 3.97e9], 0),
    ([3.97e9, 4.02e9], 1),
])
def test_nearest_band_in_either_order(frequencies, band):
    assert oscillator.nearest_band(frequencies, 4e9) == band


def test_nearest_band_refuses_a_garbled_curve():
    with pytest.raises(ModelError):
        oscillator.nearest_band([4e9, float("nan")], 4e9)
    with pytest.raises(ModelError):
        oscillator.nearest_band([], 4e9)


def test_secant_lands_on_a_straight_line_in_one_step():
    line = lambda v: 3.9e9 + 160e6 * v
    points = [(0.4, line(0.4)), (1.4, line(1.4))]
    v = oscillator.secant_step(points, 4e9, 100e6, 0.1, 1.7)
    assert line(v) == pytest.approx(4e9, rel=1e-12)
    assert oscillator.secant_step(points[::-1], 4e9, 100e6, 0.1, 1.7) == pytest.approx(v)


def test_secant_refuses_a_falling_gain():
    with pytest.raises(ModelError):
        oscillator.secant_step([(0.5, 4.1e9)], 4e9, -1e8, 0.1, 1.7)


@pytest.mark.parametrize("points", [
    [(0.4, 3.90e9), (0.7, 3.95e9), (0.9, 4.00e9), (1.1, 4.03e9)],
    [(1.1, 4.03e9), (0.9, 4.00e9), (0.7, 3.95e9), (0.4, 3.90e9)],
])
def test_local_slope_takes_the_straddling_pair(points):
    assert oscillator.local_slope(points, 0.95) == pytest.approx(0.03e9 / 0.2)
    assert oscillator.local_slope(points, 0.8) == pytest.approx(0.05e9 / 0.2)


def synthetic_crossings(h0, charge, kicks, period=250e-12, count=700, drift=0.0):
    """Rising crossings of a tank whose phase jumps h0 cos(x) q at each kick, with a slow frequency drift."""
    index = np.arange(count)
    crossings = 1e-12 + index * period * (1 + drift * index)
    for time in kicks:
        x = 2 * np.pi * (((time - 1e-12) / period) % 1.0)
        crossings[crossings > time] -= h0 * np.cos(x) * charge / (2 * np.pi) * period
    return crossings


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_kick_response_recovers_a_known_sensitivity(sign):
    period, charge = 250e-12, 20e-15
    kicks = np.array([20 * period + k * 12 * period + (k / 24) * period + 3e-12 for k in range(24)])
    crossings = synthetic_crossings(sign * 5e9, charge, kicks, period)
    phases, shifts = oscillator.kick_response(crossings, kicks, np.full(kicks.size, charge))
    np.testing.assert_allclose(shifts, sign * 5e9 * np.cos(phases), atol=5e9 * 2e-3)
    resampled = oscillator.resample(phases, shifts, 16)
    np.testing.assert_allclose(resampled, sign * 5e9 * np.cos(2 * np.pi * np.arange(16) / 16), atol=5e9 * 0.03)


def test_kick_response_ignores_a_slow_drift():
    period, charge = 250e-12, 20e-15
    kicks = np.array([20 * period + k * 12 * period + (k / 24) * period for k in range(24)])
    crossings = synthetic_crossings(0.0, charge, kicks, period, drift=1e-7)
    _, shifts = oscillator.kick_response(crossings, kicks, np.full(kicks.size, charge))
    assert np.max(np.abs(shifts)) < 5e9 * 0.01


def test_kick_response_recovers_a_known_sensitivity_at_the_bench_spacing():
    from arbona.model import KICK_FIT, KICK_SPACING
    period, charge = 250e-12, 20e-15
    kicks = np.array([10 * period + k * KICK_SPACING * period + (k / 20) * period + 3e-12 for k in range(20)])
    crossings = synthetic_crossings(5e9, charge, kicks, period, count=260)
    phases, shifts = oscillator.kick_response(crossings, kicks, np.full(kicks.size, charge), **KICK_FIT)
    np.testing.assert_allclose(shifts, 5e9 * np.cos(phases), atol=5e9 * 2e-3)
    drifting = synthetic_crossings(0.0, charge, kicks, period, count=260, drift=1e-7)
    _, shifts = oscillator.kick_response(drifting, kicks, np.full(kicks.size, charge), **KICK_FIT)
    assert np.max(np.abs(shifts)) < 5e9 * 0.01


def test_kick_response_refuses_a_kick_at_the_end():
    period = 250e-12
    crossings = synthetic_crossings(0.0, 1e-15, [], period, count=100)
    with pytest.raises(ModelError):
        oscillator.kick_response(crossings, np.array([98 * period]), np.array([1e-15]))
    with pytest.raises(ModelError):
        oscillator.kick_response(crossings, np.array([50 * period]), np.array([0.0]))


def filter_network(extra=()):
    from model.params import Element, Filter
    elements = (
        Element("xrz", "R", "in", "nz", 14e3), Element("xcz1", "C", "nz", "vss", 13e-12),
        Element("xcz2", "C", "nz", "vss", 14e-12), Element("xcp", "C", "in", "vss", 0.3e-12),
        Element("cw_in", "C", "in", "vss", 10e-15), Element("xr3", "R", "in", "vctrl", 12e3),
        Element("xc3", "C", "vctrl", "vss", 0.4e-12), Element("load_vctrl", "C", "vctrl", "vss", 0.8e-12),
    ) + tuple(extra)
    return Filter(elements)


def event_params(network):
    from arbona.model import loop_params
    bands = np.linspace(4.52e9, 3.65e9, 16)
    points = [(0.4, 3.91e9), (0.7, 3.95e9), (0.9, 3.99e9), (1.1, 4.02e9), (1.4, 4.06e9)]
    return loop_params(network, 260e-6, 1.8, (0.7, 0.9, 1.1), bands, points, 3.99e9, 250e-12, 7e3)


def test_loop_params_sum_the_filter_into_its_five_elements():
    p = event_params(filter_network())
    assert (p.rz, p.cz, p.cp, p.r3, p.c3) == pytest.approx((14e3, 27e-12, 0.31e-12, 12e3, 1.2e-12))
    assert p.cal_tau == pytest.approx(27e-12 * (14e3 + 7e3))
    assert p.tuning[0] == pytest.approx((0.4 - 0.9, 3.91e9 - 3.99e9))
    assert p.tuning[2] == pytest.approx((0.0, 0.0))


def test_loop_params_refuse_a_filter_of_another_shape():
    from model.params import Element
    with pytest.raises(ModelError):
        event_params(filter_network((Element("xr4", "R", "vctrl", "out", 1e3), Element("xc4", "C", "out", "vss", 1e-12))))
    with pytest.raises(ModelError):
        event_params(filter_network((Element("xrx", "R", "nz", "vss", 1e6),)))


@pytest.mark.parametrize("zero, runs", [(15e-12, 1), (25e-12, 2), (41e-12, 2), (-70e-12, 2), (200e-12, 2)])
def test_pump_gain_runs_only_the_pair_about_zero(monkeypatch, zero, runs):
    from arbona import model, pump

    def charge(x):
        return 250e-6 * (x - zero) - (5e-15 if x > 100e-12 else 0.0)

    calls = []

    def curves(corner, tank_cm, levels, offsets, folder, name):
        calls.append(list(offsets))
        return {"vmid": np.array([charge(x) for x in offsets])}

    monkeypatch.setattr(pump, "charge_curves", curves)
    corner = type("Corner", (), {"vdd": 1.8, "folder": CASES})()
    grid = sorted(pump.OFFSETS)
    whole = pump.lock_slope(grid, [charge(x) for x in grid])
    assert model.pump_gain(corner) == pytest.approx(whole)
    assert len(calls) == runs
