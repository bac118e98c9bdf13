"""Known-answer tests of the pump bench's measurements."""

import numpy as np
import pytest

from arbona import measure
from arbona.pump import (LEVEL_NAMES, OFFSETS, charge_slope, crossover, is_sample, level_values, lock_slope,
                         offsets_wanted, open_loop, spur_dbc, tone_amplitude, worst_phase_error, worst_spur,
                         zero_crossing)

F_REF = 125e6
PS = 1e-12


def charge_line(offsets, zero, gain=260e-6, bow=0.0):
    """Charge per cycle of a pump with effective current `gain` whose charge is zero at `zero`."""
    offsets = np.asarray(offsets, dtype=float)
    return gain * (offsets - zero) + bow * offsets ** 2 / PS * 1e-6


# zero-charge point

@pytest.mark.parametrize("zero", [15 * PS, -27 * PS, 33.3 * PS])
def test_zero_crossing_finds_the_known_offset(zero):
    offsets = np.array([-40, -20, 0, 20, 40]) * PS
    assert zero_crossing(offsets, charge_line(offsets, zero)) == pytest.approx(zero, abs=0.01 * PS)


def test_zero_crossing_takes_the_offsets_in_any_order():
    offsets = np.array([40, -20, 0, -40, 20]) * PS
    assert zero_crossing(offsets, charge_line(offsets, 12 * PS)) == pytest.approx(12 * PS, abs=0.01 * PS)


def test_zero_crossing_interpolates_between_the_bracketing_pair_only():
    offsets = np.array([-40, -20, 0, 20, 40]) * PS
    charges = np.array([-30.0, -10.0, -4.0, 4.0, 30.0]) * 1e-15
    assert zero_crossing(offsets, charges) == pytest.approx(10 * PS, abs=0.01 * PS)


def test_zero_crossing_on_a_sample():
    offsets = np.array([-20, 0, 20]) * PS
    assert zero_crossing(offsets, np.array([-5e-15, 0.0, 5e-15])) == 0.0


@pytest.mark.parametrize("offsets, charges", [
    ([-20, 0, 20], [1.0, 2.0, 3.0]),
    ([-20, 0, 20], [-3.0, -2.0, -1.0]),
    ([-20, 0, 20, 40], [-1.0, 1.0, -1.0, 1.0]),
    ([-20, 0, 0], [-1.0, 0.5, 1.0]),
    ([-20, 0, 20], [-1.0, float("nan"), 1.0]),
    ([-20, 0], [-1.0, 0.5, 1.0]),
    ([0], [0.0]),
])
def test_zero_crossing_refuses_a_curve_with_no_single_crossing(offsets, charges):
    with pytest.raises(measure.MeasureError):
        zero_crossing(np.array(offsets) * PS, np.array(charges) * 1e-15)


# bracketing the zero

# The bowed test curves cross zero a second time beyond 320 ps, so the reference zero is taken on the inner points.
INNER = np.array([x for x in OFFSETS if abs(x) <= 320 * PS])

def bracketed(zero, bow=0.0, start=(-20, 20)):
    """Offsets run, step by step from `start`, until offsets_wanted asks for no more."""
    offsets = list(np.array(start) * PS)
    for _ in range(len(OFFSETS)):
        wanted = offsets_wanted(offsets, charge_line(offsets, zero, bow=bow))
        if not wanted:
            return offsets
        offsets += wanted
    raise AssertionError("no bracket")


@pytest.mark.parametrize("zero, bow, added", [
    (15.25, 0.2, [0]), (-9.35, 0.2, [0]), (33.45, 0.2, [40]), (-27, 0.2, [-40]), (55.8, 0.2, [40, 80]),
    (150, 0.0, [80, 160]), (18, 0.0, [0, 40]), (37, 0.0, [40, 80]), (-300, 0.0, [-320, -160]),
])
def test_the_zero_is_bracketed_by_neighbours_on_the_grid(zero, bow, added):
    offsets = bracketed(zero * PS, bow=bow)
    assert sorted(np.round(np.array(offsets[2:]) / PS)) == sorted(added)
    charges = charge_line(offsets, zero * PS, bow=bow)
    assert zero_crossing(offsets, charges) == pytest.approx(
        zero_crossing(INNER, charge_line(INNER, zero * PS, bow=bow)), abs=1e-6 * PS)


def test_the_bracket_gives_the_zero_of_the_full_grid():
    charges = charge_line(INNER, 41 * PS, bow=0.3)
    offsets = bracketed(41 * PS, bow=0.3)
    assert zero_crossing(offsets, charge_line(offsets, 41 * PS, bow=0.3)) == pytest.approx(
        zero_crossing(INNER, charges), abs=1e-6 * PS)
    assert lock_slope(offsets, charge_line(offsets, 41 * PS, bow=0.3)) == pytest.approx(
        lock_slope(INNER, charges), rel=1e-9)


