"""Known-answer tests of the bandswitch bench's measurements."""

from pathlib import Path

import numpy as np
import pytest

from arbona import bandswitch, spice
from arbona.measure import MeasureError

CASES = Path(__file__).parent / "cases"
STEP = 5e-12


def tank(stop, frequency, amplitude):
    """A differential tank voltage whose frequency and amplitude follow the given functions of time."""
    t = np.arange(0, stop, STEP)
    phase = 2 * np.pi * np.cumsum(frequency(t)) * STEP
    return t, amplitude(t) * np.sin(phase)


def settling(start, final, gates_up, tau):
    """Frequency that jumps to start at the rising gates and then decays towards final."""
    def frequency(t):
        after = np.clip(t - gates_up, 0, None)
        value = final + (start - final) * np.exp(-after / tau)
        return np.where(t < gates_up, final + 50e6, value)
    return frequency


# frequency and amplitude

def test_frequency_track_reads_a_steady_tank():
    t, vd = tank(20e-9, lambda t: np.full_like(t, 4.0e9), lambda t: np.full_like(t, 1.3))
    times, frequency = bandswitch.frequency_track(bandswitch.cycle_edges(t, vd))
    np.testing.assert_allclose(frequency, 4.0e9, rtol=1e-4)
    t, vd = tank(20e-9, lambda t: np.full_like(t, 2.0e9), lambda t: np.full_like(t, 1.3))
    times, frequency = bandswitch.frequency_track(bandswitch.cycle_edges(t, vd))
    np.testing.assert_allclose(frequency, 2.0e9, rtol=1e-4)


def test_amplitude_track_reads_half_the_swing():
    t, vd = tank(10e-9, lambda t: np.full_like(t, 4.0e9), lambda t: np.full_like(t, 1.3))
    times, amplitude = bandswitch.amplitude_track(t, vd, bandswitch.cycle_edges(t, vd))
    np.testing.assert_allclose(amplitude, 1.3, rtol=2e-3)


def test_amplitude_ratio_takes_the_deepest_dip_wherever_it_lies():
    times = np.arange(0, 100e-9, 0.25e-9)
    for dip_at, other_at in ((30e-9, 60e-9), (60e-9, 30e-9)):
        amplitude = np.full_like(times, 1.2)
        amplitude[np.abs(times - dip_at) < 1e-9] = 0.6
        amplitude[np.abs(times - other_at) < 1e-9] = 0.9
        assert bandswitch.amplitude_ratio(times, amplitude, 10e-9, 20e-9, 100e-9) == pytest.approx(50.0)


def test_amplitude_ratio_ignores_a_dip_before_the_switch():
    times = np.arange(0, 100e-9, 0.25e-9)
    amplitude = np.full_like(times, 1.2)
    amplitude[times < 5e-9] = 0.3
    assert bandswitch.amplitude_ratio(times, amplitude, 10e-9, 20e-9, 100e-9) == pytest.approx(100.0)


# settling

def switch(stop, frequency, final=4.0e9):
    """Figures of a switch at 60 ns with its rising gates at 100 ns, settled against final."""
    t, vd = tank(stop, frequency, lambda t: np.full_like(t, 1.3))
    return bandswitch.settle_against(bandswitch.switch_figures(t, vd, 60e-9, 100e-9, stop), final)


def test_settle_time_of_an_exponential_approach():
    # 40 MHz low at the rising gates, tau 20 ns: within 2 MHz after 20 ns * ln(20) = 59.9 ns
    figures = switch(400e-9, settling(3.96e9, 4.0e9, 100e-9, 20e-9))
    assert figures["settle"] == pytest.approx(59.9e-9, abs=3e-9)
    assert figures["end"] == pytest.approx(4.0e9, abs=0.2e6)
    assert figures["steady"] == pytest.approx(4.05e9, abs=0.2e6)
    assert figures["ratio"] == pytest.approx(100.0, abs=0.5)


def test_settle_time_is_the_same_from_above_and_below():
    low = switch(400e-9, settling(3.96e9, 4.0e9, 100e-9, 20e-9))
    high = switch(400e-9, settling(4.04e9, 4.0e9, 100e-9, 20e-9))
    assert high["settle"] == pytest.approx(low["settle"], abs=3e-9)


def test_settle_time_doubles_with_tau():
    short = switch(500e-9, settling(3.96e9, 4.0e9, 100e-9, 20e-9))
    long = switch(500e-9, settling(3.96e9, 4.0e9, 100e-9, 40e-9))
    assert long["settle"] == pytest.approx(2 * short["settle"], rel=0.05)


