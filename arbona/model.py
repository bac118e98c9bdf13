"""The model bench: block measurements at the corner, then the loop model and the RTL's search.

Every figure is an estimate from the model, fitted from simulated sensitivities and device noise.
"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import linear, noise, oscillator
from model.params import BOLTZMANN, F_OUT, F_REF, Element, Filter, LoopParameters, ModelError

from . import loop, measure, spice

T_OSC = 1 / F_OUT

# oscillator runs, 50 steps a cycle
# Each run starts at the tank's own common mode and amplitude. A start away from the common mode
# leaves the varactor gates off their charge, and the frequency then drifts by some 18 MHz over
# more than 100 ns. A start away from the amplitude settles in about 3 ns at the cold corner,
# where the frequency moves by about 400 MHz per volt of amplitude.
OSC_STEP = T_OSC / 50
PERIOD_MAX = 0.3e-9
TANK_CM_GUESS = 1 / 3
TAIL_HEADROOM_GUESS = 0.4
START_SPAN = 0.5e-9
LEARN_SETTLE = 10e-9
BAND_SETTLE = 1e-9
BAND_CYCLES = 4
KVCO_SETTLE = 2e-9
KVCO_CYCLES = 8
WINDOW_MARGIN = 0.4
SECANT_STEPS = 4
KVCO_STEP = 0.025

# impulse sensitivity run, 200 steps a cycle
KICKS_PER_NODE = 10
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 9
KICK_START = 2.5e-9
KICK_FIT = {"before": 2, "settle": 6, "after": 3}
PHASES = 16

# steady run: bias points, tail step and divider chain
STEADY = (2e-9, 5e-9)
TAIL_STEP = 100e-6
TAIL_DWELL = 8e-9
FB_EDGES = 2

# noise bands of the held-node runs
FLICKER_LOW = 1e5
FLICKER_HIGH = 1e7
GAMMA_EDGE = 2 / 3
TAIL_OPEN = 1e12
TAIL_HELD = 1e-3

# reference crystal: floor and a 1/f^2 part, at 125 MHz
CRYSTAL_FLOOR_DBC = -150.0
CRYSTAL_SLOPE_DBC = -120.0
CRYSTAL_SLOPE_AT = 1e3

TSPC_STAGES = 5

# pump gain: ngspice runs at most in its search
GAIN_RUNS = 4

# PFD run: reference cycles in all and before the readings
# The step follows the pump's 100 ps edges, not the reference cycle: at 20 ps the slew of up reads 17 % low.
PFD_CYCLES = 4
PFD_SETTLE = 2
PFD_STEP = 10e-12

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value with its scale suffix (14.65k, 10f, 2n)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def filter_cell(netlist_text):
    """Ports and elements of loop_filter: (name, kind, a, b, model, parameters or value)."""
    match = re.search(r"^\.subckt\s+loop_filter\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise ModelError("loop_filter is not in the cell netlist")
    ports = match.group(1).split()
    if len(ports) != 3:
        raise ModelError(f"loop_filter has ports {ports}, not (in, vctrl, vss)")
    body = re.sub(r"\n\+", " ", match.group(2))
    elements = []
    for line in body.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        words = line.split()
        name = words[0].lower()
        if name[0] == "x":
            model_index = next((k for k, w in enumerate(words) if "sky130_fd_pr__" in w), None)
            if model_index is None:
                raise ModelError(f"loop_filter: {words[0]} is no kit device")
            model = words[model_index]
            settings = dict(w.split("=", 1) for w in words[model_index + 1:] if "=" in w)
            if model.startswith("sky130_fd_pr__res"):
                kind = "R"
            elif model.startswith("sky130_fd_pr__cap"):
                kind = "C"
            else:
                raise ModelError(f"loop_filter: {words[0]} is a {model}, not a resistor or capacitor")
            elements.append((name, kind, words[1], words[2], model, settings))
        elif name[0] in "rc" and len(words) >= 4:
            elements.append((name, name[0].upper(), words[1], words[2], None, spice_number(words[3])))
        else:
            raise ModelError(f"loop_filter: cannot read {line!r}")
    if not elements:
        raise ModelError("loop_filter holds no element")
    mapping = {ports[0]: "in", ports[1]: "vctrl", ports[2]: "vss", "0": "vss"}
    renamed = [(n, k, mapping.get(a, a), mapping.get(b, b), m, s) for n, k, a, b, m, s in elements]
    return renamed


class Bench:
    def __init__(self):
        self.corner = loop.Corner()
        self.vdd = self.corner.vdd
        self.vmid = self.vdd / 2
        self.folder = self.corner.folder
        self.temperature = 273.15 + float(os.environ["SIGNOFF_TEMP"])

    def run(self, name, body, parents=("vco",)):
        deck = self.corner.deck(name, body, parents=parents)
        start = time.monotonic()
        output = spice.run(deck, self.folder / "model", name)
        print(f"{name}: {time.monotonic() - start:.0f} s", file=sys.stderr)
        return output

    # filter

    def filter_values(self):
        """Each filter element's value at the corner from a small-signal run at vmid."""
        elements = filter_cell(self.corner.netlist_text)
        lines = []
        resistors = []
        capacitors = []
        for k, (name, kind, a, b, model, settings) in enumerate(elements):
            if model is None:
                continue
            params = " ".join(f"{key}={value}" for key, value in settings.items())
            if kind == "R":
                lines += [f"vma{k} ma{k} 0 dc {self.vmid} ac 1", f"vmb{k} mb{k} 0 dc {self.vmid}",
                          f"xm{k} ma{k} mb{k} 0 {model} {params}"]
                resistors += [f"let value{k} = 1/real(-i(vma{k}))", f'echo "value{k} = $&value{k}"']
            else:
                lines += [f"vma{k} ma{k} 0 dc {self.vmid} ac 1", f"xm{k} ma{k} 0 {model} {params}"]
                capacitors += [f"let value{k} = imag(-i(vma{k}))/(2*pi*1e6)", f'echo "value{k} = $&value{k}"']
        control = ["set num_threads=1", "ac lin 1 1e3 1e3"] + resistors + ["ac lin 1 1e6 1e6"] + capacitors
        body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc"
        found = spice.figures(self.run("filter", body, parents=()))
        result = []
        for k, (name, kind, a, b, model, settings) in enumerate(elements):
            value = settings if model is None else found.get(f"value{k}")
            if value is None:
                raise ModelError(f"the filter run gave no value for {name}")
            result.append(Element(name, kind, a, b, value))
        return Filter(tuple(result))

    # oscillator

    def band_ties(self, band):
        word = loop.band_word(band)
        lines = []
        for bit, level in zip((3, 2, 1, 0), word):
            lines.append(f"vb{bit} b{bit} 0 {level * self.vdd}")
            lines.append(f"xbuf{bit} b{bit} 0 0 vdd vdd w{bit} sky130_fd_sc_hd__buf_2")
        return "\n".join(lines)

    def oscillator_body(self, band, vctrl, start, extra="", c2c_supply="vdd"):
        """The VCO with its loads, started as loop.tank_start does from `start`, a (common mode, preset, tail node) triple.

        The tank and the tail node are held through the DC solution by switches that open at 2 ps,
        in place of an .ic, so a run of several cases can move the start to each case's own state.
        The preset across the coil sets the current it carries at the release, and so the amplitude.
        """
        tank_cm, preset, top = start
        start_p, start_n = tank_cm + preset / 2, tank_cm - preset / 2
        return f"""
vsup vdd 0 {self.vdd}
vvco vddvco 0 {self.vdd}
xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
ricp icp 0 10k
vc vcs 0 {vctrl:.6f}
xrc vcs vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=3
{self.band_ties(band)}
xvco tp tn vctrl w3 w2 w1 w0 w3 w2 w1 w0 ibp vddvco 0 vco
xdiv tp tn dp dn idiv vdd 0 div2_cml
xc2c dp dn c2g ic2c {c2c_supply} 0 cml2cmos
xobuf tp tn bufout ibuf vdd 0 out_buf
cbufout bufout 0 20f
{extra}
vstartp startp 0 {start_p:.6f}
vstartn startn 0 {start_n:.6f}
vrelease release 0 pwl(0 1 1p 1 2p 0)
sstartp tp startp release 0 swstart
sstartn tn startn release 0 swstart
vstartt startt 0 {top:.6f}
sstartt xvco.xcore.top startt release 0 swstart
.model swstart sw vt=0.5 vh=0.1 ron=1m roff=1e12
.ic {' '.join(loop.divider_start("xdiv", self.vdd))}
.options method=trap noopiter
"""

    def sweep(self, name, cases, start, settle, cycles, period=PERIOD_MAX, learn=False):
        """Frequency, amplitude and the start for the next case, for (band, vctrl) cases, one short transient each.

        Each case starts at the common mode and tail node level the case before it ended at, with the
        preset scaled by the ratio of its amplitude at the end to that at the start. With `learn`, the first case is
        run once more ahead, for LEARN_SETTLE, and its result dropped, because `start` is only a guess.
        """
        windows = [(settle, settle + (cycles + 1.5) * period)] * len(cases)
        if learn:
            cases = [cases[0]] + list(cases)
            windows = [(LEARN_SETTLE, LEARN_SETTLE + (cycles + 1.5) * period)] + windows
        tank_cm, preset, top = start
        control = ["set num_threads=1", "setplot const", f"let preset = {preset:.6f}",
                   f"let startp = {tank_cm + preset / 2:.6f}", f"let startn = {tank_cm - preset / 2:.6f}",
                   f"let startt = {top:.6f}"]
        for k, ((band, vctrl), (settle, stop)) in enumerate(zip(cases, windows)):
            for bit, level in zip((3, 2, 1, 0), loop.band_word(band)):
                control.append(f"alter vb{bit} dc = {level * self.vdd}")
            control += [
                f"alter vc dc = {vctrl:.6f}",
                "alter vstartp dc = $&const.startp",
                "alter vstartn dc = $&const.startn",
                "alter vstartt dc = $&const.startt",
                f"tran {OSC_STEP:.4e} {stop:.4e} 0 {OSC_STEP:.4e}",
                "let vd = v(tp) - v(tn)",
                "let vcm = (v(tp) + v(tn))/2",
                f"meas tran tfirst when vd=0 rise=1 td={settle:.4e}",
                f"meas tran tlast when vd=0 rise={cycles + 1} td={settle:.4e}",
                f"meas tran vdmax max vd from={settle:.4e} to={stop:.4e}",
                f"meas tran vdmin min vd from={settle:.4e} to={stop:.4e}",
                f"meas tran cmv avg vcm from={settle:.4e} to={stop:.4e}",
                f"meas tran topv avg v(xvco.xcore.top) from={settle:.4e} to={stop:.4e}",
                f"meas tran vdfirst max vd from=0 to={START_SPAN:.4e}",
                f"meas tran vdlow min vd from=0 to={START_SPAN:.4e}",
                f"let f{k} = {cycles}/(tlast - tfirst)",
                f"let a{k} = (vdmax - vdmin)/2",
                f"let cm{k} = cmv",
                "let const.preset = const.preset*(vdmax - vdmin)/(vdfirst - vdlow)",
                f"let p{k} = const.preset",
                f"let t{k} = topv",
                f'echo "f{k} = $&f{k}"',
                f'echo "a{k} = $&a{k}"',
                f'echo "cm{k} = $&cm{k}"',
                f'echo "p{k} = $&p{k}"',
                f'echo "t{k} = $&t{k}"',
                "let const.startp = cmv + const.preset/2",
                "let const.startn = cmv - const.preset/2",
                "let const.startt = topv",
                "destroy all",
            ]
        body = self.oscillator_body(cases[0][0], cases[0][1], start) + ".control\n" + "\n".join(control) + "\n.endc"
        found = spice.figures(self.run(name, body))
        result = []
        for k in range(len(cases)):
            if any(f"{key}{k}" not in found for key in ("f", "a", "cm", "p", "t")):
                raise ModelError(f"{name}: case {k} gave no frequency")
            result.append((found[f"f{k}"], found[f"a{k}"], (found[f"cm{k}"], found[f"p{k}"], found[f"t{k}"])))
        return result[1:] if learn else result

    def start_guess(self):
        return TANK_CM_GUESS * self.vdd, loop.TANK_PRESET, self.vdd - TAIL_HEADROOM_GUESS

    def band_curve(self):
        """Frequency of the 16 bands at vmid, and the start each leaves for a run in that band, from one run of neighbouring bands."""
        swept = self.sweep("bands", [(band, self.vmid) for band in range(16)], self.start_guess(),
                           BAND_SETTLE, BAND_CYCLES, learn=True)
        return [f for f, _, _ in swept], [start for _, _, start in swept]

    def tuning(self, band, f_vmid, start):
        """The band's tuning over the window, its control voltage for 4.000 GHz, the slope there and the start it leaves.

        A pair of runs 50 mV apart about the secant's guess gives both the slope and, by
        interpolation, the lock voltage; the pair moves by secant steps until it straddles 4.000 GHz.
        """
        low, high = WINDOW_MARGIN, self.vdd - WINDOW_MARGIN
        volts = [low, self.vmid - 0.2, self.vmid + 0.2, high]
        period = 1.15 / f_vmid
        swept = self.sweep("tuning", [(band, v) for v in volts], start, BAND_SETTLE, BAND_CYCLES, period)
        points = sorted([(v, f) for v, (f, _, _) in zip(volts, swept)] + [(self.vmid, f_vmid)])
        slope_guess = oscillator.local_slope(points, self.vmid)
        tried = list(points)
        guess = oscillator.secant_step(tried, F_OUT, slope_guess, 0.1, self.vdd - 0.1)
        for step in range(SECANT_STEPS):
            # the start left by the tuning run nearest the guess
            start = swept[int(np.argmin([abs(v - guess) for v in volts]))][2]
            pair = self.sweep(f"kvco{step}", [(band, guess - KVCO_STEP), (band, guess + KVCO_STEP)], start,
                              KVCO_SETTLE, KVCO_CYCLES, period)
            (v0, f0), (v1, f1) = (guess - KVCO_STEP, pair[0][0]), (guess + KVCO_STEP, pair[1][0])
            tried += [(v0, f0), (v1, f1)]
            start = pair[1][2]
            kvco = (f1 - f0) / (v1 - v0)
            if f0 <= F_OUT <= f1 and kvco > 0:
                vctrl = v0 + (F_OUT - f0) / kvco
                return points, vctrl, kvco, sorted(tried), start
            guess = oscillator.secant_step(tried, F_OUT, slope_guess, 0.1, self.vdd - 0.1)
        raise ModelError(f"no control voltage pair in band {band} straddles 4.000 GHz after {SECANT_STEPS} steps")

    # impulse sensitivity

    def kick_times(self):
        times, nodes = [], []
        for k in range(2 * KICKS_PER_NODE):
            times.append(KICK_START + k * KICK_SPACING * T_OSC + (k / (2 * KICKS_PER_NODE)) * T_OSC)
            nodes.append("tp" if k % 2 == 0 else "tn")
        return np.array(times), nodes

    def isf_run(self, band, vctrl, start):
        """Charge kicks on tp and tn at 20 phases of the cycle: the crossings of the tank in a table."""
        times, nodes = self.kick_times()
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        sources = []
        for node in ("tp", "tn"):
            points = ["0 0"]
            for t, where in zip(times, nodes):
                if where == node:
                    points += [f"{t:.6e} 0", f"{t + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{t + KICK_WIDTH:.6e} 0"]
            sources.append(f"ikick{node} 0 {node} pwl({' '.join(points)})")
        stop = times[-1] + (KICK_FIT["settle"] + KICK_FIT["after"] + 2) * T_OSC
        table = "isf.txt"
        body = self.oscillator_body(band, vctrl, start, "\n".join(sources)) + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {T_OSC / 200:.4e}
