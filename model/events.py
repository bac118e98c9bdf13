"""Event-driven loop model, one step a reference cycle."""

import math
from dataclasses import dataclass, field
from typing import Callable, Optional, Sequence, Union

import numpy as np
from scipy.interpolate import PchipInterpolator

TRIM_GAIN = (0.8, 1.0, 1.25, 1.5625)

# With hold_arm set the pump stops 1 ns after wide rises, about 2 ns after the pulse begins,
# and a dn pulse that up has not joined stops after miss_stop
HOLD_DELAY = 1e-9

# The calibration source is a resistor from the pump node to its level, sized so that Cz
# settles with cal_tau through it and Rz. It is never taken below this value.
CAL_RESISTANCE_MIN = 100.0

GRID_STEP = 1e-3
NEWTON_STEPS = 12

# A breakpoint of the charge curve counts as passed this close to it. Rounding of an absolute
# time near 60 us is about 1e-20 s, and without the margin the same piece would repeat forever.
BREAKPOINT_TOLERANCE = 1e-16


@dataclass(kw_only=True)
class LoopParams:
    """Loop parameters in SI units.

    `bands` holds the frequency of bands 0 to 15 at vmid (band 0, every cell off, is the
    highest). `tuning` is the frequency offset against vctrl - vmid, either a callable or a
    table of (volts, hertz) points. `c3` includes the varactor's load on vctrl. After a
    change of the gate word the tank is off by `bank_offset` (signed, Hz) and settles with
    `bank_tau`.

    `charge`, when given, is the pump's measured net charge per reference cycle against the
    offset of the feedback edge (a table of (seconds, coulombs) points, fb minus ref, taken at
    icp_trim 01). It then stands in for `icp`: while one side of the PFD is on alone, the pump
    delivers the table's slope at the time since the pulse began, and during the reset overlap
    it delivers the table's charge at zero offset. A cycle with offset x thus carries exactly
    charge(x), the small-signal slope near zero and the large-signal current beyond. Past the
    table's ends its end slopes are carried on.
    """

    f_ref: float = 125e6
    n: int = 32
    icp: float
    rz: float
    cz: float
    cp: float
    r3: float
    c3: float
    vdd: float
    vmid: float
    vlo: float
    vhi: float
    cal_tau: float
    bands: Sequence[float]
    tuning: Union[Callable[[float], float], Sequence[Sequence[float]]]
    reset_pulse: float
    wide_threshold: float = 1e-9
    # the pump's missing-reference stop, 0.35 to 0.68 ns over the corners
    miss_stop: float = 0.5e-9
    bank_tau: float
    bank_offset: float
    charge: Optional[Sequence[Sequence[float]]] = None

    def __post_init__(self):
        positive = ("f_ref", "icp", "rz", "cz", "cp", "r3", "c3", "vdd", "cal_tau",
                    "reset_pulse", "wide_threshold", "miss_stop", "bank_tau")
        for name in positive:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive finite number, not {value!r}")
        if not isinstance(self.n, int) or self.n < 2:
            raise ValueError(f"n must be an integer of 2 or more, not {self.n!r}")
        if not isinstance(self.bank_offset, (int, float)) or not math.isfinite(self.bank_offset):
            raise ValueError(f"bank_offset must be finite, not {self.bank_offset!r}")
        for name in ("vlo", "vmid", "vhi"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be finite, not {value!r}")
        if not 0 < self.vlo < self.vmid < self.vhi < self.vdd:
            raise ValueError("the levels must keep 0 < vlo < vmid < vhi < vdd")
        if self.reset_pulse >= self.wide_threshold:
            raise ValueError("the reset pulse must be shorter than the wide threshold")
        if self.miss_stop >= self.wide_threshold:
            raise ValueError("the missing-reference stop must come before the wide threshold")

        bands = np.asarray(self.bands, dtype=float)
        if bands.shape != (16,) or not np.all(np.isfinite(bands)) or np.any(bands <= 0):
            raise ValueError("bands must hold 16 positive frequencies")
        if np.any(np.diff(bands) >= 0):
            raise ValueError("band frequencies must fall from band 0 to band 15")
        self.bands = tuple(float(f) for f in bands)

        if not callable(self.tuning):
            table = np.asarray(self.tuning, dtype=float)
            if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
                raise ValueError("a tuning table needs two or more (volts, hertz) points")
            if not np.all(np.isfinite(table)):
                raise ValueError("the tuning table holds a value that is not finite")
            if np.any(np.diff(table[:, 0]) <= 0):
                raise ValueError("tuning voltages must rise through the table")
            self.tuning = tuple((float(v), float(f)) for v, f in table)
        offsets = _tuning_offsets(self, np.array([self.vlo, self.vhi]) - self.vmid)
        if not np.all(np.isfinite(offsets)) or offsets[1] <= offsets[0]:
            raise ValueError("the tuning must raise the frequency from vlo to vhi")

        if self.charge is not None:
            try:
                table = np.asarray(self.charge, dtype=float)
            except (TypeError, ValueError):
                raise ValueError("the charge table must hold (seconds, coulombs) points") from None
            if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
                raise ValueError("a charge table needs two or more (seconds, coulombs) points")
            if not np.all(np.isfinite(table)):
                raise ValueError("the charge table holds a value that is not finite")
            if np.any(np.diff(table[:, 0]) <= 0):
                raise ValueError("charge table offsets must rise through the table")
            if not table[0, 0] < 0 < table[-1, 0]:
                raise ValueError("the charge table must span zero offset")
            if np.any(np.diff(table[:, 1]) <= 0):
                raise ValueError("the charge must rise with the offset; a falling table has up and dn swapped")
            self.charge = tuple((float(x), float(q)) for x, q in table)

    @property
    def period(self):
        return 1.0 / self.f_ref


class ChargeCurve:
    """The pump's charge per cycle against offset, as the current in each part of a PFD pulse."""

    def __init__(self, table, reset_pulse):
        offsets = [x for x, _ in table]
        charges = [q for _, q in table]
        self.at_zero = float(np.interp(0.0, offsets, charges))
        self.overlap = self.at_zero / reset_pulse

        # Breakpoints of each side as elapsed times from the pulse start, and the current up to
        # each. Up alone follows the table to the right of zero, dn alone to the left.
        self.sides = {}
        for sign in (1, -1):
            points = sorted((sign * x, q) for x, q in table if sign * x > 0)
            elapsed = [0.0] + [e for e, _ in points]
            values = [self.at_zero] + [q for _, q in points]
            self.sides[sign] = (elapsed[1:], [(values[k + 1] - values[k]) / (elapsed[k + 1] - elapsed[k])
                                              for k in range(len(points))])

    def current(self, sign, elapsed):
        """Current (A, negative for dn) of one side alone, `elapsed` after its pulse began, and the
        next breakpoint (elapsed, or None)."""
        ends, slopes = self.sides[sign]
        for end, slope in zip(ends, slopes):
            if elapsed < end - BREAKPOINT_TOLERANCE:
                return slope, end
        return slopes[-1], None


def _tuning_offsets(params, dv):
    """Frequency offsets at the voltages dv about vmid, end slopes carried past the table."""
    dv = np.asarray(dv, dtype=float)
    if callable(params.tuning):
        try:
            values = np.asarray(params.tuning(dv), dtype=float)
            if values.shape != dv.shape:
                raise ValueError
        except (TypeError, ValueError):
            values = np.array([float(params.tuning(float(v))) for v in dv.ravel()]).reshape(dv.shape)
        return values
    table = np.array(params.tuning)
    volts, hertz = table[:, 0], table[:, 1]
    if len(volts) == 2:
        curve = lambda v: np.interp(v, volts, hertz)
    else:
        curve = PchipInterpolator(volts, hertz, extrapolate=False)
    inside = np.clip(dv, volts[0], volts[-1])
    values = np.asarray(curve(inside), dtype=float)
    low_slope = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    high_slope = (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
    values = values + np.where(dv < volts[0], (dv - volts[0]) * low_slope, 0.0)
    values = values + np.where(dv > volts[-1], (dv - volts[-1]) * high_slope, 0.0)
    return values


class Oscillator:
    """Tank frequency against band and vctrl, held at the rails."""

    def __init__(self, params):
        self.params = params
        self.count = int(math.ceil(params.vdd / GRID_STEP)) + 1
        self.step = params.vdd / (self.count - 1)
        grid = np.linspace(0.0, params.vdd, self.count)
        offsets = _tuning_offsets(params, grid - params.vmid)
        if not np.all(np.isfinite(offsets)):
            raise ValueError("the tuning is not finite between the rails")
        self.offsets = offsets.tolist()

    def offset(self, vctrl):
        """Tuning offset (Hz) and its slope (Hz/V) at vctrl; zero slope at a rail."""
        if vctrl <= 0.0:
            return self.offsets[0], 0.0
        if vctrl >= self.params.vdd:
            return self.offsets[-1], 0.0
        position = vctrl / self.step
        index = min(int(position), self.count - 2)
        low, high = self.offsets[index], self.offsets[index + 1]
        slope = (high - low) / self.step
        return low + (position - index) * (high - low), slope

    def frequency(self, band, vctrl):
        return self.params.bands[band] + self.offset(vctrl)[0]


class _Network:
    """The filter's RC network in its modes, for one value of the calibration conductance."""

    def __init__(self, params, conductance):
        capacitance = np.array([params.cp, params.cz, params.c3])
        g = np.array([
            [1 / params.rz + 1 / params.r3 + conductance, -1 / params.rz, -1 / params.r3],
            [-1 / params.rz, 1 / params.rz, 0.0],
            [-1 / params.r3, 0.0, 1 / params.r3],
        ])
        root = np.sqrt(capacitance)
        mu, w = np.linalg.eigh(g / np.outer(root, root))
        self.rates = [-float(m) for m in mu]
        self.to_node = (w / root[:, None]).tolist()
        self.to_mode = (w.T * root[None, :]).tolist()
        self.drive = (w[0, :] / root[0]).tolist()

    def advance(self, nodes, current, duration):
        """Node voltages after `duration` with `current` into the pump node, and the integral of vctrl."""
        modes = [sum(row[j] * nodes[j] for j in range(3)) for row in self.to_mode]
        after = [0.0, 0.0, 0.0]
        integral = [0.0, 0.0, 0.0]
        h = duration
        for i in range(3):
            z = self.rates[i] * h
            grow = math.expm1(z)
            if abs(z) < 1e-4:
                phi1 = 1.0 + z / 2 + z * z / 6
                phi2 = 0.5 + z / 6 + z * z / 24
            else:
                phi1 = grow / z
                phi2 = (grow - z) / (z * z)
            drive = self.drive[i] * current
            after[i] = modes[i] + grow * modes[i] + h * phi1 * drive
            integral[i] = h * phi1 * modes[i] + h * h * phi2 * drive
        nodes = [sum(row[i] * after[i] for i in range(3)) for row in self.to_node]
        vctrl_integral = sum(self.to_node[2][i] * integral[i] for i in range(3))
        return nodes, vctrl_integral


@dataclass
class Cycle:
    """One reference cycle of the loop.

    Times are absolute (s). `phase_error` is the feedback edge nearest the reference edge
    minus the reference edge, estimated from the oscillator phase when no feedback edge
    falls in the cycle. `vctrl` is taken at the cycle's end and `frequency` is the
    oscillator's mean over the cycle. `wide_spans` lists the (rise, fall) times of wide in
    the cycle, the fall being the cycle's end while wide is still high.
    """

    t_ref: float
    fb_edges: list
    clk_div_edges: list
    phase_error: float
    up_width: float
    dn_width: float
    wide: bool
    vctrl: float
    frequency: float
    ref_edge: bool = True
    wide_spans: list = field(default_factory=list)


class Loop:
    """The loop, advanced one reference cycle at a time by `step`.

    `drift` (Hz) is added to every band, for a tank that moves in lock, and `kick` delays the
    feedback edges by a given time.

    A step covers one reference period centred on the reference's rising edge. The pump
    current is constant between events (reference and feedback edges, PFD reset, wide and the
    hold stop), and we advance the filter exactly over each piece in the modes of its RC
    network. The oscillator phase is integrated over the same pieces with the tuning
    linearised at the start of each, and a feedback edge falls where the phase reaches N.
    """

    def __init__(self, params, band=8, vctrl=None, phase=0.0):
        if not isinstance(params, LoopParams):
            raise TypeError("params must be a LoopParams")
        _check_code("band", band, 16)
        self.params = params
        self.oscillator = Oscillator(params)
        rcal = max(params.cal_tau / params.cz - params.rz, CAL_RESISTANCE_MIN)
        self.calibration_conductance = 1.0 / rcal
        self.networks = {False: _Network(params, 0.0), True: _Network(params, self.calibration_conductance)}
        self.curve = None if params.charge is None else ChargeCurve(params.charge, params.reset_pulse)

        vctrl = params.vmid if vctrl is None else float(vctrl)
        if not 0.0 <= vctrl <= params.vdd:
            raise ValueError(f"vctrl {vctrl} is outside the rails")
        if not math.isfinite(phase):
            raise ValueError("phase must be finite")
        self.nodes = [vctrl, vctrl, vctrl]
        self.band = band
        self.cycle = 0
        self.tail = 0.0
        self.tail_time = 0.0
        self.clk_div = 0
        self.drift = 0.0

        # oscillator cycles since the last feedback edge, first edge at `phase`
        period = params.period
        frequency = self.oscillator.frequency(band, vctrl)
        remaining = math.fmod((phase + period / 2) * frequency, params.n)
        if remaining <= 0:
            remaining += params.n
        self.cycles = params.n - remaining

        # PFD state
        self.up = False
        self.dn = False
        self.pulse_start = None
        self.reset_time = None
        self.wide_start = None

    @property
    def time(self):
        """Start of the next cycle's window (s)."""
        return (self.cycle - 0.5) * self.params.period

    @property
    def vctrl(self):
        return self.nodes[2]

    def step(self, band_g, band_ds, cal, cp_en, hold_arm, icp_trim=1, ref_present=True):
        p = self.params
        _check_code("band_g", band_g, 16)
        _check_code("band_ds", band_ds, 16)
        _check_code("cal", cal, 4)
        _check_code("icp_trim", icp_trim, 4)
        period = p.period
        t_ref = self.cycle * period
        t = t_ref - period / 2
        end = t_ref + period / 2

        # bank words
        # A change moves the falling gates one cycle before the rising ones, and the tail
        # restarts at each step rather than adding up.
        if band_g != self.band:
            self.tail = p.bank_offset
            self.tail_time = t
        self.band = band_g

        calibrating = cal != 0
        network = self.networks[calibrating]
        target = (0.0, p.vmid, p.vlo, p.vhi)[cal]
        forcing_cal = self.calibration_conductance * target if calibrating else 0.0
        gain = TRIM_GAIN[icp_trim] if cp_en and not calibrating else 0.0
        pump = p.icp * gain

        fb_edges, clk_div_edges, wide_spans = [], [], []
        up_width = dn_width = 0.0
        advanced = 0.0
        ref_pending = True
        cycles_at_ref = frequency_at_ref = None

        while True:
            # next fixed event
            events = [end]
            if ref_pending:
                events.append(t_ref)
            if self.reset_time is not None:
                events.append(self.reset_time)
            if self.pulse_start is not None and self.wide_start is None:
                events.append(self.pulse_start + p.wide_threshold)
            stops = []
            if hold_arm and self.wide_start is not None:
                stops.append(self.wide_start + HOLD_DELAY)
            if hold_arm and self.dn and not self.up:
                stops.append(self.pulse_start + p.miss_stop)
            hold_time = min(stops, default=None)
            if hold_time is not None and hold_time > t:
                events.append(hold_time)
            curve_current, breakpoint = self._curve_current(t)
            if breakpoint is not None:
                events.append(breakpoint)
            t_next = max(min(events), t)

            stopped = hold_time is not None and hold_time <= t
            if stopped:
                current = 0.0
            elif self.curve is None:
                current = pump * (self.up - self.dn)
            else:
                current = gain * curve_current
            forcing = current + forcing_cal
            vctrl_start = self.nodes[2]
            base, slope = self.oscillator.offset(vctrl_start)
            base += p.bands[self.band] + self.drift
            tail = self._tail_at(t)

            def phase_after(h):
                nodes, integral = network.advance(self.nodes, forcing, h)
                decay = -math.expm1(-h / p.bank_tau)
                cycles = base * h + slope * (integral - vctrl_start * h) + tail * p.bank_tau * decay
                rate = base + slope * (nodes[2] - vctrl_start) + tail * (1 - decay)
                return nodes, cycles, rate

            h = t_next - t
            nodes, cycles, rate = phase_after(h)
            crossing = self.cycles + cycles >= p.n
            if crossing:
                h, nodes, cycles = self._crossing(phase_after, p.n - self.cycles, h, base + tail)
                t_next = t + h

            if self.up:
                up_width += h
            if self.dn:
                dn_width += h
            self.nodes = [min(max(v, 0.0), p.vdd) for v in nodes]
            self.cycles += cycles
            advanced += cycles
            t = t_next

            if crossing:
                self.cycles -= p.n
                fb_edges.append(t)
                clk_div_edges.append(t)
                self.clk_div ^= 1
                if self.reset_time is None and not self.dn:
                    self.dn = True
                    self._pulse_edge(t)
                continue

            # fixed events at t, reset first
            if self.reset_time is not None and t >= self.reset_time:
                if self.wide_start is not None:
                    wide_spans.append((max(self.wide_start, t_ref - period / 2), t))
                self.up = self.dn = False
                self.pulse_start = self.reset_time = self.wide_start = None
            if ref_pending and t >= t_ref:
                ref_pending = False
                cycles_at_ref = self.cycles
                frequency_at_ref = rate
                if ref_present and self.reset_time is None and not self.up:
                    self.up = True
                    self._pulse_edge(t)
            if (self.pulse_start is not None and self.wide_start is None
                    and t >= self.pulse_start + p.wide_threshold):
                self.wide_start = t
            if t >= end:
                break

        if self.wide_start is not None:
            wide_spans.append((max(self.wide_start, t_ref - period / 2), end))

        if fb_edges:
            phase_error = min((edge - t_ref for edge in fb_edges), key=abs)
        elif cycles_at_ref < p.n / 2:
            phase_error = -cycles_at_ref / frequency_at_ref
        else:
            phase_error = (p.n - cycles_at_ref) / frequency_at_ref

        self.cycle += 1
        return Cycle(
            t_ref=t_ref,
            fb_edges=fb_edges,
            clk_div_edges=clk_div_edges,
            phase_error=phase_error,
            up_width=up_width,
            dn_width=dn_width,
            wide=bool(wide_spans),
            vctrl=self.nodes[2],
            frequency=advanced / period,
            ref_edge=ref_present,
            wide_spans=wide_spans,
        )

    def kick(self, seconds):
        """Delay every later feedback edge by `seconds` (negative to advance them)."""
        frequency = self.oscillator.frequency(self.band, self.nodes[2]) + self.drift
        self.cycles -= seconds * frequency

    def _curve_current(self, t):
        """Pump current from the charge curve at t, before trim, and the time of its next breakpoint."""
        if self.curve is None or not (self.up or self.dn):
            return 0.0, None
        if self.up and self.dn:
            return self.curve.overlap, None
        slope, end = self.curve.current(1 if self.up else -1, t - self.pulse_start)
        return slope, None if end is None else self.pulse_start + end

    def _pulse_edge(self, t):
        """An up or dn flip-flop has just been set at t."""
        if self.pulse_start is None:
            self.pulse_start = t
        if self.up and self.dn:
            self.reset_time = t + self.params.reset_pulse

    def _tail_at(self, t):
        if self.tail == 0.0:
            return 0.0
        return self.tail * math.exp(-(t - self.tail_time) / self.params.bank_tau)

    @staticmethod
    def _crossing(phase_after, remaining, limit, rate):
        """Time within [0, limit] at which the phase has advanced by `remaining` cycles."""
        h = min(max(remaining / rate, 0.0), limit)
        for _ in range(NEWTON_STEPS):
            nodes, cycles, rate = phase_after(h)
            correction = (cycles - remaining) / rate
            if abs(correction) < 1e-18:
                break
            h = min(max(h - correction, 0.0), limit)
        else:
            nodes, cycles, rate = phase_after(h)
        return h, nodes, remaining if abs(cycles - remaining) < 1e-6 else cycles


def _check_code(name, value, size):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < size:
        raise ValueError(f"{name} must be an integer code from 0 to {size - 1}, not {value!r}")