def test_no_zero_within_the_grid_is_refused():
    with pytest.raises(measure.MeasureError):
        bracketed(2000 * PS)


def test_the_bracket_refuses_swapped_up_and_dn():
    offsets = np.array([-20, 20]) * PS
    with pytest.raises(measure.MeasureError):
        offsets_wanted(offsets, -charge_line(offsets, 50 * PS))


# small-signal gain

def test_charge_slope_gives_the_effective_current():
    offsets = np.array([-40, -20, 0, 20, 40]) * PS
    slope = charge_slope(offsets, charge_line(offsets, 15 * PS, gain=260e-6, bow=0.3))
    assert slope == pytest.approx(260e-6, rel=1e-3)


def test_charge_slope_refuses_swapped_up_and_dn():
    offsets = np.array([-20, 0, 20]) * PS
    with pytest.raises(measure.MeasureError):
        charge_slope(offsets, -charge_line(offsets, 0.0))


@pytest.mark.parametrize("offsets", [[-40, 0, 40], [-20, 0, 0.0], [-20, -20, 0, 20]])
def test_charge_slope_needs_both_samples_about_zero(offsets):
    offsets = np.array(offsets) * PS
    with pytest.raises(measure.MeasureError):
        charge_slope(offsets, charge_line(offsets, 0.0))


def test_lock_slope_is_taken_where_the_charge_crosses_zero():
    # up at 100 uA for late fb, dn at 200 uA for early fb, zero charge at +80 ps
    offsets = np.array([-40, -20, 0, 20, 40, 80, 160, 320]) * PS
    charges = np.where(offsets > 0, 100e-6 * offsets, 200e-6 * offsets) - 8e-15
    assert lock_slope(offsets, charges) == pytest.approx(100e-6, rel=1e-6)
    assert lock_slope(offsets[::-1], charges[::-1]) == pytest.approx(100e-6, rel=1e-6)
    charges = np.where(offsets > 0, 200e-6 * offsets, 100e-6 * offsets) + 2e-15
    assert lock_slope(offsets, charges) == pytest.approx(100e-6, rel=1e-6)


def test_lock_slope_refuses_swapped_up_and_dn_or_no_crossing():
    offsets = np.array([-20, 0, 20]) * PS
    with pytest.raises(measure.MeasureError):
        lock_slope(offsets, -charge_line(offsets, 5 * PS))
    with pytest.raises(measure.MeasureError):
        lock_slope(offsets, charge_line(offsets, 50 * PS))


# ripple at the reference frequency

