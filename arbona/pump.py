"""The pump bench: charge per reference cycle against offset, control ripple, and the oscillator's gain.

Run by signoff as a command bench at every corner and mismatch sample. PFD, pump, bias, filter and
varactor are transistors from $SIGNOFF_NETLIST, with reference and feedback edges through kit cells.
A mismatch sample runs the charge curves alone, since its row reads only the static phase error.
"""

import os
import sys
import time

import numpy as np

from . import measure, spice
from .loop import F_OUT, F_REF, N_DIV, T_REF, Corner, band_word

LEVEL_NAMES = ("low", "vmid", "high")
# The points beyond 320 ps, four times the limit, run only when the zero lies out there, so a
# pump that far off still gives its figure instead of voiding the run.
OFFSETS = (-1280e-12, -640e-12, -320e-12, -160e-12, -80e-12, -40e-12, -20e-12, 0.0,
           20e-12, 40e-12, 80e-12, 160e-12, 320e-12, 640e-12, 1280e-12)
GAIN_SPAN = 20e-12
# Each curve starts at +-GAIN_SPAN and adds the points of OFFSETS that bracket its zero, and the
# next one out where the estimate lies closer than this to a point, so the pair is found in one step.
BRACKET_MARGIN = 4e-12

FIRST_EDGE = 2e-9
# The charge is read over one period that holds the second reference edge and the falling edges
# of the first, so a run stops before the falling edges of the second (within 0.04 fC of the
# period from 8 to 16 ns, scratch run of a tt sample).
CHARGE_FROM = FIRST_EDGE + T_REF / 2 - 0.5e-9
RELEASE_CYCLES = 1
RIPPLE_CYCLES = 4
RIPPLE_WINDOW = 3
RIPPLE_HARMONICS = 6
MAX_STEP = 100e-12

# First band of the search at each process: the lower of the two that straddle 4 GHz at vmid in
# this deck in the CI run of 7faa633. The walk finds the nearest band from any start.
START_BANDS = {"ff": 3}
START_BAND = 4
KVCO_GUESS = 164e6
KVCO_SPAN = 0.2
VCO_STOP = 16e-9
VCO_FROM = 8e-9
VCO_RISES = 29
WINDOW_MARGIN = 0.4

CENTRE_KVCO = 164e6
AC_POINTS = "dec 40 10k 300meg"
SAME_SAMPLE = 0.3e-15
# A tight truncation-error tolerance with a long maximum step gives the charge per cycle within
# 1 % of a 2 ps fixed step in a fifth of the time.
TRAN_OPTIONS = ("method=trap trtol=1 reltol=2e-4", "method=trap trtol=1 reltol=1e-4", "method=trap trtol=1")


# measurements