wrdata {table} v(tp) v(tn)
.endc"""
        self.run("isf", body)
        data = spice.read_table(self.folder / "model" / table, ["time", "v(tp)", "v(tn)"])
        return data, times, nodes

    @staticmethod
    def analyse_kicks(data, times, nodes):
        rising = measure.crossings(data["time"], data["v(tp)"] - data["v(tn)"], 0.0, "rise")
        result = {}
        for node in ("tp", "tn"):
            chosen = np.array([where == node for where in nodes])
            phases, shifts = oscillator.kick_response(rising, times[chosen], np.full(chosen.sum(), KICK_CHARGE),
                                                      **KICK_FIT)
            result[node] = oscillator.resample(phases, shifts, PHASES)
            result[node + "_raw"] = (phases, shifts)
        return result

    # bias points, tail sensitivity and divider edges

    def steady_run(self, band, vctrl, start):
        """A steady cycle for the bias points, then a tail current step up and down, with the divider chain on the tank.

        The run goes on until fb has given FB_EDGES rising edges after the steady window starts.
        """
        tail_start = STEADY[1]
        stop = max(tail_start + 2 * TAIL_DWELL, STEADY[0] + (FB_EDGES + 0.2) * 32 * T_OSC)
        tail_points = ["0 0", f"{tail_start:.6e} 0", f"{tail_start + 50e-12:.6e} {TAIL_STEP:.3e}",
                       f"{tail_start + TAIL_DWELL:.6e} {TAIL_STEP:.3e}",
                       f"{tail_start + TAIL_DWELL + 50e-12:.6e} {-TAIL_STEP:.3e}"]
        # the divider chain runs off its own supplies so each stage's charge can be read
        chain = [f"vt0 vt0 0 {self.vdd}"]
        clock = "c2g"
        for stage in range(1, TSPC_STAGES + 1):
            out = "fb" if stage == TSPC_STAGES - 1 else ("clk_div" if stage == TSPC_STAGES else f"q{stage}")
            chain.append(f"vt{stage} vt{stage} 0 {self.vdd}")
            chain.append(f"xt{stage} {clock} {out} vt{stage} 0 tspc_div2")
            clock = out
        chain.append("xclk clk_div 0 0 vdd vdd clk_tree sky130_fd_sc_hd__buf_4")
        chain.append("xfbload fb 0 0 vdd vdd fb_pfd sky130_fd_sc_hd__inv_2")
        extra = "\n".join([f"itail vddvco xvco.xcore.top pwl({' '.join(tail_points)})"] + chain)
        table = "steady.txt"
        vectors = "v(tp) v(tn) v(xvco.xcore.top) v(c2g) v(q1) v(q2) v(q3) v(fb) " + \
            " ".join(f"i(vt{s})" for s in range(TSPC_STAGES))
        body = self.oscillator_body(band, vctrl, start, extra, c2c_supply="vt0") + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {OSC_STEP:.4e} {stop:.6e} 0 {OSC_STEP:.4e}
wrdata {table} {vectors}
.endc"""
        self.run("steady", body)
        data = spice.read_table(self.folder / "model" / table, ["time"] + vectors.split())
        return data, tail_start

    def analyse_steady(self, data, tail_start):
        t = data["time"]
        vd = data["v(tp)"] - data["v(tn)"]
        rising = measure.crossings(t, vd, 0.0, "rise")
        result = {}

        # bias points over the last steady cycle before the tail step
        steady = rising[(rising > STEADY[0]) & (rising < STEADY[1])]
        if steady.size < 10:
            raise ModelError("the oscillator has too few steady cycles before the tail step")
        period = float(np.mean(np.diff(steady[-9:])))
        start = steady[-2]
        samples = start + period * np.arange(PHASES) / PHASES
        result["bias_tp"] = np.interp(samples, t, data["v(tp)"])
        result["bias_tn"] = np.interp(samples, t, data["v(tn)"])
        result["bias_top"] = np.interp(samples, t, data["v(xvco.xcore.top)"])
        inside = (t > steady[0]) & (t < steady[-1])
        result["top"] = float(np.mean(data["v(xvco.xcore.top)"][inside]))
        result["common"] = float(np.mean(0.5 * (data["v(tp)"] + data["v(tn)"])[inside]))
        result["frequency"] = 1 / period

        # tail sensitivity: frequency and amplitude over the last half of each dwell
        def window(first, last):
            edges = rising[(rising > first) & (rising < last)]
            keep = (t > first) & (t < last)
            return measure.frequency(edges), 0.5 * (np.max(vd[keep]) - np.min(vd[keep]))

        f_up, a_up = window(tail_start + TAIL_DWELL / 2, tail_start + TAIL_DWELL)
        f_dn, a_dn = window(tail_start + 1.5 * TAIL_DWELL, tail_start + 2 * TAIL_DWELL)
        result["hz_per_ampere"] = (f_up - f_dn) / (2 * TAIL_STEP)
        result["volt_per_ampere"] = (a_up - a_dn) / (2 * TAIL_STEP)

        # Divider edges, cml2cmos first, up to fb: each stage's charge per output cycle and its
        # output slew at mid-rail. The last stage (clk_div) lies outside the loop and only loads fb.
        half = self.vdd / 2
        outputs = ["v(c2g)", "v(q1)", "v(q2)", "v(q3)", "v(fb)"]
        jitter = 0.0
        stages = []
        keep = t > STEADY[0]
        for stage, name in enumerate(outputs):
            out = data[name]
            edges = measure.crossings(t[keep], out[keep], half, "rise")
            if edges.size < FB_EDGES:
                raise ModelError(f"divider stage {stage} gives too few edges")
            cycle = float(np.mean(np.diff(edges)))
            span = (t > edges[0]) & (t < edges[-1])
            # the static part (the CML preamplifier's tail) moves no node, so it is taken off
            supply = -data[f"i(vt{stage})"][span]
            charge = np.trapezoid(supply - np.min(supply), t[span]) / (edges.size - 1)
            slew = self.slew(t, out, edges)
            capacitance = charge / self.vdd
            if not capacitance > 0:
                raise ModelError(f"divider stage {stage} draws no charge")
            sigma2 = (1 + GAMMA_EDGE) * BOLTZMANN * self.temperature / capacitance / slew**2
            stages.append((stage, cycle, capacitance, slew, np.sqrt(sigma2)))
            jitter += sigma2
        result["divider_jitter"] = np.sqrt(jitter)
        result["divider_stages"] = stages
        return result

    @staticmethod
    def slew(t, v, edges):
        """Mean dv/dt of rising edges at the given crossing times."""
        rates = []
        for edge in edges:
            k = int(np.searchsorted(t, edge))
            if 1 <= k < t.size - 1:
                rates.append((v[k + 1] - v[k - 1]) / (t[k + 1] - t[k - 1]))
        if not rates or not np.mean(rates) > 0:
            raise ModelError("no rising edge to take a slew from")
        return float(np.mean(rates))

    # device noise at the cycle's bias points

    def tank_noise(self, band, vctrl, bias_tp, bias_tn, bias_top):
        body = f"""
vsup vdd 0 {self.vdd}
vvco vddvco 0 {self.vdd}
xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
ricp icp 0 10k
vc vctrl 0 {vctrl:.6f}
{self.band_ties(band)}
xvco tp tn vctrl w3 w2 w1 w0 w3 w2 w1 w0 ibp vddvco 0 vco
xdiv tp tn dp dn idiv vdd 0 div2_cml
xc2c dp dn c2g ic2c vdd 0 cml2cmos
xobuf tp tn bufout ibuf vdd 0 out_buf
cbufout bufout 0 20f
vhp tp 0 dc {bias_tp[0]:.6f} ac 1
vhn tn 0 dc {bias_tn[0]:.6f} ac 1
hdp halfd 0 vhp 0.5
hdn noised halfd vhn -0.5
hcp halfc 0 vhp 0.5
hcn noisec halfc vhn 0.5
vht toph 0 dc {bias_top[0]:.6f}
rht xvco.xcore.top toph {TAIL_OPEN:.1e} noisy=0
.options itl1=1000 noopiter
"""
        # Each analysis solves its DC point afresh, and a direct Newton solve of the held tank
        # runs out its iterations before gmin stepping finds it, so gmin stepping goes first.
        # The coil's noise reaches tp and tn with opposite signs, so we read the
        # differential and common-mode halves of the two currents, not each node alone.
        # For the low-frequency part the tail drain is held too, because the tail's own
        # noise reaches the phase through the amplitude and is counted there.
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for j in range(PHASES):
            control += [f"alter vhp dc = {bias_tp[j]:.6f}", f"alter vhn dc = {bias_tn[j]:.6f}",
                        f"alter vht dc = {bias_top[j]:.6f}"]
            for mode in ("d", "c"):
                control += [f"alter rht {TAIL_OPEN:.1e}",
                            f"noise v(noise{mode}) vhp lin 2 {F_OUT:.6e} {F_OUT * 1.001:.6e}",
                            "setplot previous", f"wrdata white_{mode}{j}.txt onoise_spectrum",
                            f"alter rht {TAIL_HELD:.1e}",
                            f"noise v(noise{mode}) vhp lin 2 {FLICKER_LOW:.6e} {FLICKER_HIGH:.6e}",
                            "setplot previous", f"wrdata flicker_{mode}{j}.txt onoise_spectrum"]
        self.run("tank_noise", body + ".control\n" + "\n".join(control) + "\n.endc")
        white = {"d": np.zeros(PHASES), "c": np.zeros(PHASES)}
        flicker = {"d": np.zeros(PHASES), "c": np.zeros(PHASES)}
        for j in range(PHASES):
            for mode in ("d", "c"):
                w = self.spectrum(f"white_{mode}{j}.txt")
                fl = self.spectrum(f"flicker_{mode}{j}.txt")
                white[mode][j] = w[1][0] ** 2
                low, high = fl[1][0] ** 2, fl[1][1] ** 2
                flicker[mode][j] = max(low - high, 0.0) * FLICKER_LOW / (1 - FLICKER_LOW / FLICKER_HIGH)
        return white, flicker

    def spectrum(self, name):
        table = spice.read_table(self.folder / "model" / name, ["frequency", "onoise_spectrum"])
        return table["frequency"], table["onoise_spectrum"]

    def tail_noise(self, vctrl, band, top, f):
        """Noise current of the tail source alone: tank held at vdd so the pairs are off, tail drain at its mean."""
        body = f"""
vsup vdd 0 {self.vdd}
vvco vddvco 0 {self.vdd}
xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
ricp icp 0 10k
vc vctrl 0 {vctrl:.6f}
{self.band_ties(band)}
xvco tp tn vctrl w3 w2 w1 w0 w3 w2 w1 w0 ibp vddvco 0 vco
vhp tp 0 {self.vdd}
vhn tn 0 {self.vdd}
vht xvco.xcore.top 0 dc {top:.6f} ac 1
hst st 0 vht 1
.options itl1=1000 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(st) vht dec 10 {f[0]:.6e} {f[-1]:.6e}
setplot previous
wrdata tail_noise.txt onoise_spectrum
.endc
"""
        self.run("tail_noise", body)
        freq, density = self.spectrum("tail_noise.txt")
        return np.exp(np.interp(np.log(f), np.log(freq), np.log(density**2)))

    # pump, PFD and the varactor's load

    def pump_ties(self, up, dn, cal):
        """Pump and PFD-side levels through kit buffers: up, dn, en 1, hold_arm 0, trim 01, cal."""
        levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "en": 1, "hold_arm": 0, "wide": 0,
                  "trim1": 0, "trim0": 1, "cal1": cal >> 1, "cal0": cal & 1}
        lines = []
        for name, level in levels.items():
            lines.append(f"vs_{name} s_{name} 0 {level * self.vdd}")
            lines.append(f"xb_{name} s_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
        return "\n".join(lines)

    def pump_deck(self, vctrl, up, dn, cal):
        """Pump with its output held at vctrl through a source that small-signal runs read.

        Its DC solution, like the held tank's, goes straight to gmin stepping.
        """
        return f"""
vsup vdd 0 {self.vdd}
xbias ivco icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
xlvco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xldiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xlc2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
{self.pump_ties(up, dn, cal)}
xcp up upb dn dnb en hold_arm wide trim1 trim0 cal1 cal0 vmid vlo vhi icp out vdd 0 cp
vho out 0 dc {vctrl:.6f} ac 1
hso so 0 vho 1
.options itl1=1000 noopiter
"""

    def pump_small_signal(self, vctrl, f):
        """Output noise with both sources on, output capacitance with both off, and the cal path resistance."""
        on = self.pump_deck(vctrl, 1, 1, 0) + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(so) vho dec 10 {f[0]:.6e} {f[-1]:.6e}
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc
"""
        self.run("pump_noise", on, parents=())
        freq, density = self.spectrum("pump_noise.txt")
        current = np.exp(np.interp(np.log(f), np.log(freq), np.log(density**2)))
        cout, rcal, levels = self.pump_loads(vctrl)
        return current, cout, rcal, levels

    def pump_loads(self, vctrl):
        """Output capacitance with both sources off, the cal path resistance and the pump's vlo, vmid and vhi."""
        off = self.pump_deck(vctrl, 0, 0, 0) + """.control
set num_threads=1
op
let level_lo = v(vlo)
let level_mid = v(vmid)
let level_hi = v(vhi)
echo "level_lo = $&level_lo"
echo "level_mid = $&level_mid"
echo "level_hi = $&level_hi"
ac lin 1 1e6 1e6
let cout = imag(-i(vho))/(2*pi*1e6)
echo "pump_cout = $&cout"
.endc
"""
        found = spice.figures(self.run("pump_cout", off, parents=()))
        cout = found["pump_cout"]
        levels = (found["level_lo"], found["level_mid"], found["level_hi"])
        cal = self.pump_deck(vctrl, 0, 0, 1) + """.control
set num_threads=1
ac lin 1 1e3 1e3
let rcal = 1/real(-i(vho))
echo "cal_ohm = $&rcal"
.endc
"""
        rcal = spice.figures(self.run("pump_cal", cal, parents=()))["cal_ohm"]
        return cout, rcal, levels

    def varactor_load(self, vctrl, common):
        body = f"""
vsup vdd 0 {self.vdd}
vhp tp 0 {common:.6f}
vhn tn 0 {common:.6f}
vc vctrl 0 dc {vctrl:.6f} ac 1
xvar tp tn vctrl vdd 0 varactor
.control
set num_threads=1
ac lin 1 1e6 1e6
let cvar = imag(-i(vc))/(2*pi*1e6)
echo "varactor_c = $&cvar"
.endc
"""
        return spice.figures(self.run("varactor_load", body, parents=()))["varactor_c"]

    def pfd_run(self):
        """PFD with reference and feedback edges together, driving the pump: reset width and edge jitter."""
        stop = PFD_CYCLES / F_REF
        body = f"""
vsup vdd 0 {self.vdd}
vlogic vddl 0 {self.vdd}
vpfd vddpfd 0 {self.vdd}
vrefs refs 0 pulse({self.vdd} 0 {0.5 / F_REF:.4e} 50p 50p {0.5 / F_REF - 50e-12:.4e} {1 / F_REF:.4e})
vfbs fbs 0 pulse({self.vdd} 0 {0.5 / F_REF:.4e} 50p 50p {0.5 / F_REF - 50e-12:.4e} {1 / F_REF:.4e})
xiref refs 0 0 vddl vddl ref sky130_fd_sc_hd__inv_2
xifb fbs 0 0 vddl vddl fb sky130_fd_sc_hd__inv_2
vclr s_clr 0 0
xbclr s_clr 0 0 vddl vddl wide_clr sky130_fd_sc_hd__buf_2
xbias ivco icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
xlvco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xldiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xlc2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpfd ref fb up upb dn dnb wide wide_seen wide_clr vddpfd 0 pfd
vs_en s_en 0 {self.vdd}
xb_en s_en 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
xcp up upb dn dnb en 0 wide 0 vddl 0 0 vmid vlo vhi icp out vdd 0 cp
xlseen wide_seen 0 0 vddl vddl seen_l sky130_fd_sc_hd__inv_2
vho out 0 {self.vmid}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4e} 0 {PFD_STEP:.3e}
wrdata pfd.txt v(ref) v(fb) v(up) v(dn) i(vpfd)
.endc
"""
        self.run("pfd", body, parents=())
        data = spice.read_table(self.folder / "model" / "pfd.txt", ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vpfd)"])
        t = data["time"]
        half = self.vdd / 2
        widths = []
        for name in ("v(up)", "v(dn)"):
            rise = measure.crossings(t, data[name], half, "rise")
            fall = measure.crossings(t, data[name], half, "fall")
            rise = rise[rise > PFD_SETTLE / F_REF]
            if rise.size < 2:
                raise ModelError(f"the PFD gives no {name} pulse")
            fall = np.array([fall[fall > r][0] for r in rise if np.any(fall > r)])
            widths.append(float(np.mean(fall - rise[: fall.size])))
        up_edges = measure.crossings(t, data["v(up)"], half, "rise")
        up_edges = up_edges[up_edges > PFD_SETTLE / F_REF]
        span = (t > up_edges[0]) & (t < up_edges[-1])
        charge = -np.trapezoid(data["i(vpfd)"][span], t[span]) / (up_edges.size - 1)
        capacitance = charge / self.vdd
        slew = self.slew(t, data["v(up)"], up_edges)
        if not capacitance > 0:
            raise ModelError("the PFD draws no charge")
        sigma = np.sqrt((1 + GAMMA_EDGE) * BOLTZMANN * self.temperature / capacitance) / slew
        # the reference path and the feedback path each carry one such edge
        return {"up_width": widths[0], "dn_width": widths[1], "jitter": np.sqrt(2) * sigma,
                "capacitance": capacitance, "slew": slew}


def pump_gain(corner):
    """pump.pump_gain's reading, the slope across the pair of its offsets that brackets zero charge at vmid,
    from only the offsets that the search needs.

    The first run takes 0 and +20 ps, where the zero lies at tt and ff. Each later run takes the pair
    about the zero that the charges so far point to.
    """
    from . import pump

    grid = sorted(pump.OFFSETS)
    found = {}
    batch = [0.0, pump.GAIN_SPAN]
    for run in range(GAIN_RUNS):
        curves = pump.charge_curves(corner, corner.vdd / 3, [("vmid", corner.vdd / 2)], batch,
                                    corner.folder / "pump_gain", f"charge{run}")
        found.update(zip(batch, curves["vmid"]))
        for low, high in zip(grid, grid[1:]):
            if low in found and high in found and found[low] * found[high] <= 0:
                return pump.lock_slope([low, high], [found[low], found[high]])

        # the zero, straight through the pair that brackets it or the two run nearest it
        offsets = sorted(found)
        charges = [found[x] for x in offsets]
        change = [k for k in range(len(offsets) - 1) if charges[k] * charges[k + 1] <= 0]
        if change:
            k = change[0]
        else:
            k = 0 if abs(charges[0]) < abs(charges[-1]) else len(offsets) - 2
        (x0, x1), (q0, q1) = offsets[k:k + 2], charges[k:k + 2]
        if q1 == q0:
            break
        zero = min(max(x0 - q0 * (x1 - x0) / (q1 - q0), grid[0]), grid[-1])
        index = min(int(np.searchsorted(grid, zero)), len(grid) - 1)
        batch = [x for x in (grid[max(index - 1, 0)], grid[index]) if x not in found]
        if not batch:
            break
    raise ModelError("no pair of the pump bench's offsets brackets zero charge at vmid")


def pump_charge(corner, tank_cm, vctrl):
    """The pump's charge per cycle on the loop bench's offsets, its output held at vctrl: a (seconds, coulombs) table."""
    from . import pump

    began = time.time()
    curves = pump.charge_curves(corner, tank_cm, [("lock", vctrl)], loop.CHARGE_OFFSETS,
                                corner.folder / "model" / "charge", "charge")
    print(f"charge: {time.time() - began:.0f} s", file=sys.stderr)
    return [(x, float(q)) for x, q in zip(loop.CHARGE_OFFSETS, curves["lock"])]


def loop_params(filter_network, icp, vdd, levels, bands, tuning_points, f_vmid, reset_pulse, cal_resistance, charge=None):
    """LoopParams of the event-driven loop from the measured blocks.

    The bank's settling tail after a drain/source release is left out (zero offset), because
    the controller counts only after its 960 ns settle wait and the bandswitch row holds the
    tank within 2 MHz by then. `charge` is the pump's charge per cycle against offset, if measured.
    """
    from model.events import LoopParams

    nodes = set(filter_network.nodes())
    if len(nodes) != 3 or not {"in", "vctrl"} <= nodes:
        raise ModelError(f"the filter has nodes {sorted(nodes)}; the event-driven loop takes in, one zero node and vctrl")
    (middle,) = nodes - {"in", "vctrl"}
    total = {}
    for element in filter_network.elements:
        key = (element.kind, frozenset((element.a, element.b)))
        if element.kind == "R":
            total[key] = 1 / (1 / total[key] + 1 / element.value) if key in total else element.value
        else:
            total[key] = total.get(key, 0.0) + element.value
    expected = {("R", frozenset(("in", middle))), ("C", frozenset((middle, "vss"))), ("C", frozenset(("in", "vss"))),
                ("R", frozenset(("in", "vctrl"))), ("C", frozenset(("vctrl", "vss")))}
    if set(total) != expected:
        raise ModelError("the filter is not Rz-Cz and Cp on the pump node with R3-C3 to vctrl")
    vlo, vmid, vhi = levels
    rz = total[("R", frozenset(("in", middle)))]
    cz = total[("C", frozenset((middle, "vss")))]
    table = sorted({round(v, 6): f for v, f in tuning_points}.items())
    return LoopParams(
        icp=icp, rz=rz, cz=cz,
        cp=total[("C", frozenset(("in", "vss")))],
        r3=total[("R", frozenset(("in", "vctrl")))],
        c3=total[("C", frozenset(("vctrl", "vss")))],
        vdd=vdd, vmid=vmid, vlo=vlo, vhi=vhi,
        cal_tau=cz * (rz + cal_resistance),
        bands=list(bands),
        tuning=[(v - vmid, f - f_vmid) for v, f in table],
        reset_pulse=reset_pulse,
        bank_tau=960e-9, bank_offset=0.0,
        charge=charge,
    )


def lock_time(params, folder):
    """The RTL's search from preset codes, run in Icarus against the event-driven loop; None if it never locks."""
    from .logic import LogicBenchError, NoLock, run_lock

    try:
        return run_lock(params, work_dir=folder)
    except NoLock as exc:
        print(f"lock run: {exc}", file=sys.stderr)
        return None
    except LogicBenchError as exc:
        raise ModelError(f"lock run: {exc}") from exc


def main():
    start = time.monotonic()
    bench = Bench()
    f = noise.grid()

    # filter elements at the corner
    network = bench.filter_values()

    # Runs that need no result of another start together: the band curve beside the pump's
    # gain and the PFD, then the impulse sensitivity beside the steady run and the pump's small-signal run.
    with ThreadPoolExecutor(max_workers=3) as pool:
        pump_job = pool.submit(pump_gain, bench.corner)
        pfd_job = pool.submit(bench.pfd_run)

        # band curve, the band nearest 4 GHz and its tuning
        bands, starts = bench.band_curve()
        nearest = oscillator.nearest_band(bands, F_OUT)
        points, vctrl, kvco, tuning_points, lock_start = bench.tuning(nearest, bands[nearest], starts[nearest])

        # pump gain, loads on the filter
        small_signal_job = pool.submit(bench.pump_small_signal, vctrl, f)
        steady_job = pool.submit(bench.steady_run, nearest, vctrl, lock_start)
        isf_data = bench.isf_run(nearest, vctrl, lock_start)
        steady_data = steady_job.result()
        icp, pfd = pump_job.result(), pfd_job.result()
        pump_current, c_pump, r_cal, levels = small_signal_job.result()
    osc = bench.analyse_kicks(*isf_data)
    osc.update(bench.analyse_steady(*steady_data))
    c_var = bench.varactor_load(vctrl, osc["common"])
    loaded = network.with_loads({"vctrl": c_var + 5e-15, "in": c_pump})
    params = LoopParameters(icp=icp, kvco=kvco, filter=loaded, temperature=bench.temperature)
    fc = linear.crossover(params)
    margin = linear.phase_margin(params, fc)

    # noise sources, with the pump's charge curve for the lock run beside them
    with ThreadPoolExecutor(max_workers=1) as pool:
        charge_job = pool.submit(pump_charge, bench.corner, osc["common"], vctrl)
        white, flicker = bench.tank_noise(nearest, vctrl, osc["bias_tp"], osc["bias_tn"], osc["bias_top"])
        charge = charge_job.result()
    isf = {"d": osc["tp"] - osc["tn"], "c": osc["tp"] + osc["tn"]}
    free = noise.oscillator_free(f, isf, white, flicker)
    tail_current = bench.tail_noise(vctrl, nearest, osc["top"], f)
    tail_free = noise.amplitude_path(f, osc["hz_per_ampere"], tail_current)
    duty = 0.5 * (pfd["up_width"] + pfd["dn_width"]) * F_REF
    sources = {
        "oscillator": noise.oscillator(params, f, free),
        "tail_amplitude": noise.oscillator(params, f, tail_free),
        "pump": noise.pump(params, f, pump_current, duty),
        "filter_resistors": sum(noise.resistor(params, f, element) for element in loaded.resistors()),
        "divider": noise.edge_jitter(params, f, osc["divider_jitter"]),
        "pfd": noise.edge_jitter(params, f, pfd["jitter"]),
    }
    jitter, shares = noise.budget(f, sources, F_OUT)
    np.savetxt(bench.folder / "noise_sources.txt", np.column_stack([f] + list(sources.values())),
               header="f " + " ".join(sources), comments="# ")
    reference = noise.reference(params, f, noise.crystal(f, CRYSTAL_FLOOR_DBC, CRYSTAL_SLOPE_DBC, CRYSTAL_SLOPE_AT))
    reference_jitter = noise.jitter(f, reference, F_OUT)

    # The lock run works the pump far from zero offset, so it takes the measured charge per cycle.
    reset_pulse = 0.5 * (pfd["up_width"] + pfd["dn_width"])
    events_params = loop_params(loaded, icp, bench.vdd, levels, bands, tuning_points, bands[nearest], reset_pulse, r_cal,
                                charge)

    # figures, every one an estimate of the model from simulated blocks
    print(f"band = {nearest}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"steady_run_offset_mhz = {(osc['frequency'] - F_OUT) / 1e6:.3f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {icp * 1e6:.1f}")
    print(f"pump_large_signal_ua = {loop.large_signal_current(charge) * 1e6:.1f}")
    print(f"rz_kohm = {events_params.rz / 1e3:.3f}")
    print(f"cz_pf = {events_params.cz * 1e12:.3f}")
    print(f"cp_pf = {events_params.cp * 1e12:.4f}")
    print(f"r3_kohm = {events_params.r3 / 1e3:.3f}")
    print(f"c3_pf = {events_params.c3 * 1e12:.4f}")
    print(f"varactor_load_pf = {c_var * 1e12:.4f}")
    print(f"pump_cout_pf = {c_pump * 1e12:.4f}")
    print(f"bandwidth_mhz = {fc / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"vco_noise_1mhz_dbc = {10 * np.log10(np.interp(1e6, f, free) / 2):.1f}")
    print(f"tail_mhz_per_ma = {osc['hz_per_ampere'] / 1e9:.3f}")
    if osc["volt_per_ampere"] != 0:
        print(f"amplitude_mhz_per_v = {osc['hz_per_ampere'] / osc['volt_per_ampere'] / 1e6:.1f}")
    print(f"reset_ps = {reset_pulse * 1e12:.1f}")
    print(f"divider_jitter_fs = {osc['divider_jitter'] * 1e15:.2f}")
    print(f"pfd_jitter_fs = {pfd['jitter'] * 1e15:.2f}")
    print(f"jitter_ps = {jitter * 1e12:.4f}")
    for name, share in shares.items():
        print(f"share_{name}_pct = {share:.2f}")
    print(f"reference_jitter_ps = {reference_jitter * 1e12:.4f}")
    print(f"reference_floor_dbc = {CRYSTAL_FLOOR_DBC:.1f}")
    print(f"reference_1khz_dbc = {CRYSTAL_SLOPE_DBC + 20 * np.log10(CRYSTAL_SLOPE_AT / 1e3):.1f}")
    print("jitter_ps and its shares are estimates from simulated sensitivities (charge kicks, a tail step) and "
          "device noise from .noise at the cycle's bias points; ngspice simulates no noise in the running loop. "
          "reference_jitter_ps is the 125 MHz crystal profile above (a floor plus a 1/f^2 part) through the loop, "
          "outside jitter_ps.", file=sys.stderr)
    sys.stdout.flush()

    # A loop that never locks leaves lock_time_us unprinted, so its row fails and the rest are still judged.
    lock = lock_time(events_params, bench.folder / "lock")
    if lock is None:
        print("no lock_time_us: the controller did not lock in the model", file=sys.stderr)
    else:
        print(f"lock_time_us = {lock * 1e6:.3f}")
    spice.print_times(start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ModelError, KeyError, OSError, ImportError, AttributeError) as exc:
        print(f"model bench failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