def ripple_trace(amplitude, phase=0.3, cycles=9, drift=2e-3, seed=1):
    """Tone at F_REF with a second harmonic, a DC level and a linear drift, sampled unevenly."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 100e-12, int(cycles / F_REF / 40e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= cycles / F_REF]
    v = (0.9 + drift * t * F_REF + amplitude * np.cos(2 * np.pi * F_REF * t + phase)
         + 0.7 * amplitude * np.sin(4 * np.pi * F_REF * t))
    return t, v


@pytest.mark.parametrize("amplitude, phase", [(3e-3, 0.3), (0.5e-3, 2.0), (12e-3, -1.2)])
def test_tone_amplitude_reads_the_known_tone_through_drift_and_harmonics(amplitude, phase):
    t, v = ripple_trace(amplitude, phase)
    assert tone_amplitude(t, v, F_REF, 6) == pytest.approx(amplitude, rel=0.01)


def test_tone_amplitude_ignores_a_step_before_the_window():
    t, v = ripple_trace(2e-3)
    v = v + 50e-3 * (t < 2 / F_REF)
    assert tone_amplitude(t, v, F_REF, 6) == pytest.approx(2e-3, rel=0.01)


def test_tone_amplitude_needs_the_whole_window():
    t, v = ripple_trace(2e-3, cycles=4)
    with pytest.raises(measure.MeasureError):
        tone_amplitude(t, v, F_REF, 6)


def test_tone_amplitude_refuses_a_garbled_trace():
    t, v = ripple_trace(2e-3)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        tone_amplitude(t, v, F_REF, 6)


# spur

def test_spur_of_the_known_ripple():
    assert spur_dbc(164e6, 1.5244e-3) == pytest.approx(-60.0, abs=0.01)
    assert spur_dbc(164e6, 2 * 1.5244e-3) == pytest.approx(-60.0 + 6.02, abs=0.01)
    assert spur_dbc(82e6, 1.5244e-3) == pytest.approx(-66.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(164e6, 0.0), (0.0, 1e-3), (-164e6, 1e-3)])
def test_spur_refuses_a_missing_ripple_or_gain(kvco, amplitude):
    with pytest.raises(measure.MeasureError):
        spur_dbc(kvco, amplitude)


# worst of the three levels

def test_worst_phase_error_is_the_largest_magnitude_in_either_order():
    assert worst_phase_error({"low": -30 * PS, "vmid": 10 * PS, "high": 20 * PS}) == pytest.approx(30 * PS)
    assert worst_phase_error({"low": 20 * PS, "vmid": 10 * PS, "high": -30 * PS}) == pytest.approx(30 * PS)
    assert worst_phase_error({"low": 10 * PS, "vmid": 40 * PS, "high": -30 * PS}) == pytest.approx(40 * PS)


def test_worst_spur_is_the_highest_in_either_order():
    assert worst_spur({"low": -70.0, "vmid": -55.0, "high": -62.0}) == -55.0
    assert worst_spur({"low": -55.0, "vmid": -70.0, "high": -62.0}) == -55.0


@pytest.mark.parametrize("picker", [worst_phase_error, worst_spur])
def test_worst_refuses_an_empty_or_broken_set(picker):
    with pytest.raises(measure.MeasureError):
        picker({})
    with pytest.raises(measure.MeasureError):
        picker({"low": float("nan"), "vmid": 1.0})


# open loop

def type_two_loop(fc, spread, frequency):
    """K (1 + s/wz) / (s^2 (1 + s/wp)) with the zero at fc/spread, the pole at fc*spread and unity gain at fc."""
    s = 2j * np.pi * frequency
    wz, wp, wc = 2 * np.pi * fc / spread, 2 * np.pi * fc * spread, 2j * np.pi * fc
    shape = (1 + s / wz) / (s ** 2 * (1 + s / wp))
    return shape / abs((1 + wc / wz) / (wc ** 2 * (1 + wc / wp)))


@pytest.mark.parametrize("fc, spread", [(2.0e6, 4.0), (1.3e6, 2.5)])
def test_crossover_of_a_known_loop(fc, spread):
    frequency = np.logspace(4, 9, 401)
    found, margin = crossover(frequency, type_two_loop(fc, spread, frequency))
    expected = np.degrees(np.arctan(spread) - np.arctan(1 / spread))
    assert found == pytest.approx(fc, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_crossover_margin_does_not_depend_on_where_the_phase_starts():
    frequency = np.logspace(4, 9, 401)
    loop = type_two_loop(2e6, 4.0, frequency) * np.exp(-1j * np.radians(0.5))
    expected = np.degrees(np.arctan(4.0) - np.arctan(0.25)) - 0.5
    assert crossover(frequency, loop)[1] == pytest.approx(expected, abs=0.2)
    assert crossover(frequency, -loop)[1] == pytest.approx(expected - 180, abs=0.2)


def test_crossover_refuses_a_loop_that_never_reaches_unity():
    frequency = np.logspace(4, 9, 401)
    with pytest.raises(measure.MeasureError):
        crossover(frequency, 1e-3 * type_two_loop(2e6, 4, frequency) / abs(type_two_loop(2e6, 4, frequency[:1])))


def test_open_loop_of_a_resistor():
    loop = open_loop(np.array([2e6]), np.array([10e3]), 260e-6, 164e6, n=32)
    assert abs(loop[0]) == pytest.approx(260e-6 * 10e3 * 164e6 / (2 * np.pi * 2e6 * 32), rel=1e-9)
    assert np.degrees(np.angle(loop[0])) == pytest.approx(-90.0)


# levels and run kind

class FakeCorner:
    def __init__(self, vdd):
        self.vdd = vdd


@pytest.mark.parametrize("vdd, low, mid, high", [(1.71, 0.4, 0.855, 1.31), (1.89, 0.4, 0.945, 1.49)])
def test_levels_are_the_window_ends_and_its_centre(vdd, low, mid, high):
    levels = level_values(FakeCorner(vdd))
    assert [name for name, _ in levels] == list(LEVEL_NAMES)
    assert [value for _, value in levels] == pytest.approx([low, mid, high])


@pytest.mark.parametrize("seed, sample", [("", False), ("  ", False), ("1", True), ("10", True)])
def test_a_sample_is_a_run_with_a_seed(monkeypatch, seed, sample):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert is_sample() is sample


def test_a_run_without_the_seed_variable_is_nominal(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert is_sample() is False
