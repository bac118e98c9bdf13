"""Known-answer tests of the event-driven loop model."""

import math

import numpy as np
import pytest
import scipy.linalg

from model.events import HOLD_DELAY, Loop, LoopParams

F_OUT = 4.0e9
KVCO = 164e6


def params(**changes):
    bands = np.linspace(4.52e9, 3.65e9, 16)
    values = dict(
        icp=260e-6, rz=14.65e3, cz=27.2e-12, cp=0.33e-12, r3=12e3, c3=0.7e-12,
        vdd=1.8, vmid=0.9, vlo=0.7, vhi=1.1, cal_tau=0.5e-6,
        bands=bands - bands[8] + F_OUT,
        tuning=[(-0.9, -KVCO * 0.9), (0.9, KVCO * 0.9)],
        reset_pulse=200e-12, bank_tau=250e-9, bank_offset=-30e6,
    )
    values.update(changes)
    return LoopParams(**values)


def charge(p, nodes):
    return p.cp * nodes[0] + p.cz * nodes[1] + p.c3 * nodes[2]


def run(loop, cycles, **inputs):
    settings = dict(band_g=loop.band, band_ds=loop.band, cal=0, cp_en=1, hold_arm=1)
    settings.update(inputs)
    return [loop.step(**settings) for _ in range(cycles)]


def linear_phase(p, theta, times):
    """Phase error of the continuous linear loop: mean pump current Icp theta / T."""
    period = p.period
    a = np.array([
        [-(1 / p.rz + 1 / p.r3) / p.cp, 1 / (p.rz * p.cp), 1 / (p.r3 * p.cp), p.icp / period / p.cp],
        [1 / (p.rz * p.cz), -1 / (p.rz * p.cz), 0, 0],
        [1 / (p.r3 * p.c3), 0, -1 / (p.r3 * p.c3), 0],
        [0, 0, -KVCO / F_OUT, 0],
    ])
    start = np.array([0.0, 0.0, 0.0, theta])
    return np.array([(scipy.linalg.expm(a * t) @ start)[3] for t in times])


# filter

@pytest.mark.parametrize("current, duration", [(260e-6, 3e-9), (-150e-6, 40e-9)])
def test_pump_charge_lands_on_the_filter(current, duration):
    p = params()
    loop = Loop(p)
    network = loop.networks[False]
    start = [0.9, 0.85, 0.95]
    nodes, _ = network.advance(start, current, duration)
    assert charge(p, nodes) - charge(p, start) == pytest.approx(current * duration, rel=1e-9)


def test_filter_settles_at_charge_over_total_capacitance():
    p = params()
    network = Loop(p).networks[False]
    nodes, _ = network.advance([0.0, 0.0, 0.0], 100e-6, 2e-9)
    nodes, _ = network.advance(nodes, 0.0, 50e-6)
    total = p.cp + p.cz + p.c3
    np.testing.assert_allclose(nodes, 100e-6 * 2e-9 / total, rtol=1e-6)


def test_vctrl_integral_matches_a_fine_sum():
    p = params()
    network = Loop(p).networks[False]
    start = [1.0, 0.8, 0.9]
    _, integral = network.advance(start, 200e-6, 5e-9)
    steps = np.linspace(0, 5e-9, 2001)
    vctrl = [network.advance(start, 200e-6, h)[0][2] for h in steps]
    assert integral == pytest.approx(np.trapezoid(vctrl, steps), rel=1e-6)


def test_a_stuck_dn_sinks_the_pump_until_the_cycle_ends():
    p = params()
    loop = Loop(p)
    before = charge(p, loop.nodes)
    cycle = run(loop, 1, hold_arm=0, ref_present=False)[0]
    edge = cycle.fb_edges[0]
    assert cycle.up_width == 0.0
    assert cycle.dn_width == pytest.approx(p.period / 2 - edge, rel=1e-9)
    assert charge(p, loop.nodes) - before == pytest.approx(-p.icp * cycle.dn_width, rel=1e-6)
    assert cycle.wide


