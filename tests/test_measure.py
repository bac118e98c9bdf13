"""Known-answer tests of the loop bench's measurements."""

import numpy as np
import pytest

from arbona import measure, spice
from arbona import loop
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


# band search and lock point

def band_curve(crossing):
    """A bank curve with 1/f^2 linear in the band and 4.000 GHz at the given (fractional) band."""
    step = 0.03 / 4e9**2
    return lambda band: (1 / 4e9**2 + step * (band - crossing)) ** -0.5


class FakeCorner:
    vdd = 1.8


@pytest.mark.parametrize("crossing, nearest", [(7.3, 7), (7.7, 8), (0.2, 0), (14.6, 15), (-2.0, 0), (17.0, 15)])
def test_band_search_finds_the_band_nearest_4ghz(monkeypatch, crossing, nearest):
    curve = band_curve(crossing)
    simulated = []

    def fake_run(corner, band, tank_cm, vctrl=None, name=None):
        simulated.append(band)
        return {"frequency": curve(band), "tank_cm": 0.6, "divides": True}

    monkeypatch.setattr(loop, "band_run", fake_run)
    band, runs = loop.band_search(FakeCorner())
    assert band == nearest
    assert runs[band]["frequency"] == pytest.approx(curve(nearest))
    assert len(simulated) <= 6 and len(set(simulated)) == len(simulated)


def test_band_search_refuses_a_band_that_does_not_divide(monkeypatch):
    curve = band_curve(7.3)
    monkeypatch.setattr(loop, "band_run", lambda corner, band, tank_cm, vctrl=None, name=None:
                        {"frequency": curve(band), "tank_cm": 0.6, "divides": band != 7})
    with pytest.raises(measure.MeasureError):
        loop.band_search(FakeCorner())


def test_next_bands_straddle_the_crossing():
    curve = band_curve(7.3)
    assert loop.next_bands({0: curve(0), 15: curve(15)}) == [7, 8]
    assert loop.next_bands({7: curve(7), 8: curve(8), 0: curve(0)}) == []


def test_next_bands_skip_a_band_already_run():
    curve = band_curve(5.02)
    assert loop.next_bands({0: curve(0), 5: curve(5), 15: curve(15)}) == [6]
    assert loop.next_bands({0: curve(0), 6: curve(6), 15: curve(15)}) == [5]


def test_next_bands_refuse_a_bank_that_tunes_upward():
    with pytest.raises(measure.MeasureError):
        loop.next_bands({3: 3.9e9, 5: 4.1e9})


@pytest.mark.parametrize("frequencies, nearest", [
    ({7: 4.028e9, 8: 3.966e9}, 7),
    ({7: 4.034e9, 8: 3.972e9}, 8),
])
def test_nearest_band_in_both_orders(frequencies, nearest):
    assert loop.nearest_band(frequencies) == nearest
    assert loop.nearest_band(dict(reversed(list(frequencies.items())))) == nearest


def test_secant_lands_on_a_straight_tuning():
    assert loop.secant([(0.8, 3.990e9), (0.9, 4.006e9)], 164e6, 1.8) == pytest.approx(0.8625)
    assert loop.secant([(0.9, 4.006e9), (0.8, 3.990e9)], 164e6, 1.8) == pytest.approx(0.8625)


def test_secant_takes_the_guessed_gain_from_one_point_or_a_falling_pair():
    assert loop.secant([(0.9, 4.0164e9)], 164e6, 1.8) == pytest.approx(0.8)
    assert loop.secant([(0.9, 4.0164e9), (1.0, 4.0082e9)], 164e6, 1.8) == pytest.approx(0.95)
    assert loop.secant([(0.3, 4.1e9)], 164e6, 1.8) == pytest.approx(0.1)
    assert loop.secant([(1.5, 3.9e9)], 164e6, 1.8) == pytest.approx(1.7)


# model comparison

def test_fill_bands_follows_a_straight_1_over_f_squared():
    curve = band_curve(7.3)
    known = {band: curve(band) for band in (0, 15, 7, 8)}
    np.testing.assert_allclose(loop.fill_bands(known), [curve(band) for band in range(16)], rtol=1e-12)


def test_fill_bands_needs_both_ends():
    curve = band_curve(7.3)
    with pytest.raises(measure.MeasureError):
        loop.fill_bands({band: curve(band) for band in (0, 7, 8)})


