"""Harness that closes the controller's loops around the event-driven loop model."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, First, ReadOnly, Timer

from model.events import Loop, LoopParams

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

F_REF = 125e6
T_REF = 1 / F_REF
N_DIV = 32
F_TARGET = F_REF * N_DIV
T_REF_PS = 8000

# Pump, filter and bank of the first cut. Icp is the pfdcp deck's 0.26 fC/ps, the filter is
# cells/loop_filter.spice with the varactor's 0.3 pF and the 15 fF wire in c3, and the bank
# tail is taken as 30 MHz low at the gate word's change, more than the 22 MHz that the first
# cut's bank still had 80 ns after its drain/source release (bandswitch deck).
FIRST_CUT = dict(
    icp=260e-6, rz=14.65e3, cz=27.2e-12, cp=0.34e-12, r3=12e3, c3=0.715e-12,
    cal_tau=0.5e-6, reset_pulse=204e-12, bank_tau=250e-9, bank_offset=-30e6,
)

CORNER_VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}

OUTPUTS = ("band_g", "band_ds", "cal", "cp_en", "hold_arm", "icp_trim", "out_en", "wide_clr",
           "locked", "ref_lost", "freq_err", "cal_fail")
RESET_VALUES = {"band_g": 8, "band_ds": 8, "cal": 1, "cp_en": 0, "hold_arm": 0, "icp_trim": 1}

CTRL, BAND, TRIM, STATUS, COUNT = range(5)
DS_LEAD = 5


class BandFileError(ValueError):
    """A band curve file that cannot be read."""


def read_band_file(path):
    """Band frequencies (Hz) at vmid, the tuning table about vmid (V, Hz) and vdd from a band file."""
    path = Path(path)
    if not path.is_file():
        raise BandFileError(f"missing band file {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise BandFileError(f"{path} must begin with a header line naming its run")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, text = line.partition("=")
        if not equals:
            raise BandFileError(f"{path}:{number}: expected 'name = value'")
        try:
            values[name.strip()] = [float(word) for word in text.split()]
        except ValueError:
            raise BandFileError(f"{path}:{number}: {text.strip()!r} is not a number list") from None
    try:
        bands = [values[f"f_b{k}_ghz"][0] * 1e9 for k in range(16)]
        nearest = int(values["band_nearest"][0])
        vdd = values["vdd"][0]
        volts = values["tune_v"]
        hertz = [f * 1e9 for f in values["tune_ghz"]]
    except (KeyError, IndexError) as missing:
        raise BandFileError(f"{path}: missing {missing}") from None
    if len(volts) != len(hertz) or len(volts) < 2:
        raise BandFileError(f"{path}: tune_v and tune_ghz must hold the same points")
    vmid = vdd / 2
    tuning = [(v - vmid, f - bands[nearest]) for v, f in zip(volts, hertz)]
    return bands, tuning, vdd


def corner_params(corner, **changes):
    """LoopParams for a corner's band curve with the first cut's pump and filter."""
    bands, tuning, vdd = read_band_file(CASES / f"band_{corner}.txt")
    if corner in CORNER_VDD and abs(vdd - CORNER_VDD[corner]) > 1e-6:
        raise BandFileError(f"band_{corner}.txt was run at {vdd} V, not {CORNER_VDD[corner]} V")
    values = dict(FIRST_CUT, vdd=vdd, vmid=vdd / 2, vlo=vdd / 2 - 0.2, vhi=vdd / 2 + 0.2,
                  bands=bands, tuning=tuning)
    values.update(changes)
    return LoopParams(**values)


def nearest_band(params):
    return min(range(16), key=lambda b: abs(params.bands[b] - F_TARGET))


def lock_vctrl(params, band):
    """vctrl at which `band` runs at 4.000 GHz, by bisection on the model's tuning."""
    low, high = 0.0, params.vdd
    oscillator = Loop(params, band=band).oscillator
    for _ in range(60):
        middle = (low + high) / 2
        if oscillator.frequency(band, middle) < F_TARGET:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _level(handle):
    """An output as an int, or None while it holds X or Z."""
    text = str(handle.value)
    if not text or any(c not in "01" for c in text):
        return None
    return int(text, 2)


class _Transaction(Event):
    """A register access that the driver completes at a clk_div fall."""

    def __init__(self):
        super().__init__()
        self.result = None