def test_a_slow_tail_short_of_the_final_frequency_gives_no_settle_time():
    # the run ends with the tank steady to the eye but 5 MHz short of the band's steady frequency
    tail = settling(3.99e9, 3.995e9, 100e-9, 20e-9)
    figures = switch(300e-9, tail, final=4.0e9)
    assert figures["settle"] is None
    assert "at most" in figures["unsettled"]
    assert figures["end"] - figures["final"] == pytest.approx(-5e6, abs=0.3e6)


def test_a_settle_longer_than_the_run_can_show_is_refused():
    # within 2 MHz only 59.9 ns after the rising gates; the run ends 80 ns after them, and its last
    # 16-cycle span is centred 2 ns before the end
    figures = switch(180e-9, settling(3.96e9, 4.0e9, 100e-9, 20e-9))
    assert figures["settle"] is None
    assert "at most 38 ns" in figures["unsettled"]


def test_each_switch_settles_against_the_steady_start_of_the_other():
    # MSB on goes from 4.05 to 4.00 GHz, MSB off back from 4.00 to 4.05 GHz
    t, vd = tank(400e-9, settling(3.96e9, 4.0e9, 100e-9, 20e-9), lambda t: np.full_like(t, 1.3))
    msb_on = bandswitch.switch_figures(t, vd, 60e-9, 100e-9, 400e-9)
    back = lambda t: np.where(t < 100e-9, 4.0e9, 4.05e9 + (4.01e9 - 4.05e9) * np.exp(-np.clip(t - 100e-9, 0, None) / 20e-9))
    t, vd = tank(400e-9, back, lambda t: np.full_like(t, 1.3))
    msb_off = bandswitch.switch_figures(t, vd, 60e-9, 100e-9, 400e-9)
    bandswitch.settle_pair(msb_on, msb_off)
    assert msb_on["final"] == pytest.approx(4.0e9, abs=0.2e6)
    assert msb_off["final"] == pytest.approx(4.05e9, abs=0.2e6)
    assert msb_on["settle"] == pytest.approx(59.9e-9, abs=3e-9)
    assert msb_off["settle"] == pytest.approx(59.9e-9, abs=3e-9)


def figures_of(ratio, settle, steady=4.0e9, final=3.95e9, unsettled=None):
    """A switch's figures as the bench holds them after settling."""
    return {"ratio": ratio, "settle": settle, "unsettled": unsettled, "steady": steady, "end": final,
            "final": final}


def test_a_frequency_that_never_settles_gives_no_settle_time():
    drift = lambda t: 4.0e9 + 0.5e6 * np.clip(t - 100e-9, 0, None) / 1e-9
    t, vd = tank(300e-9, drift, lambda t: np.full_like(t, 1.3))
    with pytest.raises(MeasureError):
        times, frequency = bandswitch.frequency_track(bandswitch.cycle_edges(t, vd))
        bandswitch.settle_time(times, frequency, 100e-9, frequency[-1])
    figures = switch(300e-9, drift, final=4.09e9)
    assert figures["settle"] is None
    assert "still" in figures["unsettled"]
    settled = figures_of(95.0, 40e-9)
    result = bandswitch.bench_figures((settled, figures), (settled, settled))
    assert "settle_ns" not in result
    assert result["settle_together_ns"] == pytest.approx(40.0)
    assert result["amp_ratio_pct"] == pytest.approx(95.0)


def test_a_settled_frequency_gives_zero_only_when_it_never_left():
    times = np.arange(0, 300e-9, 1e-9)
    frequency = np.full_like(times, 4.0e9)
    assert bandswitch.settle_time(times, frequency, 100e-9, 4.0e9) == 0.0
    frequency[150] = 4.003e9
    assert bandswitch.settle_time(times, frequency, 100e-9, 4.0e9) == pytest.approx(times[150] - 100e-9)


# missing or garbled input

def test_a_stopped_tank_is_refused():
    t = np.arange(0, 20e-9, STEP)
    with pytest.raises(MeasureError):
        bandswitch.cycle_edges(t, np.zeros_like(t))


def test_a_missing_or_garbled_table_is_refused(tmp_path):
    times = {"t_on": 15e-9, "t_lead": 80e-9, "t_gap": 16e-9, "t_stop": 320e-9}
    with pytest.raises(MeasureError):
        bandswitch.measure_run(tmp_path / "absent.txt", times, False)
    with pytest.raises(MeasureError):
        bandswitch.measure_run(CASES / "table_text.txt", times, False)