def bracket(offsets, charges):
    """Offsets and charges in rising order, and the index k of the pair k, k+1 that brackets zero charge.
    Several crossings mean a broken curve and are refused."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise measure.MeasureError("a charge curve needs two or more offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a charge curve holds a value that is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("a charge curve repeats an offset")
    sign = np.sign(charges)
    change = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    exact = np.nonzero(sign == 0)[0]
    if change.size + exact.size > 1:
        raise measure.MeasureError("the charge curve crosses zero more than once")
    if change.size == 0 and exact.size == 0:
        raise measure.MeasureError("the charge curve does not cross zero within the offsets run")
    if exact.size:
        k = min(exact[0], offsets.size - 2)
    else:
        k = change[0]
    return offsets, charges, int(k)


def zero_crossing(offsets, charges):
    """Offset at which the net charge per cycle is zero, by linear interpolation between the two
    samples that bracket it (the static phase error, positive for a late feedback edge)."""
    offsets, charges, k = bracket(offsets, charges)
    if charges[k] == 0:
        return float(offsets[k])
    return float(offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k]))


def lock_slope(offsets, charges):
    """Charge per second of offset across the pair of samples that brackets the zero-charge point,
    where the loop sits in lock (an effective pump current, A)."""
    offsets, charges, k = bracket(offsets, charges)
    slope = (charges[k + 1] - charges[k]) / (offsets[k + 1] - offsets[k])
    if not slope > 0:
        raise measure.MeasureError(f"the charge falls as the feedback edge comes later ({slope * 1e6:.1f} uA); up and dn are swapped")
    return float(slope)


def offsets_wanted(offsets, charges, grid=OFFSETS, margin=BRACKET_MARGIN):
    """Points of `grid` still to run so that two neighbours on it bracket zero charge; none once they do.

    The zero is estimated between the pair that changes sign, or by a straight line through the two
    points nearest it. The grid pair about the estimate is asked for, with the next point out where
    the estimate lies within `margin` of one end."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    grid = np.sort(np.asarray(grid, dtype=float))
    if offsets.size < 2 or offsets.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("a charge curve needs two or more offsets with one finite charge each")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    done = np.isclose(grid[:, None], offsets[None, :], rtol=0, atol=1e-15).any(axis=1)

    change = np.nonzero(np.sign(charges[:-1]) * np.sign(charges[1:]) <= 0)[0]
    if change.size:
        k = change[0]
    elif charges[-1] < 0:
        k = offsets.size - 2
    else:
        k = 0
    (x0, x1), (q0, q1) = offsets[k:k + 2], charges[k:k + 2]
    if not (q1 - q0) / (x1 - x0) > 0:
        raise measure.MeasureError("the charge falls as the feedback edge comes later; up and dn are swapped")
    estimate = x0 - q0 * (x1 - x0) / (q1 - q0)

    if change.size and not np.any(~done & (grid > x0) & (grid < x1)):
        return []
    above = int(np.searchsorted(grid, estimate))
    if above == 0 or above == grid.size:
        if change.size == 0 and done[min(above, grid.size - 1)]:
            raise measure.MeasureError(f"the charge curve does not cross zero within +-{grid[-1] * 1e12:g} ps "
                                       f"(estimate {estimate * 1e12:.0f} ps)")
        above = min(max(above, 1), grid.size - 1)
    wanted = {above - 1, above}
    if estimate - grid[above - 1] < margin and above >= 2:
        wanted.add(above - 2)
    if grid[above] - estimate < margin and above + 1 < grid.size:
        wanted.add(above + 1)
    return [float(grid[index]) for index in sorted(wanted) if not done[index]]


def charge_slope(offsets, charges, span=GAIN_SPAN):
    """Charge per second of offset about zero offset, from the samples at -span and +span (an effective current, A)."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("a charge curve needs one finite charge for each offset")
    low = np.nonzero(np.isclose(offsets, -span, rtol=0, atol=1e-15))[0]
    high = np.nonzero(np.isclose(offsets, span, rtol=0, atol=1e-15))[0]
    if low.size != 1 or high.size != 1:
        raise measure.MeasureError(f"the charge curve needs exactly one sample at each of -{span * 1e12:g} and +{span * 1e12:g} ps")
    slope = (charges[high[0]] - charges[low[0]]) / (2 * span)
    if not slope > 0:
        raise measure.MeasureError(f"the charge falls as the feedback edge comes later ({slope * 1e6:.1f} uA); up and dn are swapped")
    return float(slope)


def tone_amplitude(t, v, frequency, cycles, harmonics=RIPPLE_HARMONICS):
    """Peak amplitude of the component at `frequency` over the last `cycles` whole periods of v(t).

    A straight line is fitted with the tone and its harmonics, because the filter drifts slowly at
    any offset that is not exactly the zero-charge point, and a line removed on its own would take
    part of the tone with it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t, v = measure._check_trace(t, v)
    if frequency <= 0 or cycles < 1 or harmonics < 1:
        raise measure.MeasureError("the tone needs a positive frequency, one cycle or more and one harmonic or more")
    period = 1.0 / frequency
    start = t[-1] - cycles * period
    if start < t[0]:
        raise measure.MeasureError(f"the trace is shorter than {cycles} periods")
    points = 64 * harmonics * cycles
    grid = start + (np.arange(points) + 0.5) * (cycles * period / points)
    samples = np.interp(grid, t, v)
    x = (grid - start) / (cycles * period) - 0.5
    columns = [np.ones_like(grid), x]
    for h in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * h * frequency * grid), np.sin(2 * np.pi * h * frequency * grid)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def spur_dbc(kvco, amplitude, f_ref=F_REF):
    """Reference sideband of narrowband FM by a tone of peak `amplitude` (V) at f_ref on vctrl, Kvco in Hz/V."""
    if not (kvco > 0 and amplitude > 0 and f_ref > 0):
        raise measure.MeasureError("the spur needs a positive Kvco, ripple amplitude and reference frequency")
    return float(20 * np.log10(kvco * amplitude / (2 * f_ref)))