class Bench:
    """One case: the RTL, the loop model and the checks."""

    def __init__(self, dut, params, case):
        self.dut = dut
        self.params = params
        self.case = case
        self.log = dut._log
        self.checks = []
        self.figures = {}
        self.samples = []
        self.records = []
        self.changes = {name: [] for name in OUTPUTS}
        self.state = {}
        self.changed = Event()
        self.ref_present = True
        self.ref_gaps = []
        self.wide_mask = False
        self.latch_sets = []
        self.latch_clears = []
        self.clk_levels = []
        self.loop = None
        self.wide = 0
        self.seen = 0
        self.clk_div = 0
        self.clk_rises = 0
        self.in_reset = True
        self.release_ps = None
        self.pending = []
        self.transaction = None
        self.tasks = []
        self.ds_change = [None] * 4

    # checks

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self.checks.append((name, ok, detail))
        if ok:
            self.log.info("check %s: pass", name)
        else:
            self.log.error("check %s: FAIL %s", name, detail)
        return ok

    def figure(self, name, value):
        self.figures[name] = value
        self.log.info("figure %s = %s", name, value)

    def finish(self):
        failed = [f"{name}: {detail}" for name, ok, detail in self.checks if not ok]
        if not self.checks:
            failed.append("no check ran")
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps({"case": self.case, "checks": len(self.checks),
                                         "failures": len(failed), "failed": failed,
                                         "figures": self.figures}) + "\n")
        assert not failed, f"{self.case}: {len(failed)} failed checks: " + "; ".join(failed)

    # time

    def now_ps(self):
        return get_sim_time("ps")

    def model_ps(self, t):
        return self.origin_ps + round((t + T_REF / 2) * 1e12)

    async def _until(self, t):
        delay = self.model_ps(t) - self.now_ps()
        if delay > 0:
            await Timer(delay, unit="ps")

    # start-up

    async def power_up(self, band=8, vctrl=None, phase=0.0, reset_cycles=10, release_edge="fall"):
        """Start the model running, hold reset, then release it just after a clk_div edge."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref.value = 0
        dut.clk_div.value = 0
        dut.wide_seen.value = 0
        dut.reg_sel.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await Timer(1, unit="ns")
        self.loop = Loop(self.params, band=band, vctrl=vctrl, phase=phase)
        self.origin_ps = self.now_ps()
        self.state = {name: _level(getattr(dut, name)) for name in OUTPUTS}
        self.tasks = [cocotb.start_soon(self._drive()), cocotb.start_soon(self._watch_bank())]
        self.tasks += [cocotb.start_soon(self._watch(name)) for name in OUTPUTS]
        await self.run(reset_cycles)
        if release_edge == "fall":
            await dut.clk_div.falling_edge
        else:
            await dut.clk_div.rising_edge
        dut.rst_n.value = 1
        self.in_reset = False
        self.release_ps = self.now_ps()

    async def start_in_lock(self, band, phase=0.0, release_edge="fall"):
        """Power up at the lock point of `band` and start the controller in lock by its registers."""
        await self.power_up(band=band, vctrl=lock_vctrl(self.params, band), phase=phase,
                            release_edge=release_edge)
        await self.write(BAND, band)
        await self.write(CTRL, 0b1111)

    # driver

    def now(self):
        """The outputs as they stand, with the time and the model's next cycle."""
        sample = dict(self.state)
        sample["cycle"] = self.loop.cycle
        sample["ps"] = self.now_ps()
        return sample

    def _inputs(self, sample):
        inputs = {}
        for name, reset in RESET_VALUES.items():
            value = sample[name]
            if value is None:
                previous = self.samples[-1][name] if self.samples else None
                value = reset if previous is None else previous
            inputs[name] = value
        return inputs

    async def _drive(self):
        dut = self.dut
        while True:
            sample = self.now()
            inputs = self._inputs(sample)
            self.samples.append(sample)
            cycle = self.loop.cycle
            present = self.ref_present and not any(a <= cycle < b for a, b in self.ref_gaps)
            record = self.loop.step(**inputs, ref_present=present)
            self.records.append(record)
            self.clk_levels.append(self.loop.clk_div)
            end = record.t_ref + T_REF / 2
            events = [(t, 1, "clk_div") for t in record.clk_div_edges]
            if record.ref_edge:
                events.append((record.t_ref, 0, "ref_rise"))
            for rise, fall in record.wide_spans:
                events.append((rise, 2, "wide_rise"))
                if fall < end:
                    events.append((fall, 2, "wide_fall"))
            events.sort()
            for t, _, kind in events:
                await self._until(t)
                if kind == "ref_rise":
                    dut.ref.value = 1
                elif kind == "clk_div":
                    self.clk_div ^= 1
                    dut.clk_div.value = self.clk_div
                    if self.clk_div:
                        self.clk_rises += 1
                    else:
                        self._register_phase()
                elif kind == "wide_rise":
                    self.wide = 1
                    self._latch()
                else:
                    self.wide = 0
                    self._latch()
            await self._until(end)
            if record.ref_edge:
                dut.ref.value = 0

    def _latch(self):
        """The pfd's wide_seen latch: cleared while wide_clr is high, else set by wide."""
        clear = self.state["wide_clr"]
        seen = self.seen
        if clear or self.wide_mask:
            seen = 0
        elif self.wide:
            seen = 1
        if seen != self.seen:
            (self.latch_sets if seen else self.latch_clears).append(self.now_ps())
            self.seen = seen
            self.dut.wide_seen.value = seen

    async def _watch(self, name):
        handle = getattr(self.dut, name)
        while True:
            await handle.value_change
            level = _level(handle)
            self.state[name] = level
            self.changes[name].append((self.now_ps(), level))
            if level is None and not self.in_reset:
                self.check("known outputs", False, f"{name} unknown at {self.now_ps()} ps")
            if name == "wide_clr":
                self._latch()
            self.changed.set()

    async def _watch_bank(self):
        """A gate moves only to the level its own ds has held for DS_LEAD cycles, a ds moves
        only on a cell whose two words agree, and no gate rises in the step where another falls."""
        dut = self.dut
        previous = (_level(dut.band_g), _level(dut.band_ds))
        if None in previous:
            previous = None
        while True:
            await First(dut.band_g.value_change, dut.band_ds.value_change)
            await ReadOnly()
            gates, ds = _level(dut.band_g), _level(dut.band_ds)
            if gates is None or ds is None or self.in_reset:
                previous = None if gates is None or ds is None else (gates, ds)
                continue
            if previous is not None:
                old_gates, old_ds = previous
                gate_moved = gates ^ old_gates
                ds_moved = ds ^ old_ds
                for bit in range(4):
                    if ds_moved & (1 << bit):
                        self.ds_change[bit] = self.clk_rises
                bad_gate = gate_moved & ((gates ^ old_ds) | (gates ^ ds))
                bad_ds = ds_moved & (old_gates ^ old_ds)
                self.check("bank sequence", not (bad_gate or bad_ds),
                           f"g {old_gates:04b}->{gates:04b}, ds {old_ds:04b}->{ds:04b} at {self.now_ps()} ps")
                rising, falling = gates & ~old_gates, old_gates & ~gates
                self.check("bank break before make", not (rising and falling),
                           f"g {old_gates:04b}->{gates:04b} at {self.now_ps()} ps")
                for bit in range(4):
                    if gate_moved & (1 << bit):
                        lead = None if self.ds_change[bit] is None else self.clk_rises - self.ds_change[bit]
                        self.check("bank ds lead", lead is not None and lead >= DS_LEAD,
                                   f"cell {bit} gate moved {lead} logic cycles after its ds at {self.now_ps()} ps")
            previous = (gates, ds)

    # register port

    def _register_phase(self):
        """At a clk_div fall: finish the transaction of the last cycle, present the next one."""
        dut = self.dut
        if self.transaction is not None:
            kind, addr, data, done = self.transaction
            if kind == "read":
                done.result = _level(dut.reg_rdata)
            done.set()
            self.transaction = None
        dut.reg_sel.value = 0
        dut.reg_we.value = 0
        if self.pending and not self.in_reset:
            self.transaction = self.pending.pop(0)
            kind, addr, data, _ = self.transaction
            dut.reg_sel.value = 1
            dut.reg_we.value = int(kind == "write")
            dut.reg_addr.value = addr
            dut.reg_wdata.value = data

    async def write(self, addr, data):
        done = _Transaction()
        self.pending.append(("write", addr, data, done))
        await done.wait()

    async def read(self, addr):
        done = _Transaction()
        self.pending.append(("read", addr, 0, done))
        await done.wait()
        return done.result

    # waiting

    async def run(self, cycles):
        await Timer(cycles * T_REF_PS, unit="ps")

    async def run_until(self, condition, limit_cycles):
        """Wait until condition(outputs) holds; the cycles waited, or None at the limit."""
        start = self.now_ps()
        deadline = start + limit_cycles * T_REF_PS
        while not condition(self.state):
            remaining = deadline - self.now_ps()
            if remaining <= 0:
                return None
            self.changed.clear()
            await First(self.changed.wait(), Timer(remaining, unit="ps"))

        # outputs that switch on the same clock edge are all seen 1 ps later
        await Timer(1, unit="ps")
        return (self.now_ps() - start) / T_REF_PS

    # views of the trace

    def value(self, name):
        return self.state[name]

    def first_change(self, name, value, after_ps=0):
        """Time (ps) at which `name` first took `value` after `after_ps`, or None."""
        for ps, level in self.changes[name]:
            if ps >= after_ps and level == value:
                return ps
        return None

    def seconds_since_release(self, ps):
        return (ps - self.release_ps) * 1e-12

    def samples_since(self, ps):
        return [s for s in self.samples if s["ps"] >= ps]

    def records_since(self, ps):
        return [r for r, s in zip(self.records, self.samples) if s["ps"] >= ps]