def test_deck_times_read_scaled_numbers_and_refuse_a_missing_one():
    text = ".param t_on=15n t_lead=80n t_gap=16n t_edge=0.2n\n  tran 5p 320n 0 5p\n"
    times = bandswitch.deck_times(text)
    assert times["t_on"] == pytest.approx(15e-9)
    assert times["t_lead"] == pytest.approx(80e-9)
    assert times["t_stop"] == pytest.approx(320e-9)
    with pytest.raises(MeasureError):
        bandswitch.deck_times(text.replace("t_lead=80n ", ""))
    with pytest.raises(MeasureError):
        bandswitch.deck_times(text.replace("320n", "90n"))
    assert bandswitch.deck_times("  tran 5p 10n 0 5p\n" + text)["t_stop"] == pytest.approx(320e-9)
    with pytest.raises(MeasureError):
        bandswitch.spice_number("16 ns")


def test_bench_figures_take_the_worse_switch_in_either_order():
    mild = figures_of(95.0, 40e-9, 4.01e9, 3.95e9)
    harsh = figures_of(70.0, 120e-9, 3.95e9, 4.01e9)
    for first, second in ((mild, harsh), (harsh, mild)):
        figures = bandswitch.bench_figures((first, second), (second, first))
        assert figures["amp_ratio_pct"] == 70.0
        assert figures["settle_ns"] == pytest.approx(120.0)
        assert figures["amp_ratio_together_pct"] == 70.0
        assert figures["settle_together_ns"] == pytest.approx(120.0)


def test_bench_figures_leave_out_the_unsequenced_switch_when_not_run():
    single = figures_of(88.0, 90e-9, 3.95e9, 4.01e9)
    figures = bandswitch.bench_figures((single, single))
    assert figures["amp_ratio_pct"] == 88.0
    assert "amp_ratio_together_pct" not in figures and "settle_together_ns" not in figures


def test_together_runs_only_on_request():
    assert not bandswitch.together_wanted({})
    assert bandswitch.together_wanted({"BANDSWITCH_TOGETHER": "1"})
    with pytest.raises(spice.SimulationError):
        bandswitch.together_wanted({"BANDSWITCH_TOGETHER": "yes"})


def test_measure_run_counts_the_settle_from_the_gate_edge(tmp_path):
    # sequenced: first edge at t_on, falling gates t_lead later and rising gates t_gap after them;
    # together: every edge at the gate edge
    times = {"t_on": 15e-9, "t_lead": 80e-9, "t_gap": 16e-9, "t_stop": 320e-9}
    t, vd = tank(320e-9, settling(3.96e9, 4.0e9, 95e-9, 20e-9), lambda t: np.full_like(t, 1.3))
    table = tmp_path / "bandswitch.txt"
    stress = np.full_like(t, 1.2)
    forward = np.full_like(t, -0.5)
    np.savetxt(table, np.column_stack([t, vd / 2 + 0.6, -vd / 2 + 0.6, stress, forward]),
               header="time v(tp) v(tn) stress forward", comments="")
    sequenced = bandswitch.settle_against(bandswitch.measure_run(table, times, False), 4.0e9)
    together = bandswitch.settle_against(bandswitch.measure_run(table, times, True), 4.0e9)
    assert sequenced["settle"] == pytest.approx(59.9e-9 - 16e-9, abs=3e-9)
    assert together["settle"] == pytest.approx(59.9e-9, abs=3e-9)
    assert sequenced["peak"] == pytest.approx(1.2)
    assert sequenced["forward"] == pytest.approx(-0.5)


def test_measure_run_refuses_a_table_without_device_voltages(tmp_path):
    times = {"t_on": 15e-9, "t_lead": 80e-9, "t_gap": 16e-9, "t_stop": 320e-9}
    t, vd = tank(459e-9, lambda t: np.full_like(t, 4.0e9), lambda t: np.full_like(t, 1.3))
    table = tmp_path / "bandswitch.txt"
    np.savetxt(table, np.column_stack([t, vd / 2 + 0.6, -vd / 2 + 0.6]), header="time v(tp) v(tn)", comments="")
    with pytest.raises(MeasureError):
        bandswitch.measure_run(table, times, False)


# device voltages