def test_hold_arm_stops_a_stuck_dn_after_the_missing_reference_stop():
    p = params()
    loop = Loop(p)
    before = charge(p, loop.nodes)
    run(loop, 3, hold_arm=1, ref_present=False)
    lost = before - charge(p, loop.nodes)
    assert lost == pytest.approx(p.icp * p.miss_stop, rel=1e-6)


def test_hold_arm_leaves_a_short_dn_first_pulse_alone():
    p = params()
    charges = []
    for hold_arm in (0, 1):
        loop = Loop(p, phase=-300e-12)
        before = charge(p, loop.nodes)
        cycle = run(loop, 1, hold_arm=hold_arm)[0]
        charges.append(charge(p, loop.nodes) - before)
        assert cycle.dn_width == pytest.approx(300e-12 + p.reset_pulse, abs=1e-15)
    assert charges[1] == pytest.approx(charges[0], rel=1e-9)
    assert charges[0] == pytest.approx(-p.icp * 300e-12, rel=1e-3)


def test_hold_arm_stops_an_up_pulse_only_after_wide():
    p = params()
    loop = Loop(p, phase=2.5e-9)
    before = charge(p, loop.nodes)
    run(loop, 1, hold_arm=1)
    gained = charge(p, loop.nodes) - before
    assert gained == pytest.approx(p.icp * (p.wide_threshold + HOLD_DELAY), rel=1e-6)


def test_no_pump_without_cp_en():
    p = params()
    loop = Loop(p, phase=300e-12)
    cycle = run(loop, 1, cp_en=0)[0]
    assert cycle.up_width == pytest.approx(300e-12 + p.reset_pulse, abs=1e-15)
    assert loop.nodes == pytest.approx([p.vmid] * 3, abs=1e-12)


def test_a_returning_reference_resets_the_stuck_dn():
    p = params()
    loop = Loop(p)
    run(loop, 4, cp_en=0, ref_present=False)
    cycle = run(loop, 1, cp_en=0)[0]
    assert cycle.up_width == pytest.approx(p.reset_pulse, abs=1e-15)
    assert cycle.dn_width == pytest.approx(p.period / 2 + p.reset_pulse, abs=1e-15)
    assert cycle.wide_spans[-1][1] == pytest.approx(cycle.t_ref + p.reset_pulse, abs=1e-15)
    assert not run(loop, 1, cp_en=0)[0].wide


@pytest.mark.parametrize("cal, level", [(1, "vmid"), (2, "vlo"), (3, "vhi")])
def test_cal_pulls_the_filter_through_its_time_constant(cal, level):
    p = params()
    loop = Loop(p, vctrl=1.3)
    target = getattr(p, level)
    cycles = round(p.cal_tau / p.period)
    run(loop, cycles, cal=cal)
    remaining = (loop.nodes[1] - target) / (1.3 - target)
    assert remaining == pytest.approx(math.exp(-1), abs=0.04)
    run(loop, 5 * cycles, cal=cal)
    assert loop.vctrl == pytest.approx(target, abs=1e-3)


# PFD and dividers

def test_an_exact_lock_stays_put():
    p = params()
    loop = Loop(p)
    cycles = run(loop, 1000)
    assert max(abs(c.phase_error) for c in cycles) < 1e-14
    assert abs(loop.vctrl - p.vmid) < 1e-6
    assert all(c.up_width == pytest.approx(p.reset_pulse) for c in cycles)
    assert all(c.dn_width == pytest.approx(p.reset_pulse) for c in cycles)
    assert all(len(c.fb_edges) == 1 and not c.wide for c in cycles)


@pytest.mark.parametrize("phase", [60e-12, -60e-12])
def test_pulse_widths_follow_the_phase_and_its_sign(phase):
    p = params()
    loop = Loop(p, phase=phase)
    cycle = run(loop, 1)[0]
    assert cycle.phase_error == pytest.approx(phase, abs=1e-15)
    assert cycle.up_width - cycle.dn_width == pytest.approx(phase, abs=1e-15)
    assert min(cycle.up_width, cycle.dn_width) == pytest.approx(p.reset_pulse)
    assert (loop.vctrl > p.vmid) == (phase > 0)


