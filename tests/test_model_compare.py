"""Known answers of the comparison between the event-driven loop and a measured step response."""

import numpy as np
import pytest

from model import compare
from model.events import LoopParams
from model.params import ModelError

F_OUT = 4.0e9
KVCO = 164e6
T_REF = 8e-9


def params(**changes):
    bands = np.linspace(4.52e9, 3.65e9, 16)
    values = dict(
        icp=260e-6, rz=14.65e3, cz=27.2e-12, cp=0.33e-12, r3=12e3, c3=0.7e-12,
        vdd=1.8, vmid=0.9, vlo=0.7, vhi=1.1, cal_tau=0.5e-6,
        bands=bands - bands[8] + F_OUT + 5e6,
        tuning=[(-0.9, -KVCO * 0.9), (0.9, KVCO * 0.9)],
        reset_pulse=200e-12, bank_tau=250e-9, bank_offset=-30e6,
    )
    values.update(changes)
    return LoopParams(**values)


def test_lock_voltage_of_a_straight_tuning():
    # band 8 sits 5 MHz above 4 GHz at vmid, so lock is 5 MHz / 164 MHz/V below vmid
    assert compare.lock_voltage(params(), 8) == pytest.approx(0.9 - 5e6 / KVCO, abs=1e-6)


def test_the_model_against_itself_agrees():
    p = params()
    vctrl = compare.lock_voltage(p, 8)
    errors = compare.trajectory(p, 8, vctrl, 1e-9, 200)
    times = T_REF * np.arange(200)
    assert compare.step_error(p, times, errors + 3e-12, 1e-9) < 0.5


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_a_slower_or_faster_loop_shows_its_gap(scale):
    # the same step through a loop with the pump scaled: the gap is the largest difference of the two
    p = params()
    other = params(icp=260e-6 * scale)
    vctrl = compare.lock_voltage(p, 8)
    measured = compare.trajectory(other, 8, vctrl, 1e-9, 300)
    expected = compare.trajectory(p, 8, vctrl, measured[0] - measured[-1], 300)
    gap = 100 * np.max(np.abs(expected - (measured - measured[-1]))) / 1e-9
    got = compare.step_error(p, T_REF * np.arange(300), measured, 1e-9)
    assert got == pytest.approx(gap, rel=1e-6)
    assert got > 2


def test_the_step_sign_does_not_change_the_percentage():
    p = params()
    vctrl = compare.lock_voltage(p, 8)
    errors = compare.trajectory(params(icp=300e-6), 8, vctrl, -1e-9, 200)
    times = T_REF * np.arange(200)
    assert compare.step_error(p, times, errors, -1e-9) == pytest.approx(compare.step_error(p, times, errors, 1e-9))


def test_a_charge_table_keeps_the_static_error():
    # the table crosses zero at +6 ps, so the model settles there itself and nothing is taken off
    table = [(x, 260e-6 * (x - 6e-12)) for x in (-2e-9, -30e-12, 0.0, 30e-12, 2e-9)]
    p = params(charge=table)
    vctrl = compare.lock_voltage(p, 8)
    errors = compare.trajectory(p, 8, vctrl, 1e-9, 200)
    times = T_REF * np.arange(200)
    assert compare.step_error(p, times, errors, 1e-9) < 0.1
    assert compare.step_error(p, times, errors - 6e-12, 1e-9) == pytest.approx(0.6, abs=0.1)


@pytest.mark.parametrize("times, errors, step", [
    (np.arange(2) * T_REF, np.zeros(2), 1e-9),
    (np.arange(5) * T_REF, np.array([1e-9, 0, float("nan"), 0, 0]), 1e-9),
    (np.arange(5) * T_REF, np.zeros(5), 0.0),
    (np.arange(5) * T_REF * 1.5, np.zeros(5), 1e-9),
    (np.arange(5) * T_REF, np.zeros(4), 1e-9),
])
def test_a_garbled_response_fails(times, errors, step):
    with pytest.raises(ModelError):
        compare.step_error(params(), times, errors, step)