def test_worst_after_takes_the_largest_value_after_the_start_wherever_it_lies():
    t = np.arange(0, 100e-9, 1e-9)
    for high_at, other_at in ((30e-9, 70e-9), (70e-9, 30e-9)):
        values = np.full_like(t, 1.0)
        values[np.isclose(t, high_at)] = 2.4
        values[np.isclose(t, other_at)] = 1.7
        assert bandswitch.worst_after(t, values, 20e-9) == pytest.approx(2.4)


def test_worst_after_ignores_the_preset_before_the_start():
    t = np.arange(0, 100e-9, 1e-9)
    values = np.full_like(t, 0.9)
    values[t < 5e-9] = 3.0
    assert bandswitch.worst_after(t, values, 5e-9) == pytest.approx(0.9)


def test_worst_after_refuses_an_empty_span_or_a_nan():
    t = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(MeasureError):
        bandswitch.worst_after(t, np.ones_like(t), 200e-9)
    values = np.ones_like(t)
    values[50] = np.nan
    with pytest.raises(MeasureError):
        bandswitch.worst_after(t, values, 0)


def test_bench_figures_take_the_worse_device_voltage_in_either_order():
    mild = dict(figures_of(95.0, 40e-9, 4.01e9, 3.95e9), peak=1.6, forward=0.45)
    harsh = dict(figures_of(70.0, 120e-9, 3.95e9, 4.01e9), peak=2.3, forward=0.1)
    for first, second in ((mild, harsh), (harsh, mild)):
        figures = bandswitch.bench_figures((first, second))
        assert figures["peak_v"] == pytest.approx(2.3)
        assert figures["forward_v"] == pytest.approx(0.45)
        assert figures["peak_msb_on_v"] == first["peak"]
        assert figures["forward_msb_off_v"] == second["forward"]


# netlist

def test_merged_netlist_joins_identical_fingers_only():
    text = """* cells
.subckt bank tp tn vss
X0 dn3 sg3 dp3 vss sky130_fd_pr__nfet_01v8 ad=0.74 pd=4.83 as=0.74 ps=4.83 w=4.5 l=0.15
X1 dn3 sg3 dp3 vss sky130_fd_pr__nfet_01v8 ad=0.74 pd=4.83 as=0.74 ps=4.83 w=4.5 l=0.15
X2 dp3 sg3 dn3 vss sky130_fd_pr__nfet_01v8 ad=0.74 pd=4.83 as=0.74 ps=4.83 w=4.5 l=0.15
X3 dn3 sg3 dp3 vss sky130_fd_pr__nfet_01v8 ad=0.74 pd=4.83 as=1.39 ps=9.62 w=4.5 l=0.15
X4 tp dp3 sky130_fd_pr__cap_mim_m3_1 l=12.82 w=12.82
X5 dn3 sg3 dp3 vss sky130_fd_pr__nfet_01v8 ad=0.74 pd=4.83 as=0.74 ps=4.83 w=4.5 l=0.15
X6 dn3 sg3 dp3 vss sky130_fd_pr__nfet_01v8 w=4.5
+ l=0.15
.ends bank
.subckt other a b vss
X0 dn3 sg3 dp3 vss sky130_fd_pr__nfet_01v8 ad=0.74 pd=4.83 as=0.74 ps=4.83 w=4.5 l=0.15
.ends other
"""
    merged = bandswitch.merged_netlist(text).splitlines()
    bank = merged[merged.index(".subckt bank tp tn vss"):merged.index(".ends bank")]
    assert "X0 dn3 sg3 dp3 vss sky130_fd_pr__nfet_01v8 ad=0.74 pd=4.83 as=0.74 ps=4.83 w=4.5 l=0.15 m=3" in bank
    assert "X2 dp3 sg3 dn3 vss sky130_fd_pr__nfet_01v8 ad=0.74 pd=4.83 as=0.74 ps=4.83 w=4.5 l=0.15" in bank
    assert "X3 dn3 sg3 dp3 vss sky130_fd_pr__nfet_01v8 ad=0.74 pd=4.83 as=1.39 ps=9.62 w=4.5 l=0.15" in bank
    assert "X4 tp dp3 sky130_fd_pr__cap_mim_m3_1 l=12.82 w=12.82" in bank
    assert "X6 dn3 sg3 dp3 vss sky130_fd_pr__nfet_01v8 w=4.5" in bank and "+ l=0.15" in bank
    assert not any(line.startswith(("X1 ", "X5 ")) for line in merged)
    assert merged.count("X0 dn3 sg3 dp3 vss sky130_fd_pr__nfet_01v8 ad=0.74 pd=4.83 as=0.74 ps=4.83 w=4.5 l=0.15") == 1
