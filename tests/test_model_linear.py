"""Known answers of the linear loop model."""

import numpy as np
import pytest

from model import linear
from model.params import Element, Filter, LoopParameters, ModelError


def second_order(icp=150e-6, kvco=120e6, r=9e3, c=40e-12, n=32):
    network = Filter((Element("r", "R", "in", "z", r), Element("c", "C", "z", "vss", c)), output="in")
    return LoopParameters(icp=icp, kvco=kvco, filter=network, n=n)


def closed_form(icp, kvco, r, c, n):
    """G = -A (1 + j w tau) / w^2 with A = Icp Kvco / (N C)."""
    a = icp * kvco / (n * c)
    tau = r * c
    w2 = 0.5 * (a**2 * tau**2 + np.sqrt(a**4 * tau**4 + 4 * a**2))
    w = np.sqrt(w2)
    return w / (2 * np.pi), np.degrees(np.arctan(w * tau))


@pytest.mark.parametrize("values", [
    dict(icp=150e-6, kvco=120e6, r=9e3, c=40e-12, n=32),
    dict(icp=260e-6, kvco=164e6, r=5e3, c=30e-12, n=32),
    dict(icp=100e-6, kvco=80e6, r=20e3, c=10e-12, n=16),
])
def test_second_order_loop_matches_the_closed_form(values):
    params = second_order(**values)
    fc, margin = closed_form(**values)
    assert linear.crossover(params) == pytest.approx(fc, rel=1e-6)
    assert linear.phase_margin(params) == pytest.approx(margin, abs=1e-4)


def test_bandwidth_follows_icp_rz_kvco():
    # well above the zero the crossover is Icp Rz Kvco / (2 pi N)
    params = second_order(icp=200e-6, kvco=150e6, r=15e3, c=200e-12)
    assert linear.crossover(params) == pytest.approx(200e-6 * 15e3 * 150e6 / (2 * np.pi * 32), rel=0.02)


def test_third_order_filter_gives_its_design_values():
    # the first cut's filter with its stated loads: 2.00 MHz and 62.1 degrees at 200 uA, 145 MHz/V
    elements = (
        Element("rz", "R", "in", "nz", 14.65e3), Element("cz", "C", "nz", "vss", 27.2e-12),
        Element("cp", "C", "in", "vss", 0.39e-12), Element("r3", "R", "in", "vctrl", 12e3),
        Element("c3", "C", "vctrl", "vss", 0.70e-12),
    )
    params = LoopParameters(icp=200e-6, kvco=145e6, filter=Filter(elements))
    assert linear.crossover(params) / 1e6 == pytest.approx(2.00, abs=0.01)
    assert linear.phase_margin(params) == pytest.approx(62.1, abs=0.2)


def test_a_pole_below_the_crossover_lowers_the_margin():
    base = second_order()
    network = Filter(base.filter.elements + (Element("r3", "R", "in", "v", 10e3), Element("c3", "C", "v", "vss", 5e-12)),
                     output="v")
    slowed = LoopParameters(icp=base.icp, kvco=base.kvco, filter=network)
    assert linear.phase_margin(slowed) < linear.phase_margin(base) - 5


def test_transimpedance_of_a_divider_network():
    # 1 A into a node of two resistors to ground, read across the lower one
    network = Filter((Element("a", "R", "in", "mid", 3e3), Element("b", "R", "mid", "vss", 1e3)), output="mid")
    z = linear.transimpedance(network, [1e3], "in")
    assert z[0] == pytest.approx(1e3)
    z = linear.transimpedance(network, [1e3], "in", to="in")
    assert z[0] == pytest.approx(4e3)


@pytest.mark.parametrize("bad", [
    lambda: Element("r", "R", "a", "b", -1.0),
    lambda: Element("r", "R", "a", "b", float("nan")),
    lambda: Element("r", "L", "a", "b", 1.0),
    lambda: Element("r", "R", "a", "a", 1.0),
    lambda: Filter(()),
    lambda: Filter((Element("r", "R", "in", "vss", 1.0),)),
    lambda: LoopParameters(icp=0.0, kvco=1e8, filter=second_order().filter),
    lambda: LoopParameters(icp=1e-4, kvco=float("inf"), filter=second_order().filter),
])
def test_garbled_parameters_fail(bad):
    with pytest.raises(ModelError):
        bad()


def test_a_loop_that_never_crosses_unity_fails():
    params = second_order(icp=1e-12)
    with pytest.raises(ModelError):
        linear.crossover(params)


def test_a_floating_node_fails():
    network = Filter((Element("c", "C", "in", "vss", 1e-12), Element("r", "R", "x", "y", 1e3)), output="in")
    params = LoopParameters(icp=1e-4, kvco=1e8, filter=network)
    with pytest.raises(ModelError):
        linear.open_loop(params, [1e6])
