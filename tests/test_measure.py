"""Known-answer tests of the loop bench's measurements."""

import numpy as np
import pytest

from arbona import measure, spice
from arbona.loop import divider_ratio, filter_nodes, ties

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PERIOD = 8e-9


def square(t, period, delay, rise=50e-12, high=1.8):
    """A clock with linear edges, first rising edge (mid-swing) at `delay`."""
    phase = ((t - delay + rise / 2) % period) / period
    edge = rise / period
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - 0.5) / edge, 0, 1)
    return high * (up - down)


# edges

def test_crossings_of_a_sine_land_on_the_known_times():
    t = np.linspace(10e-12, 1.99e-9, 3961)
    v = np.sin(2 * np.pi * 4e9 * t)
    rising = measure.crossings(t, v, 0.0, "rise")
    np.testing.assert_allclose(rising, np.arange(1, 8) * 250e-12, atol=0.05e-12)
    falling = measure.crossings(t, v, 0.0, "fall")
    np.testing.assert_allclose(falling, 125e-12 + np.arange(8) * 250e-12, atol=0.05e-12)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 1.8])
    assert measure.crossings(t, v, 0.9, "rise")[0] == pytest.approx(1.5)
    assert measure.crossings(t, v, 0.9, "fall").size == 0


@pytest.mark.parametrize("t, v", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([1.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_crossings_refuse_a_broken_trace(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_crossings_accept_a_repeated_breakpoint_time():
    t = np.array([0.0, 1.0, 1.0, 1.0, 2.0])
    v = np.array([0.0, 0.4, 0.4, 0.4, 1.8])
    assert measure.crossings(t, v, 0.9, "rise")[0] == pytest.approx(1.0 + 0.5 / 1.4)


def test_crossings_refuse_an_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# phase error

def test_phase_error_is_positive_when_fb_is_late():
    ref = np.arange(10) * PERIOD + 3e-9
    times, errors = measure.phase_errors(ref, ref + 30e-12, PERIOD)
    np.testing.assert_allclose(errors, 30e-12, atol=1e-16)
    np.testing.assert_allclose(times, ref)


def test_phase_error_is_negative_when_fb_is_early():
    ref = np.arange(10) * PERIOD + 3e-9
    _, errors = measure.phase_errors(ref, ref - 1e-9, PERIOD)
    np.testing.assert_allclose(errors, -1e-9, atol=1e-16)


def test_phase_error_picks_the_nearest_fb_edge():
    ref = np.array([8e-9, 16e-9])
    fb = np.array([7.9e-9, 12.0e-9, 16.2e-9])
    _, errors = measure.phase_errors(ref, fb, PERIOD)
    np.testing.assert_allclose(errors, [-0.1e-9, 0.2e-9], atol=1e-18)


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9], PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [], PERIOD)


def test_phase_error_from_waveforms_with_a_known_offset():
    t = np.linspace(0, 80e-9, 80001)
    ref = measure.crossings(t, square(t, PERIOD, 4e-9), 0.9)
    fb = measure.crossings(t, square(t, PERIOD, 4e-9 + 50e-12), 0.9)
    _, errors = measure.phase_errors(ref, fb, PERIOD)
    np.testing.assert_allclose(errors, 50e-12, atol=0.1e-12)


# settling

def test_settle_time_of_an_exponential_decay():
    tau = 200e-9
    times = np.arange(1000) * PERIOD
    errors = 1e-9 * np.exp(-times / tau)
    settle = measure.settle_time(times, errors, 10e-12, 1e-6)
    # the error is within 10 ps of its final value from tau*ln(1 ns / 10 ps) on
    expected = tau * np.log(1e-9 / (10e-12 + errors[-1]))
    assert expected <= settle <= expected + PERIOD


def test_settle_time_follows_the_final_value_not_zero():
    times = np.arange(600) * PERIOD
    errors = np.where(times < 1e-6, 500e-12, 40e-12)
    settle = measure.settle_time(times, errors, 10e-12, 1e-6)
    assert settle == pytest.approx(times[np.argmax(times >= 1e-6)])


def test_settle_time_is_none_when_the_hold_is_too_short():
    times = np.arange(200) * PERIOD
    errors = np.where(times < 1.2e-6, 300e-12, 0.0)
    assert measure.settle_time(times, errors, 10e-12, 1e-6) is None


def test_settle_time_needs_data():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([1e-9], [0.0], 10e-12, 1e-6)


# cycle counts

def test_cycle_counts_give_32_in_a_reference_cycle():
    osc = 0.1e-12 + np.arange(32 * 12) * 250e-12
    windows = np.arange(1, 12) * PERIOD
    counts = measure.cycle_counts(osc, measure.centred_windows(osc, windows))
    assert list(counts) == [32] * 10
    assert measure.count_error(counts, 32) == 0


def test_cycle_counts_see_a_missing_and_an_extra_cycle():
    osc = np.arange(32 * 4) * 250e-12 + 125e-12
    osc_missing = np.delete(osc, 40)
    windows = np.arange(4) * PERIOD
    assert list(measure.cycle_counts(osc_missing, windows)) == [32, 31, 32]
    assert measure.count_error([32, 31, 32], 32) == 1


@pytest.mark.parametrize("counts", [[31, 34], [34, 31]])
def test_count_error_picks_the_worst_in_either_order(counts):
    assert measure.count_error(counts, 32) == 2


def test_cycle_counts_need_increasing_windows():
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts([1.0, 2.0], [3.0])
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts([1.0, 2.0], [3.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts([], [0.0, 1.0])


def test_centred_windows_sit_half_way_between_edges():
    edges = np.arange(10) * 1.0
    shifted = measure.centred_windows(edges, np.array([3.0, 5.0]))
    np.testing.assert_allclose(shifted, [2.5, 4.5])


# correction

def test_correction_of_half_the_offset():
    assert measure.correction_pct(50e-12, 25e-12, 50e-12) == pytest.approx(50.0)
    assert measure.correction_pct(-50e-12, -25e-12, -50e-12) == pytest.approx(50.0)


def test_correction_of_the_wrong_sign_is_negative():
    assert measure.correction_pct(50e-12, 75e-12, 50e-12) == pytest.approx(-50.0)
    assert measure.correction_pct(-50e-12, -60e-12, -50e-12) == pytest.approx(-20.0)


def test_correction_is_taken_against_the_free_running_drift():
    # free running, the offset would have grown to 70 ps; the loop brought it to 40 ps
    assert measure.correction_pct(50e-12, 40e-12, 70e-12) == pytest.approx(60.0)
    assert measure.correction_pct(50e-12, 40e-12, 30e-12) == pytest.approx(-20.0)


def test_correction_needs_an_offset():
    with pytest.raises(measure.MeasureError):
        measure.correction_pct(0.0, 1e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.correction_pct(float("nan"), 1e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.correction_pct(50e-12, 1e-12, float("inf"))


# power

def test_power_of_a_steady_current():
    t = np.linspace(0, 100e-9, 101)
    current = np.full_like(t, 10e-3)
    assert measure.average_power(t, current, 1.8, 10e-9, 90e-9) == pytest.approx(18e-3)


def test_power_averages_a_pulse_train():
    t = np.linspace(0, 80e-9, 80001)
    current = np.where((t % 8e-9) < 2e-9, 8e-3, 0.0)
    assert measure.average_power(t, current, 1.8, 0.0, 80e-9) == pytest.approx(3.6e-3, rel=2e-3)


def test_power_window_must_lie_in_the_trace():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, np.ones_like(t), 1.8, 0.5e-9, 2e-9)


def test_frequency_of_a_4ghz_edge_train():
    assert measure.frequency(np.arange(101) * 250e-12) == pytest.approx(4e9)
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])


# tables and figures

def test_read_table_reads_named_columns():
    table = spice.read_table(CASES / "table_good.txt", ["time", "v(fb)"])
    np.testing.assert_allclose(table["time"], [0.0, 1e-12, 2e-12])
    np.testing.assert_allclose(table["v(fb)"], [0.0, 0.9, 1.8])


@pytest.mark.parametrize("name", ["table_short_row.txt", "table_text.txt", "table_empty.txt", "no_such_table.txt"])
def test_read_table_refuses_a_broken_file(name):
    with pytest.raises(measure.MeasureError):
        spice.read_table(CASES / name, ["time", "v(fb)"])


def test_read_table_refuses_a_missing_column():
    with pytest.raises(measure.MeasureError):
        spice.read_table(CASES / "table_good.txt", ["time", "v(osc)"])


def test_figures_are_read_from_name_equals_number_lines():
    found = spice.figures("settle_us = 1.25\nnoise\ncount_error = 0\nx = abc\n")
    assert found == {"settle_us": 1.25, "count_error": 0.0}


# bench plumbing

def test_filter_nodes_are_the_inner_nodes():
    netlist = (CASES / "filter_netlist.spice").read_text()
    assert filter_nodes(netlist) == ["nz", "rz_mid"]


def test_tie_levels_follow_the_band_word():
    pins = ties(0b1010, 0).split()
    assert pins[1:5] == ["hi", "lo", "hi", "lo"]
    assert pins[5:9] == ["hi", "lo", "hi", "lo"]
    assert pins[11] == "cp_en" and pins[14] == "hi" and pins[-1] == "lo"


def test_divider_ratio_counts_32_per_fb_period():
    osc = 100e-12 + np.arange(32 * 6) * 250e-12
    run = {"osc": osc, "fb": 0.2e-9 + np.arange(6) * PERIOD}
    assert divider_ratio(run) == 32


def test_divider_ratio_refuses_a_wrong_count():
    osc = 100e-12 + np.arange(32 * 6) * 250e-12
    run = {"osc": osc, "fb": 0.2e-9 + np.arange(6) * (PERIOD - 250e-12)}
    with pytest.raises(measure.MeasureError):
        divider_ratio(run)
