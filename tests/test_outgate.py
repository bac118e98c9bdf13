"""Measurements of the outgate bench on signals with known answers."""

import re
from pathlib import Path

import numpy as np
import pytest

from arbona import loop, outgate, spice
from arbona.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12
VDD = 1.8


def clock(highs, lows, start=1e-9, edge=10e-12, step=1e-12):
    """A clock made of the given high and low times, each edge a straight ramp of `edge` centred on its time."""
    edges, level, now = [], 0.0, start
    for high, low in zip(highs, lows):
        edges += [(now, "rise"), (now + high, "fall")]
        now += high + low
    t = np.arange(0.0, now + 1e-9, step)
    v = np.zeros_like(t)
    for time, kind in edges:
        ramp = np.clip((t - time) / edge + 0.5, 0.0, 1.0)
        v = np.maximum(v, VDD * ramp) if kind == "rise" else np.minimum(v, VDD * (1 - ramp))
    return t, v


def steady(n):
    return [PERIOD / 2] * n


def test_runt_width():
    highs = steady(10)
    highs[5] = 60e-12
    t, v = clock(highs, steady(10))
    kind, _, width = outgate.narrowest(outgate.pulse_widths(t, v, VDD / 2, 0.0, t[-1]))
    assert kind == "high"
    assert width == pytest.approx(60e-12, abs=1e-12)


def test_swapped_clock_gives_a_low_runt():
    highs = steady(10)
    highs[5] = 60e-12
    t, v = clock(highs, steady(10))
    kind, _, width = outgate.narrowest(outgate.pulse_widths(t, VDD - v, VDD / 2, 0.0, t[-1]))
    assert kind == "low"
    assert width == pytest.approx(60e-12, abs=1e-12)


@pytest.mark.parametrize("high_runt, low_runt, kind, width", [
    (100e-12, 80e-12, "low", 80e-12),
    (80e-12, 100e-12, "high", 80e-12),
])
def test_narrowest_of_high_and_low(high_runt, low_runt, kind, width):
    highs, lows = steady(10), steady(10)
    highs[3], lows[6] = high_runt, low_runt
    t, v = clock(highs, lows)
    found = outgate.narrowest(outgate.pulse_widths(t, v, VDD / 2, 0.0, t[-1]))
    assert found[0] == kind
    assert found[2] == pytest.approx(width, abs=1e-12)


def test_parked_output_is_not_a_pulse():
    t, v = clock(steady(6), steady(6))
    parked = t > t[-1] - 0.5e-9
    v[parked] = 0.0
    pulses = outgate.pulse_widths(t, v, VDD / 2, 0.0, t[-1])
    assert min(width for _, _, width in pulses) == pytest.approx(PERIOD / 2, abs=1e-12)


def test_no_pulse_fails():
    t = np.linspace(0, 5e-9, 100)
    with pytest.raises(MeasureError):
        outgate.narrowest(outgate.pulse_widths(t, np.zeros_like(t), VDD / 2, 0.0, t[-1]))


def test_flag_cycles_from_the_first_missing_edge():
    last = 100e-9
    assert outgate.flag_cycles(last, last + 8e-9 + 6 * 8e-9) == pytest.approx(6.0)
    assert outgate.flag_cycles(last, last + 8e-9 + 3 * 8e-9) == pytest.approx(3.0)


def test_flag_before_the_last_edge_fails():
    with pytest.raises(MeasureError):
        outgate.flag_cycles(100e-9, 90e-9)


def test_missing_flag_fails():
    with pytest.raises(MeasureError):
        outgate.flag_cycles(100e-9, None)


def test_droop_sign_and_size():
    t = np.linspace(0, 100e-9, 100001)
    falling = 0.9 - 1e6 * t
    assert outgate.droop(t, falling, 10e-9, 30e-9) == pytest.approx((0.020, 0.020), abs=1e-5)
    rising = 0.9 + 1e6 * t
    end, peak = outgate.droop(t, rising, 10e-9, 30e-9)
    assert end == pytest.approx(-0.020, abs=1e-5)
    assert peak == pytest.approx(0.0, abs=1e-9)


def test_droop_ignores_the_tank_ripple():
    t = np.linspace(0, 100e-9, 100001)
    rippled = 0.9 - 1e6 * t + 0.05 * np.sin(2 * np.pi * 4e9 * t + 0.3)
    end, peak = outgate.droop(t, rippled, 10.1e-9, 30.1e-9)
    assert end == pytest.approx(0.020, abs=2e-4)
    assert peak == pytest.approx(0.020, abs=2e-4)


def test_droop_peak_inside_the_interval():
    t = np.linspace(0, 100e-9, 100001)
    dip = 0.9 - 0.05 * np.exp(-((t - 20e-9) / 4e-9) ** 2)
    end, peak = outgate.droop(t, dip, 10e-9, 40e-9)
    assert end == pytest.approx(0.0, abs=1e-4)
    assert peak == pytest.approx(0.05, abs=2e-3)