def test_loop_gap_takes_off_the_free_running_drift():
    model = 50e-12 * np.exp(-np.arange(11) / 12)
    drift = np.linspace(0, 10e-12, 11)
    assert loop.loop_gap(model, model + drift, 3e-12 + drift, 50e-12) == pytest.approx(0.0, abs=1e-9)


def test_loop_gap_in_percent_of_the_step_either_sign():
    model = np.linspace(50e-12, 25e-12, 11)
    run = np.linspace(50e-12, 30e-12, 11)
    free = np.zeros(11)
    assert loop.loop_gap(model, run, free, 50e-12) == pytest.approx(10.0)
    assert loop.loop_gap(-model, -run, free, -50e-12) == pytest.approx(10.0)
    assert loop.loop_gap(run, model, free, 50e-12) == pytest.approx(10.0)


@pytest.mark.parametrize("model, run, free, step", [
    ([1e-12] * 3, [1e-12] * 4, [0.0] * 4, 50e-12),
    ([1e-12] * 3, [1e-12, float("nan"), 1e-12], [0.0] * 3, 50e-12),
    ([1e-12] * 3, [1e-12] * 3, [0.0] * 3, 0.0),
])
def test_loop_gap_refuses_broken_input(model, run, free, step):
    with pytest.raises(measure.MeasureError):
        loop.loop_gap(model, run, free, step)


def test_divider_launches_put_the_first_fb_edge_at_each_offset_from_the_reference():
    offsets = np.array(loop.DIVIDER_OFFSETS)
    for first_rise in (0.4e-9, 4.4e-9):
        delay = first_rise + 2 * loop.T_REF
        launches = np.array(loop.divider_launches(delay, 0.12e-9, offsets))
        assert np.all(launches > 0)
        np.testing.assert_allclose(launches + first_rise, loop.DIVIDER_FIRST + 0.12e-9 + offsets, rtol=0, atol=1e-18)


def test_large_signal_current_across_one_nanosecond():
    x = np.array(loop.CHARGE_OFFSETS)
    bent = np.where(np.abs(x) <= 20e-12, 320e-6 * x, np.sign(x) * (320e-6 * 20e-12 + 250e-6 * (np.abs(x) - 20e-12)))
    assert loop.large_signal_current(list(zip(x, bent))) == pytest.approx((320e-6 * 20e-12 + 250e-6 * 980e-12) / 1e-9)
    assert loop.large_signal_current(list(zip(x, 260e-6 * x))) == pytest.approx(260e-6)


# placement of the ten-cycle run

def test_placement_interpolates_fb_edges_by_vctrl():
    low = {"preset": 0.70, "frequency": 3.996e9, "fb": 6e-9 + np.arange(12) * PERIOD * 1.001, "ref_delay": 0.1e-9}
    high = {"preset": 0.80, "frequency": 4.012e9, "fb": 6e-9 + np.arange(12) * PERIOD * 0.997, "ref_delay": 0.1e-9}
    for runs in ([low, high], [high, low]):
        placement = loop.predicted_placement(runs, 0.725)
        np.testing.assert_allclose(placement["fb"], 6e-9 + np.arange(12) * PERIOD * 1.0, rtol=1e-12)
        assert placement["start"] == pytest.approx(6e-9 + 1 * PERIOD * 1.0)
        assert placement["ref_delay"] == pytest.approx(0.1e-9)


def test_placement_from_one_run_stretches_by_the_frequency():
    run = {"preset": 0.70, "frequency": 3.996e9, "fb": 6e-9 + np.arange(12) * PERIOD, "ref_delay": 0.1e-9}
    placement = loop.predicted_placement([run], 0.72)
    np.testing.assert_allclose(placement["fb"], run["fb"] * 0.999, rtol=1e-12)


def test_placement_needs_an_fb_edge_after_the_start():
    run = {"preset": 0.70, "frequency": 4e9, "fb": np.array([2e-9, 10e-9]), "ref_delay": 0.1e-9}
    with pytest.raises(measure.MeasureError):
        loop.predicted_placement([run], 0.72)


def test_kvco_fit_from_the_two_points_nearest_4ghz():
    points = [(0.70, 3.9834e9), (0.80, 4.0000e9), (0.75, 3.9917e9), (1.2, 4.5e9)]
    assert loop.kvco_fit(points) == pytest.approx(166e6)
    assert loop.kvco_fit(list(reversed(points))) == pytest.approx(166e6)
    assert loop.kvco_fit([(0.8, 4.0e9)], 170e6) == 170e6
    assert loop.kvco_fit([(0.8, 4.0e9), (0.9, 3.99e9)], 170e6) == 170e6