@pytest.mark.parametrize("phase, wide", [(0.7e-9, False), (0.9e-9, True), (-0.9e-9, True)])
def test_wide_marks_a_pulse_over_the_threshold(phase, wide):
    loop = Loop(params(), phase=phase)
    assert run(loop, 1, cp_en=0)[0].wide == wide


@pytest.mark.parametrize("frequency", [4.10e9, 3.95e9])
def test_feedback_and_clk_div_count_the_tank_over_n(frequency):
    p = params()
    loop = Loop(p, band=8, vctrl=p.vmid + (frequency - F_OUT) / KVCO)
    cycles = run(loop, 1024, cp_en=0)
    edges = sum(len(c.fb_edges) for c in cycles)
    assert edges == pytest.approx(1024 * frequency / F_OUT, abs=1)
    assert all(c.fb_edges == c.clk_div_edges for c in cycles)
    assert np.mean([c.frequency for c in cycles]) == pytest.approx(frequency, rel=1e-6)


def test_clk_div_period_is_two_feedback_periods():
    loop = Loop(params())
    run(loop, 7, cp_en=0)
    assert loop.clk_div == 1


def test_gate_word_change_leaves_a_decaying_offset():
    p = params()
    loop = Loop(p, band=9)
    run(loop, 1, band_g=9, band_ds=9, cp_en=0)
    start = loop.time
    cycles = run(loop, 20, band_g=8, band_ds=8, cp_en=0)
    for cycle in cycles[5:]:
        t0 = cycle.t_ref - p.period / 2 - start
        mean = p.bank_offset * p.bank_tau * (math.exp(-t0 / p.bank_tau)
                                             - math.exp(-(t0 + p.period) / p.bank_tau)) / p.period
        assert cycle.frequency == pytest.approx(p.bands[8] + mean, abs=0.05e6)


def test_icp_trim_scales_the_pump():
    p = params()
    steps = {}
    for trim in (1, 3):
        loop = Loop(p, phase=100e-12)
        before = charge(p, loop.nodes)
        run(loop, 1, icp_trim=trim)
        steps[trim] = charge(p, loop.nodes) - before
    assert steps[3] / steps[1] == pytest.approx(1.5625, rel=1e-4)


# closed loop

def test_a_phase_step_decays_as_the_linear_loop_predicts():
    p = params()
    loop = Loop(p, phase=50e-12)
    cycles = run(loop, 400)
    times = np.array([c.t_ref for c in cycles])
    phase = np.array([c.phase_error for c in cycles])
    assert np.max(np.abs(phase - linear_phase(p, 50e-12, times))) < 0.1 * 50e-12
    doubled = linear_phase(params(icp=2 * p.icp), 50e-12, times)
    assert np.max(np.abs(phase - doubled)) > 0.2 * 50e-12


def test_a_swapped_tuning_sign_is_refused():
    with pytest.raises(ValueError):
        params(tuning=[(-0.9, KVCO * 0.9), (0.9, -KVCO * 0.9)])
    with pytest.raises(ValueError):
        params(tuning=lambda dv: -KVCO * dv)


def test_a_callable_tuning_gives_the_table_result():
    table = Loop(params(), phase=30e-12)
    curve = Loop(params(tuning=lambda dv: KVCO * dv), phase=30e-12)
    a, b = run(table, 50), run(curve, 50)
    assert a[-1].vctrl == pytest.approx(b[-1].vctrl, abs=1e-9)


# measured charge curve

def bent_table(icp, large):
    """Charge per cycle with slope icp within 20 ps of zero and `large` beyond."""
    return [(-1.2e-9, -icp * 20e-12 - large * 1.18e-9), (-20e-12, -icp * 20e-12), (0.0, 0.0),
            (20e-12, icp * 20e-12), (1.2e-9, icp * 20e-12 + large * 1.18e-9)]


def test_a_straight_charge_table_gives_the_icp_trajectory():
    p = params()
    straight = params(charge=[(-2e-9, -2e-9 * p.icp), (0.0, 0.0), (2e-9, 2e-9 * p.icp)])
    a, b = run(Loop(p, phase=1e-9), 60), run(Loop(straight, phase=1e-9), 60)
    assert [c.phase_error for c in b] == pytest.approx([c.phase_error for c in a], abs=1e-15)
    assert b[-1].vctrl == pytest.approx(a[-1].vctrl, abs=1e-9)