def test_droop_out_of_order_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        outgate.droop(t, np.ones_like(t), 30e-9, 10e-9)


def test_arrival_phases():
    rises = 1e-9 + PERIOD * np.arange(20)
    edges = rises[[3, 8, 12]] + np.array([0.0, 31.25e-12, 218.75e-12])
    assert outgate.arrival_phases(edges, rises) == pytest.approx([0.0, 0.125, 0.875], abs=1e-9)


def test_arrival_before_any_clock_fails():
    with pytest.raises(MeasureError):
        outgate.arrival_phases([0.5e-9], 1e-9 + PERIOD * np.arange(4))


def test_reference_train_spacing():
    place = {"first_fb": 22.8e-9, "ref_delay": 0.1e-9, "early": np.array([6.7e-9, 14.7e-9])}
    edges = outgate.reference_train(place, 3)
    assert edges[:2] == pytest.approx([6.7e-9, 14.7e-9])
    assert np.diff(edges[2:]) == pytest.approx([outgate.T_REF] * 3)
    assert edges[2] == pytest.approx(22.7e-9)


def test_placement_from_a_pre_run():
    fb = 2.8e-9 + outgate.T_REF * np.arange(5)
    pre = {"fb": fb, "clk_div": fb[1::2] + 0.3e-9, "ref_delay": 0.1e-9}
    place = outgate.placement(pre)
    assert place["clock"] == pytest.approx(fb[3] + 0.3e-9)
    assert place["handover"] == pytest.approx(place["clock"] - outgate.HANDOVER_LEAD)
    assert place["first_fb"] == pytest.approx(fb[3])


def test_placement_without_a_late_clock_edge_fails():
    fb = 2.8e-9 + outgate.T_REF * np.arange(2)
    with pytest.raises(MeasureError):
        outgate.placement({"fb": fb, "clk_div": fb[1::2] + 0.3e-9, "ref_delay": 0.1e-9})


def test_run_table_without_the_flag_fails():
    with pytest.raises(MeasureError):
        spice.read_table(CASES / "outgate_no_flag.txt", ["time", *outgate.VECTORS])


def test_missing_run_table_fails():
    with pytest.raises(MeasureError):
        spice.read_table(CASES / "outgate_absent.txt", ["time", *outgate.VECTORS])


def test_park_timer_reaches_half_supply_after_the_hold():
    text = outgate.park_timer(1.8, hold=8e-9)
    current = float(re.search(r"\? ([0-9.e+-]+) : 0", text).group(1))
    assert 1e-12 * 0.9 / current == pytest.approx(8e-9, rel=1e-3)
    assert "v(out_en) < 0.9000" in text and "v(ref_lost) > 0.9000" in text and "cdone done 0 1p" in text


def test_transient_halts_only_when_asked():
    plain = loop.transient(["v(a)=0"], 100e-9, 5e-12, "t.txt", "v(a)")
    halted = loop.transient(["v(a)=0"], 100e-9, 5e-12, "t.txt", "v(a)", halt="v(done) > 0.9")
    assert "stop when" not in plain
    assert halted.index("stop when v(done) > 0.9") < halted.index("tran 1p")


def band_curve(first=4.15e9, last=3.62e9):
    """Frequencies of bands 0 to 15, linear in 1/f^2 as the bank's capacitance is."""
    return {band: x ** -0.5 for band, x in enumerate(np.linspace(first ** -2, last ** -2, 16))}


@pytest.mark.parametrize("first, last", [(4.15e9, 3.62e9), (4.35e9, 3.8e9), (4.02e9, 3.5e9), (3.99e9, 3.5e9)])
def test_band_search_from_the_first_pair_ends_at_the_nearest_band(first, last):
    curve = band_curve(first, last)
    runs, bands = {}, list(outgate.FIRST_BANDS)
    while bands:
        runs.update({band: curve[band] for band in bands})
        bands = outgate.search_bands(runs)
    assert loop.nearest_band(runs) == loop.nearest_band(curve)
    assert len(runs) <= 5


def test_outward_bands_move_away_from_the_runs():
    curve = band_curve(4.35e9, 3.8e9)
    runs = {band: curve[band] for band in outgate.FIRST_BANDS}
    assert all(f > loop.F_OUT for f in runs.values())
    assert min(outgate.outward_bands(runs)) > max(outgate.FIRST_BANDS)


def test_outward_bands_stop_at_the_end_of_the_bank():
    assert outgate.outward_bands({14: 4.1e9, 15: 4.05e9}) == []
    assert outgate.outward_bands({0: 3.95e9, 1: 3.9e9}) == []