def worst_phase_error(zeros):
    """Largest magnitude among the zero-charge offsets of the levels."""
    values = np.array(list(zeros.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite zero-charge offset to choose from")
    return float(np.max(np.abs(values)))


def worst_spur(spurs):
    """Highest spur among the levels."""
    values = np.array(list(spurs.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite spur to choose from")
    return float(np.max(values))


def open_loop(frequency, impedance, icp, kvco, n=N_DIV):
    """Open-loop gain of the phase loop from the pump's effective current (A), the transimpedance
    from pump output current to vctrl (ohm) and Kvco (Hz/V)."""
    frequency = np.asarray(frequency, dtype=float)
    return icp * np.asarray(impedance) * kvco / (1j * 2 * np.pi * frequency * n)


def crossover(frequency, loop):
    """Unity-gain frequency and phase margin (deg) of an open loop sampled on rising frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 2:
        raise measure.MeasureError("an open loop needs two or more frequencies with one gain each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("an open loop needs finite gains on rising frequencies")
    magnitude = np.log(np.abs(loop))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if below.size == 0:
        raise measure.MeasureError("the open loop does not cross unity gain within the frequencies given")
    k = below[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
    phase = np.unwrap(np.angle(loop))
    at_crossing = phase[k] + share * (phase[k + 1] - phase[k])
    margin = (np.degrees(at_crossing) + 360) % 360 - 180
    return float(np.exp(log_f)), float(margin)


# decks

def static_levels(vdd):
    """Logic high and low for the control pins, each from a kit inverter.

    The kit's conb_1 tie cell is avoided because its res_generic_po draws a mismatch sample
    (seed 3 at tt) that sends its HI output to 12 V and stops the transient.
    """
    return "\n".join([
        "vtielow tielow 0 0",
        f"vtiehigh tiehigh 0 {vdd}",
        "xtiehi tielow 0 0 vddb vddb hi sky130_fd_sc_hd__inv_2",
        "xtielo tiehigh 0 0 vddb vddb lo sky130_fd_sc_hd__inv_2",
    ])


def edge_sources(vdd):
    """Reference and feedback at 125 MHz, each through two kit inverters; `offset` delays fb."""
    high = T_REF / 2 - 50e-12
    return "\n".join([
        f"vrefsrc refsrc 0 pulse(0 {vdd} {FIRST_EDGE:.4e} 50p 50p {high:.4e} {T_REF:.4e})",
        "xref1 refsrc 0 0 vddb vddb refb sky130_fd_sc_hd__inv_2",
        "xref2 refb 0 0 vddb vddb ref sky130_fd_sc_hd__inv_4",
        f"vfbsrc fbsrc 0 pulse(0 {vdd} {{{FIRST_EDGE:.4e}+offset}} 50p 50p {high:.4e} {T_REF:.4e})",
        "xfb1 fbsrc 0 0 vddb vddb fbb sky130_fd_sc_hd__inv_2",
        "xfb2 fbb 0 0 vddb vddb fb sky130_fd_sc_hd__inv_4",
    ])


def pump_circuit(corner, tank_cm, options=TRAN_OPTIONS[0], small_signal=False):
    """PFD, pump, bias, filter and varactor, with the pump output held at `level` until `release`.

    The transient decks of one run use this same text, so a mismatch sample draws the same devices
    in each. The small-signal deck adds a choke that holds the pump output's operating point and a
    test current into it. With `tank_cm` None the varactor is left out, for the charge decks: the
    held output makes it a mere load on vctrl there, and it comes after the pump's devices, so
    their mismatch draws stay the same.
    """
    if small_signal:
        fixture = "lac out acm 1e4\nvac acm 0 {level}\niinj 0 out dc 0 ac 1\n"
    else:
        fixture = ""
    if tank_cm is None:
        varactor = ""
    else:
        varactor = f"xvar tank tank varin vdd 0 varactor\nvtank tank 0 {tank_cm:.4f}\n"
    vdd = corner.vdd
    return f"""
.param offset=0 level={vdd / 2:.4f} release=1 hold=1
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
{static_levels(vdd)}

* edges
{edge_sources(vdd)}

* blocks; cp_en high, hold_arm low, icp_trim 01, cal 00
xbias ivco icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
xpfd ref fb up upb dn dnb wide wide_seen lo vdd 0 pfd
xcp up upb dn dnb hi lo wide lo hi lo lo vmid vlo vhi icp out vdd 0 cp
vsense out lfin 0
xlf lfin vctrl 0 loop_filter
vsvar vctrl varin 0
{varactor}cw_vco vctrl 0 5f

* next stages: bias diodes of the consuming blocks, controller inputs
xlvco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xldiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwide wide 0 0 vddb vddb wide_logic sky130_fd_sc_hd__buf_2
xseen wide_seen 0 0 vddb vddb seen_logic sky130_fd_sc_hd__buf_2

* bench fixtures: the switch holds the pump output at level and takes its current until release
vhctl hctl 0 pwl(0 {{hold}} {{release}} {{hold}} {{release+50p}} 0)
shold out outm hctl 0 swhold
vhold outm 0 {{level}}
{fixture}.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* The transient's operating point holds vctrl at level, because from a cold start the
* varactor model's cosh overflows in the first Newton steps. It also starts both PFD
* flip-flops reset: some mismatch samples otherwise find an operating point with dn set,
* and the PFD then pairs each fb edge with the wrong reference edge.
.ic v(vctrl)={{level}} v(varin)={{level}} v(xpfd.qu)=0 v(xpfd.qd)=0
.options {options}
"""


def level_values(corner):
    """The ends of the control window and its centre, where the loop can lock."""
    return [("low", WINDOW_MARGIN), ("vmid", corner.vdd / 2), ("high", corner.vdd - WINDOW_MARGIN)]


def is_sample():
    """True in a mismatch sample, where signoff sets SIGNOFF_SEED (it is empty in a nominal run)."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def charge_control(points):
    """Net charge into the held output over one reference cycle at each (key, level, offset)."""
    start = CHARGE_FROM
    stop = start + T_REF
    lines = [".control", "set num_threads=1"]
    for key, level, offset in points:
        lines += [
            f"alterparam level = {level:.5f}",
            f"alterparam offset = {offset:.4e}",
            "reset",
            f"tran 2p {stop:.4e} 0 {MAX_STEP:.1e}",
            f"meas tran q integ i(vhold) from={start:.4e} to={stop:.4e}",
            f'echo "q_{key} = $&q"',
        ]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def run_pump(corner, tank_cm, control, folder, name):
    """Run the pump circuit with a control block, retried with other tolerances where the time step collapses.

    A few mismatch samples stop with a time step too small at one set of tolerances and run at
    another, so each set is tried in turn before the run counts as failed.
    """
    failure = None
    for options in TRAN_OPTIONS:
        deck = corner.deck(f"pump bench, {name}", pump_circuit(corner, tank_cm, options) + control, parents=())
        try:
            return spice.run(deck, folder, name)
        except spice.SimulationError as exc:
            if "timestep too small" not in str(exc).lower():
                raise
            print(f"{name}: time step too small with {options}", file=sys.stderr)
            failure = exc
    raise failure


def charge_points(corner, points, folder, name):
    """Charge per cycle (C) at each (key, level, offset), from one ngspice run: {key: charge}."""
    found = spice.figures(run_pump(corner, None, charge_control(points), folder, name))
    missing = [key for key, _, _ in points if f"q_{key}" not in found]
    if missing:
        raise spice.SimulationError(f"{name}: no figure q_{missing[0]}")
    return {key: found[f"q_{key}"] for key, _, _ in points}


def charge_curves(corner, tank_cm, levels, offsets, folder, name):
    """Charge per cycle (C) at each offset, for each level, from one ngspice run.
    `tank_cm` is not used: the charge decks hold the pump output and leave the varactor out."""
    points = [(f"{level}_{index}", value, offset) for level, value in levels for index, offset in enumerate(offsets)]
    found = charge_points(corner, points, folder, name)
    return {level: np.array([found[f"{level}_{index}"] for index in range(len(offsets))]) for level, _ in levels}


def pump_gain(corner):
    """Small-signal pump gain at the corner: charge per reference cycle per second of offset at the
    zero-charge point, at vmid with icp_trim 01 (an effective pump current, A).
    `corner` is arbona.loop.Corner(); the runs go to its folder under pump_gain/."""
    levels = [level for level in level_values(corner) if level[0] == "vmid"]
    curves, offsets, _ = zero_points(corner, corner.folder / "pump_gain", levels)
    return lock_slope(offsets["vmid"], curves["vmid"])


def ripple_control(corner, offsets, repeat):
    """Lock-like runs: the pump held at each level for one cycle, then released into the filter.
    Then one charge point of the charge decks again, to show that both drew the same sample."""
    release = FIRST_EDGE + RELEASE_CYCLES * T_REF - T_REF / 4
    stop = release + RIPPLE_CYCLES * T_REF
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, value in level_values(corner):
        lines += [
            f"alterparam level = {value:.5f}",
            f"alterparam offset = {offsets[name]:.4e}",
            f"alterparam release = {release:.4e}",
            "reset",
            f"tran 2p {stop:.4e} 0 {MAX_STEP:.1e}",
            f"wrdata ripple_{name}.txt v(vctrl) v(out)",
        ]

    level, offset = repeat
    start = CHARGE_FROM
    lines += [
        "alterparam release = 1",
        f"alterparam level = {level:.5f}",
        f"alterparam offset = {offset:.4e}",
        "reset",
        f"tran 2p {start + T_REF:.4e} 0 {MAX_STEP:.1e}",
        f"meas tran q integ i(vhold) from={start:.4e} to={start + T_REF:.4e}",
        'echo "q_repeat = $&q"',
    ]

    lines += ["quit", ".endc"]
    return "\n".join(lines)


def transimpedance_control(lock_level):
    """Pump output current to vctrl at the lock point, with the loads of pump and varactor."""
    return "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "alterparam hold = 0",
        f"alterparam level = {lock_level:.5f}",
        "reset",
        f"ac {AC_POINTS}",
        "let zr = real(v(vctrl))",
        "let zi = imag(v(vctrl))",
        "let cpump = imag((1 - i(vsense))/v(out))/(2*pi*frequency)",
        "let cvar = imag(i(vsvar)/v(vctrl))/(2*pi*frequency)",
        "wrdata transimpedance.txt zr zi cpump cvar",
        "quit",
        ".endc",
    ])


def read_ripple(folder, name):
    table = spice.read_table(folder / f"ripple_{name}.txt", ["time", "v(vctrl)", "v(out)"])
    amplitude = tone_amplitude(table["time"], table["v(vctrl)"], F_REF, RIPPLE_WINDOW)
    drift = table["v(vctrl)"][-1] - table["v(vctrl)"][0]
    return amplitude, drift


def vco_deck(corner, band, vctrls):
    """The vco parent in one band at each control voltage, its tank loaded by divider and buffer."""
    level = {1: "hi", 0: "lo"}
    word = " ".join(level[b] for b in band_word(band))
    lines = [".control", "set num_threads=1"]
    for index, vctrl in enumerate(vctrls):
        lines += [
            f"alter vc dc = {vctrl:.5f}",
            f"tran 5p {VCO_STOP:.3e} 0 5p",
            "let vd = v(tp) - v(tn)",
            "let cm = (v(tp) + v(tn))/2",
            f"meas tran tfirst when vd=0 rise=1 td={VCO_FROM:.3e}",
            f"meas tran tlast when vd=0 rise={VCO_RISES} td={VCO_FROM:.3e}",
            f"meas tran tankcm avg cm from={VCO_FROM:.3e} to={VCO_STOP:.3e}",
            f"let freq = {VCO_RISES - 1}/(tlast - tfirst)",
            f'echo "f_{index} = $&freq"',
            f'echo "cm_{index} = $&tankcm"',
            "destroy all",
        ]
    lines += ["quit", ".endc"]
    body = f"""
vdd vdd 0 {corner.vdd}
vvco vddvco 0 {corner.vdd}
vddb vddb 0 {corner.vdd}
{static_levels(corner.vdd)}
xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
xlcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=7.83 l=2 ad=2.27 as=2.27 pd=16.24 ps=16.24

* control voltage behind a kit resistor, as from the filter
vc vcs 0 {corner.vdd / 2}
xrc vcs vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=10

xvco tp tn vctrl {word} {word} ibp vddvco 0 vco

* next stages on the tank
xdiv tp tn dp dn idiv vdd 0 div2_cml
xc2c dp dn c2cout ic2c vdd 0 cml2cmos
xobuf tp tn bufout ibuf vdd 0 out_buf
cbufout bufout 0 20f

.ic v(tp)={corner.vdd * 0.6:.3f} v(tn)={corner.vdd * 0.4:.3f}
.options method=trap
""" + "\n".join(lines)
    return corner.deck(f"vco in band {band}", body, parents=("vco",))


def vco_points(corner, band, vctrls, name):
    """Frequency and tank common mode at each control voltage in one band."""
    found = spice.figures(spice.run(vco_deck(corner, band, vctrls), corner.folder / "vco", name))
    points = []
    for index, vctrl in enumerate(vctrls):
        if f"f_{index}" not in found or f"cm_{index}" not in found:
            raise spice.SimulationError(f"{name}: the tank gave no frequency at vctrl {vctrl:.3f} V in band {band}")
        points.append((found[f"f_{index}"], found[f"cm_{index}"]))
    return points


def nearest_band(corner):
    """The band nearest 4.000 GHz at vmid, walking from the process's start band towards 4 GHz until
    two bands straddle it: the band, and its frequency and tank common mode at vmid."""
    vmid = corner.vdd / 2
    band = START_BANDS.get(os.environ.get("SIGNOFF_PROCESS", "tt"), START_BAND)
    found = {band: vco_points(corner, band, [vmid], f"band{band}")[0]}
    step = 1 if found[band][0] > F_OUT else -1
    while 0 <= band + step <= 15:
        following = band + step
        found[following] = vco_points(corner, following, [vmid], f"band{following}")[0]
        if (found[following][0] - F_OUT) * (found[band][0] - F_OUT) <= 0:
            break
        band = following
    best = min(found, key=lambda b: abs(found[b][0] - F_OUT))
    return best, found[best]


def oscillator_gain(corner):
    """Kvco (Hz/V) at 4.000 GHz in the band nearest it, the lock point and the tank common mode.

    The gain is the slope from vmid, already run in the band search, to a point KVCO_SPAN towards
    4 GHz. The nearest band lands within half a band step of vmid, so the lock point lies between."""
    band, (f_mid, cm_mid) = nearest_band(corner)
    vmid = corner.vdd / 2
    other = vmid + (KVCO_SPAN if f_mid < F_OUT else -KVCO_SPAN)
    ((f_other, cm_other),) = vco_points(corner, band, [other], f"kvco{band}")
    kvco = (f_other - f_mid) / (other - vmid)
    if not kvco > 0:
        raise measure.MeasureError(f"the oscillator slows as vctrl rises in band {band} ({kvco / 1e6:.1f} MHz/V)")
    lock = vmid + (F_OUT - f_mid) / kvco
    return {"band": band, "kvco": kvco, "lock": lock, "tank_cm": (cm_mid + cm_other) / 2}


def zero_points(corner, folder, levels):
    """Charge curves at the levels, run at +-GAIN_SPAN and then at the points that bracket each zero."""
    offsets = {name: [-GAIN_SPAN, GAIN_SPAN] for name, _ in levels}
    values = dict(levels)
    found = charge_points(corner, [(f"{name}_{index}", values[name], offset) for name, _ in levels
                                   for index, offset in enumerate(offsets[name])], folder, "charge")
    curves = {name: [found[f"{name}_{index}"] for index in range(2)] for name, _ in levels}

    for step in range(2, len(OFFSETS) + 1):
        wanted = {name: offsets_wanted(offsets[name], curves[name]) for name, _ in levels}
        points = [(f"{name}_{len(offsets[name]) + index}", values[name], offset)
                  for name, _ in levels for index, offset in enumerate(wanted[name])]
        if not points:
            break
        found = charge_points(corner, points, folder, f"charge{step}")
        for name, _ in levels:
            for index, offset in enumerate(wanted[name]):
                curves[name].append(found[f"{name}_{len(offsets[name]) + index}"])
            offsets[name] += wanted[name]

    offsets = {name: np.array(offsets[name]) for name, _ in levels}
    curves = {name: np.array(curves[name]) for name, _ in levels}
    zeros = {name: zero_crossing(offsets[name], curves[name]) for name, _ in levels}
    return curves, offsets, zeros


def print_charge_curves(offsets, curves):
    for name in LEVEL_NAMES:
        order = np.argsort(offsets[name])
        charges = " ".join(f"{o * 1e12:+.0f}:{q * 1e15:.3f}" for o, q in zip(offsets[name][order], curves[name][order]))
        print(f"charge per cycle at {name} (ps:fC): {charges}", file=sys.stderr)


def sample_main(corner, began):
    """A mismatch sample: the charge curves at the three levels and the static phase error, no spur."""
    curves, offsets, zeros = zero_points(corner, corner.folder, level_values(corner))
    gains = {name: charge_slope(offsets[name], curves[name]) for name in LEVEL_NAMES}
    print(f"phase_error_ps = {worst_phase_error(zeros) * 1e12:.2f}")
    print(f"gain_fc_ps = {gains['vmid'] * 1e3:.4f}")
    for name in LEVEL_NAMES:
        print(f"phase_error_ps_{name} = {zeros[name] * 1e12:.2f}")
        print(f"gain_fc_ps_{name} = {gains[name] * 1e3:.4f}")
    spice.print_times(began)
    print_charge_curves(offsets, curves)
    return 0


def main():
    began = time.monotonic()
    corner = Corner()
    folder = corner.folder
    if is_sample():
        return sample_main(corner, began)

    # oscillator gain at the lock point
    vco = oscillator_gain(corner)
    lock_level = float(np.clip(vco["lock"], WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN))

    # charge per cycle against offset, untrimmed
    curves, offsets, zeros = zero_points(corner, folder, level_values(corner))
    gains = {name: charge_slope(offsets[name], curves[name]) for name in LEVEL_NAMES}
    lock_gains = {name: lock_slope(offsets[name], curves[name]) for name in LEVEL_NAMES}

    # lock-like ripple, same sample, filter transimpedance
    vmid = dict(level_values(corner))["vmid"]
    repeat_index = int(np.argmin(np.abs(offsets["vmid"] + GAIN_SPAN)))
    control = ripple_control(corner, zeros, (vmid, -GAIN_SPAN))
    found = spice.figures(run_pump(corner, vco["tank_cm"], control, folder, "ripple"))
    if "q_repeat" not in found:
        raise spice.SimulationError("ripple: no figure q_repeat")
    if abs(found["q_repeat"] - curves["vmid"][repeat_index]) > SAME_SAMPLE:
        raise measure.MeasureError("the ripple deck does not reproduce the charge deck's point at vmid "
                                   f"({found['q_repeat'] * 1e15:.3f} against {curves['vmid'][repeat_index] * 1e15:.3f} fC), "
                                   "so the two decks did not draw the same mismatch sample")
    ripple = {name: read_ripple(folder, name) for name in LEVEL_NAMES}
    spurs = {name: spur_dbc(vco["kvco"], ripple[name][0]) for name in LEVEL_NAMES}

    deck = corner.deck("pump bench, transimpedance", pump_circuit(corner, vco["tank_cm"], small_signal=True)
                       + transimpedance_control(lock_level), parents=())
    spice.run(deck, folder, "transimpedance")
    table = spice.read_table(folder / "transimpedance.txt", ["frequency", "zr", "zi", "cpump", "cvar"])
    impedance = table["zr"] + 1j * table["zi"]
    crossing, margin = crossover(table["frequency"], open_loop(table["frequency"], impedance, lock_gains["vmid"], vco["kvco"]))
    crossing_centre, margin_centre = crossover(
        table["frequency"], open_loop(table["frequency"], impedance, lock_gains["vmid"], CENTRE_KVCO))
    at_crossing = np.argmin(np.abs(table["frequency"] - crossing))

    print(f"phase_error_ps = {worst_phase_error(zeros) * 1e12:.2f}")
    print(f"spur_dbc = {worst_spur(spurs):.2f}")
    print(f"gain_fc_ps = {gains['vmid'] * 1e3:.4f}")
    print(f"kvco_mhz_v = {vco['kvco'] / 1e6:.2f}")
    for name in LEVEL_NAMES:
        print(f"phase_error_ps_{name} = {zeros[name] * 1e12:.2f}")
        print(f"spur_dbc_{name} = {spurs[name]:.2f}")
        print(f"ripple_mv_{name} = {ripple[name][0] * 1e3:.4f}")
        print(f"drift_mv_{name} = {ripple[name][1] * 1e3:.3f}")
        print(f"gain_fc_ps_{name} = {gains[name] * 1e3:.4f}")
        print(f"lock_gain_fc_ps_{name} = {lock_gains[name] * 1e3:.4f}")
    print(f"band = {vco['band']}")
    print(f"vctrl_lock_v = {vco['lock']:.4f}")
    print(f"tank_cm_v = {vco['tank_cm']:.4f}")
    print(f"c_var_pf = {table['cvar'][at_crossing] * 1e12:.4f}")
    print(f"c_pump_pf = {table['cpump'][at_crossing] * 1e12:.4f}")
    print(f"crossover_mhz = {crossing / 1e6:.3f}")
    print(f"margin_deg = {margin:.2f}")
    print(f"crossover_centre_mhz = {crossing_centre / 1e6:.3f}")
    print(f"margin_centre_deg = {margin_centre:.2f}")
    spice.print_times(began)
    print_charge_curves(offsets, curves)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