def test_a_bent_table_carries_its_own_charge_in_the_first_cycles():
    # with the large-signal slope at 60 % of icp, a cycle of offset x (beyond 20 ps) carries
    # icp 20 ps + 0.6 icp (x - 20 ps)
    p = params(charge=bent_table(260e-6, 0.6 * 260e-6))
    loop = Loop(p, phase=1e-9)
    straight = Loop(params(), phase=1e-9)
    for _ in range(3):
        before = charge(p, loop.nodes)
        cycle = run(loop, 1)[0]
        offset = cycle.up_width - cycle.dn_width
        assert 0.5e-9 < offset < 1e-9
        expected = 260e-6 * 20e-12 + 0.6 * 260e-6 * (offset - 20e-12)
        assert charge(p, loop.nodes) - before == pytest.approx(expected, rel=1e-6)
    reference = run(straight, 3)
    assert cycle.phase_error - reference[-1].phase_error > 30e-12


def test_a_negative_step_follows_the_table_left_of_zero():
    p = params(charge=bent_table(260e-6, 1.5 * 260e-6))
    loop = Loop(p, phase=-500e-12)
    before = charge(p, loop.nodes)
    cycle = run(loop, 1)[0]
    offset = cycle.up_width - cycle.dn_width
    expected = -260e-6 * 20e-12 + 1.5 * 260e-6 * (offset + 20e-12)
    assert offset < -400e-12
    assert charge(p, loop.nodes) - before == pytest.approx(expected, rel=1e-6)


def test_charge_at_zero_offset_sets_the_static_error():
    # the table crosses zero charge at +8 ps, so the loop settles with fb 8 ps late
    shifted = [(x, 260e-6 * (x - 8e-12)) for x in (-2e-9, -50e-12, 0.0, 50e-12, 2e-9)]
    cycles = run(Loop(params(charge=shifted), phase=100e-12), 500)
    assert cycles[-1].phase_error == pytest.approx(8e-12, abs=0.3e-12)


@pytest.mark.parametrize("table", [
    [(-1e-9, -1e-13), (float("nan"), 0.0), (1e-9, 1e-13)],
    [(1e-9, 1e-13), (-1e-9, -1e-13)],
    [(-1e-9, 1e-13), (1e-9, -1e-13)],
    [(1e-11, 1e-15), (1e-9, 1e-13)],
    [(0.0, 0.0)],
    [(-1e-9, -1e-13, 0.0), (1e-9, 1e-13, 0.0)],
    "table",
])
def test_a_garbled_charge_table_fails(table):
    with pytest.raises(ValueError):
        params(charge=table)


# garbled input

@pytest.mark.parametrize("changes", [
    dict(icp=float("nan")),
    dict(cz=-27e-12),
    dict(bands=list(np.linspace(4.5e9, 3.6e9, 15))),
    dict(bands=list(np.linspace(3.6e9, 4.5e9, 16))),
    dict(vlo=1.0),
    dict(vhi=1.9),
    dict(tuning=[(0.2, 1e6), (-0.2, -1e6)]),
    dict(tuning=[(0.0, 0.0)]),
    dict(tuning=[(-0.2, -1e6), (0.2, float("inf"))]),
    dict(reset_pulse=1.5e-9),
    dict(bank_offset=float("nan")),
    dict(n=32.0),
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ValueError):
        params(**changes)


def test_a_missing_parameter_fails():
    with pytest.raises(TypeError):
        LoopParams(icp=260e-6)


@pytest.mark.parametrize("inputs", [
    dict(band_g=16), dict(band_ds=-1), dict(cal=4), dict(icp_trim=4), dict(band_g=8.0),
])
def test_garbled_step_inputs_fail(inputs):
    loop = Loop(params())
    with pytest.raises(ValueError):
        run(loop, 1, **inputs)


def test_a_start_outside_the_rails_fails():
    with pytest.raises(ValueError):
        Loop(params(), vctrl=2.0)
