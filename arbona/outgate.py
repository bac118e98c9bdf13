"""Outgate bench: missing reference, MSB band switch and out_en sweep on transistors with the controller RTL."""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import loop, measure, spice

T_REF = loop.T_REF
T_CLK = 2 * T_REF
PERIOD = 1 / loop.F_OUT
PHASES = 8

PRE_RUN = 40e-9
HANDOVER_AFTER = 12e-9
HANDOVER_LEAD = 2e-9
FREQUENCY_TOLERANCE = 2e6
MAX_STEP = PERIOD / 50
RIPPLE_SPAN = 4 * PERIOD

# The reference stops after some cycles in lock, so the start of the run has settled a little.
# The flag is looked for up to FLAG_REACH cycles after the first missing edge, past the row's 8,
# then the run goes on for out_en to fall and the gate to park.
LOCK_CYCLES = 4
FLAG_REACH = 9
PARK_TIME = T_CLK + 4e-9
# The falling-edge stop ends PARK_HOLD after out_en has fallen. The gate parks within 0.75 ns
# at every corner, so 2 ns shows clk_out held low for eight periods.
PARK_HOLD = 2e-9
# Both stops raise the flag at the same instant and park on the same clock edge, because the
# monitor's ref/4 toggle makes its last transition at the same reference edge in both. The
# rising-edge stop therefore ends at its flag, and the park is judged in the falling-edge stop.
# The band switch run hands over one logic cycle before the falling gates, and the rising
# gates come one cycle after them. The run ends SWITCH_TAIL after the rising gates, where the
# tank has taken its new frequency.
SWITCH_CYCLES = 2
SWITCH_TAIL = 6e-9
# out_en toggles
# They come in the falling-edge stop, a toggle every TOGGLE_SPACING from TOGGLE_START after the
# first clock edge, and all of them end before its last reference edge. In the CI run of 7faa633
# they moved vctrl by at most 0.18 mV at that edge, against the droop's 5 to 12 mV.
TOGGLE_START = 4e-9
TOGGLE_SPACING = 4e-9

# Bands run first in the search: the pair about 4 GHz at vmid at tt, which is one band off at the other corners
FIRST_BANDS = (3, 4)

# the three runs of a corner side by side
PARALLEL_RUNS = 3

VECTORS = ("v(clk_out)", "v(xpll.vctrl)", "v(ref)", "v(fb)", "v(clk_tree)", "v(ref_lost)", "v(out_en)",
           "v(xpll.bclk)", "v(xpll.tp)", "v(xpll.tn)")
WRAPPER = spice.ROOT / "benches" / "outgate_ctrl.sv"
TOP = "outgate_ctrl"


@dataclass
class Run:
    name: str
    stop: float
    edges: np.ndarray
    wrapper: dict = field(default_factory=dict)
    missing: float | None = None
    halt: str | None = None


def pulse_widths(t, v, level, start, stop):
    """High and low times of v at level whose both edges lie in [start, stop]: (kind, begin, width) in time order."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    edges = sorted([(x, "rise") for x in rises if start <= x <= stop] + [(x, "fall") for x in falls if start <= x <= stop])
    pulses = []
    for (begin, edge), (end, following) in zip(edges, edges[1:]):
        if edge == following:
            raise measure.MeasureError(f"two {edge} edges in a row at {begin * 1e9:.3f} ns")
        pulses.append(("high" if edge == "rise" else "low", begin, end - begin))
    return pulses


def narrowest(pulses):
    """The narrowest pulse (kind, begin, width) of a list."""
    if not pulses:
        raise measure.MeasureError("no whole output pulse to judge")
    return min(pulses, key=lambda pulse: pulse[2])


def flag_cycles(last_edge, flag, period=T_REF):
    """Reference cycles from the first missing edge (one period after the last edge) to the flag."""
    if flag is None:
        raise measure.MeasureError("the monitor never raised ref_lost")
    if flag <= last_edge:
        raise measure.MeasureError(f"ref_lost rose {(last_edge - flag) * 1e9:.2f} ns before the last reference edge")
    return (flag - last_edge - period) / period


def window_mean(t, v, end, span=RIPPLE_SPAN):
    """Mean of v over [end - span, end], interpolated at 101 evenly spaced points."""
    grid = np.linspace(end - span, end, 101)
    return float(np.mean(np.interp(grid, t, v)))


def droop(t, vctrl, last_edge, flag, span=RIPPLE_SPAN):
    """Fall of vctrl from the last reference edge to the flag, and its largest fall in between (positive when vctrl falls).

    vctrl carries the tank's ripple through the varactor wells, so each level is its mean over
    the span before the instant.
    """
    t, vctrl = np.asarray(t, dtype=float), np.asarray(vctrl, dtype=float)
    if not t[0] <= last_edge - span or not last_edge < flag <= t[-1]:
        raise measure.MeasureError("the last reference edge and the flag must lie in order inside the trace")
    start, end = window_mean(t, vctrl, last_edge, span), window_mean(t, vctrl, flag, span)
    between = [window_mean(t, vctrl, x, span) for x in np.arange(last_edge + span, flag, span / 4)]
    lowest = min([start, end, *between])
    return start - end, start - lowest


def arrival_phases(enable_edges, clock_rises, period=PERIOD):
    """Position of each out_en edge after the latest rising edge of the gate's clock, as a fraction of the period."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    phases = []
    for edge in enable_edges:
        before = clock_rises[clock_rises <= edge]
        if before.size == 0:
            raise measure.MeasureError(f"no clock edge before the out_en edge at {edge * 1e9:.3f} ns")
        phases.append(((edge - before[-1]) / period) % 1.0)
    return np.array(phases)


def first_rise_after(t, v, level, start):
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises > start]
    return float(rises[0]) if rises.size else None


class Bench:
    def __init__(self):
        self.corner = loop.Corner()
        self.vdd = self.corner.vdd
        self.template = spice.bench_body("outgate")
        for name in ("band", "ds_band"):
            if not re.search(rf"^\.param {name}=7$", self.template, re.M):
                raise spice.SimulationError(f"benches/outgate.sp must set .param {name}=7 on its own line")

    def compile(self, folder, parameters):
        folder.mkdir(parents=True, exist_ok=True)
        sources = sorted((spice.ROOT / "rtl").glob("*.sv")) + [WRAPPER]
        command = ["iverilog", "-g2012", "-o", str(folder / f"{TOP}.vvp"), "-s", TOP]
        command += [f"-P{TOP}.{name}={value}" for name, value in parameters.items()]
        done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
        if done.returncode != 0:
            raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()}")

    def deck(self, band, ds_band, vctrl, tank_cm, edges, stop, halt=None):
        presets = [f"v(xpll.vctrl)={vctrl:.6f}", f"v(xpll.cpo)={vctrl:.6f}"]
        presets += [f"v(xpll.xlf.{node})={vctrl:.6f}" for node in loop.filter_nodes(self.corner.netlist_text)]
        presets += loop.tank_start("xpll.tp", "xpll.tn", tank_cm)
        presets += loop.divider_start("xpll.xdiv2", self.vdd)
        body = re.sub(r"^\.param band=7$", f".param band={band}", self.template, flags=re.M)
        body = re.sub(r"^\.param ds_band=7$", f".param ds_band={ds_band}", body, flags=re.M)
        body += "\n* reference through kit inverters\n" + loop.reference_source(edges, stop, self.vdd)
        condition = None
        if halt == "park":
            body += "\n\n" + park_timer(self.vdd)
            presets.append("v(done)=0")
            condition = f"v(done) > {self.vdd / 2:.4f}"
        elif halt == "flag":
            condition = f"v(ref_lost) > {self.vdd / 2:.4f}"
        body += "\n\n" + loop.transient(presets, stop, MAX_STEP, "outgate.txt", " ".join(VECTORS), halt=condition)
        return self.corner.deck(f"outgate in band {band} at vctrl {vctrl:.4f} V", body)

    def simulate(self, name, band, vctrl, tank_cm, edges, stop, parameters, halt=None):
        folder = self.corner.folder / name
        self.compile(folder, dict(parameters, BAND=band))
        began = time.monotonic()
        ds_band = band | parameters["SWITCH_BAND"] if parameters.get("SWITCH_BAND", -1) >= 0 else band
        deck = self.deck(band, ds_band, vctrl, tank_cm, edges, stop, halt)
        output = spice.run(deck, folder, name)
        if "unexpected state at the handover" in output:
            raise spice.SimulationError(f"{name}: the controller was not in its start state at the handover (see {folder / name}.log)")
        table = spice.read_table(folder / "outgate.txt", ["time", *VECTORS])
        print(f"{name}: {table['time'][-1] * 1e9:.0f} of {stop * 1e9:.0f} ns in {time.monotonic() - began:.0f} s, "
              "slot wait included", file=sys.stderr)
        return output, table


def park_timer(vdd, hold=PARK_HOLD):
    """Node `done`, which crosses vdd/2 once out_en has been low with ref_lost high for `hold`."""
    current = 1e-12 * (vdd / 2) / hold
    return f"""* run end, {hold * 1e9:.0f} ns after out_en falls with ref_lost high
bdone 0 done i = v(out_en) < {vdd / 2:.4f} ? (v(ref_lost) > {vdd / 2:.4f} ? {current:.4e} : 0) : 0
cdone done 0 1p
rdone done 0 1g"""


def pre_run(bench, band, vctrl, tank_cm, index):
    """The bench deck with the controller never handed over, so the pump stays off: its fb and clk_div edges and frequency."""
    edges = loop.reference_edges(T_REF / 2, 0, PRE_RUN, 0.0, 0.0)
    parameters = {"HANDOVER_PS": int(2 * PRE_RUN * 1e12)}
    _, data = bench.simulate(f"pre{index}", band, vctrl, tank_cm, edges, PRE_RUN, parameters)
    t, half = data["time"], bench.vdd / 2
    tank = measure.crossings(t, data["v(xpll.tp)"] - data["v(xpll.tn)"], 0.0, "rise")
    ref = measure.crossings(t, data["v(ref)"], half, "rise")
    run = {
        "vctrl": vctrl,
        "fb": measure.crossings(t, data["v(fb)"], half, "rise"),
        "clk_div": measure.crossings(t, data["v(clk_tree)"], half, "rise"),
        "frequency": measure.frequency(tank[tank >= HANDOVER_AFTER]),
        "ref_delay": float(ref[0] - edges[0]),
    }
    print(f"pre{index}: vctrl {vctrl:.5f} V, {run['frequency'] / 1e9:.6f} GHz", file=sys.stderr)
    return run


def placement(pre):
    """Handover time, the fb edge that starts clk_div's first rising edge after it, and the reference edges on fb before it."""
    after = pre["clk_div"][pre["clk_div"] > HANDOVER_AFTER]
    if after.size == 0:
        raise measure.MeasureError(f"the pre-run has no clk_div edge after {HANDOVER_AFTER * 1e9:.0f} ns")
    first_clock = after[0]
    fb = pre["fb"][(pre["fb"] > 1e-9) & (pre["fb"] <= first_clock)]
    if fb.size == 0 or first_clock - fb[-1] > 1e-9:
        raise measure.MeasureError("no fb edge just before the first clk_div edge after the handover")
    if np.any(np.diff(fb) < T_REF / 2):
        raise measure.MeasureError("the pre-run's fb edges are closer than half a reference period")
    return {"handover": first_clock - HANDOVER_LEAD, "first_fb": fb[-1], "clock": first_clock,
            "early": fb[:-1] - pre["ref_delay"], "ref_delay": pre["ref_delay"]}


def reference_train(place, cycles):
    """Reference source edges on the pre-run's fb edges up to the first clock edge, then `cycles` more a period apart."""
    steady = place["first_fb"] - place["ref_delay"] + T_REF * np.arange(cycles + 1)
    return np.concatenate([place["early"], steady])


def event_runs(place, band):
    """The runs of one corner: two reference stops, the second with the out_en toggles, and the band switch."""
    clock = place["clock"]
    common = {"HANDOVER_PS": int(round(place["handover"] * 1e12))}
    toggles = {"TOGGLES": PHASES, "TOGGLE_START_PS": int(TOGGLE_START * 1e12),
               "TOGGLE_SPACING_PS": int(TOGGLE_SPACING * 1e12)}
    runs = []
    for name, last, extra, halt in (("stop_rise", LOCK_CYCLES, {}, "flag"),
                                    ("stop_fall", LOCK_CYCLES + 1, toggles, "park")):
        edges = reference_train(place, last)
        missing = edges[-1] + place["ref_delay"] + T_REF
        runs.append(Run(name, missing + FLAG_REACH * T_REF + PARK_TIME, edges, dict(common, **extra), missing, halt))
    toggles_end = clock + TOGGLE_START + PHASES * TOGGLE_SPACING
    if toggles_end > runs[-1].missing - T_REF:
        raise measure.MeasureError(f"the out_en toggles end at {toggles_end * 1e9:.3f} ns, after the last reference edge")
    switch_stop = clock + SWITCH_CYCLES * T_CLK + SWITCH_TAIL
    other = 8 if band < 8 else 7
    runs.append(Run("switch", switch_stop, reference_train(place, int(switch_stop / T_REF) + 1),
                    dict(common, SWITCH_BAND=other, GATE_HELD_OPEN=1)))
    return runs


def run_figures(run, data, vdd, start):
    """Narrowest pulse of a run, and for a reference stop its flag, droop and last edge."""
    t, half = data["time"], vdd / 2
    figures = {"pulse": narrowest(pulse_widths(t, data["v(clk_out)"], half, start, run.stop))}
    if run.missing is not None:
        ref = measure.crossings(t, data["v(ref)"], half, "rise")
        last = float(ref[-1])
        if abs(last + T_REF - run.missing) > 0.2e-9:
            raise measure.MeasureError(f"{run.name}: the last reference edge is at {last * 1e9:.3f} ns, not where planned")
        flag = first_rise_after(t, data["v(ref_lost)"], half, start)
        figures["flag"] = flag_cycles(last, flag)
        figures["droop"], figures["droop_peak"] = droop(t, data["v(xpll.vctrl)"], last, flag)
        figures["last"] = last
        figures["flag_time"] = flag
        park = measure.crossings(t, data["v(out_en)"], half, "fall")
        figures["park"] = float(park[park > flag][0]) if np.any(park > flag) else None
        if run.halt == "park" and figures["park"] is None:
            raise measure.MeasureError(f"{run.name}: out_en never fell after the flag")
    elif first_rise_after(t, data["v(ref_lost)"], half, start) is not None:
        raise measure.MeasureError(f"{run.name}: ref_lost rose with the reference running")
    enable = np.concatenate([measure.crossings(t, data["v(out_en)"], half, edge) for edge in ("rise", "fall")])
    enable = np.sort(enable[enable > start])
    figures["phases"] = arrival_phases(enable, measure.crossings(t, data["v(xpll.bclk)"], half, "rise")) if enable.size else []
    return figures


def outward_bands(frequencies):
    """Next bands to run when every band run so far lies on one side of 4.000 GHz: the two about
    the crossing that 1/f^2, linear in the bank capacitance, gives past the outermost two runs.
    None once the search has reached the end of the bank on that side."""
    ordered = sorted(frequencies)
    if all(f >= loop.F_OUT for f in frequencies.values()):
        outer, inner, limit = ordered[-1], ordered[-2], 15
    else:
        outer, inner, limit = ordered[0], ordered[1], 0
    if outer == limit:
        return []
    x_outer, x_inner = frequencies[outer] ** -2, frequencies[inner] ** -2
    step = (x_outer - x_inner) / (outer - inner)
    if not step > 0:
        raise measure.MeasureError(f"band {max(outer, inner)} runs faster than band {min(outer, inner)}; the bank does not tune downward")
    crossing = int(np.clip(np.floor(outer + (loop.F_OUT ** -2 - x_outer) / step), 0, 15))
    candidates = {crossing, min(crossing + 1, 15)}
    if limit == 15:
        return sorted({band for band in candidates if band > outer} or {outer + 1})
    return sorted({band for band in candidates if band < outer} or {outer - 1})


def search_bands(frequencies):
    """Bands still to run in the search; none once two neighbouring runs lie either side of 4.000 GHz or the bank ends."""
    if len({f >= loop.F_OUT for f in frequencies.values()}) == 1:
        return outward_bands(frequencies)
    return loop.next_bands(frequencies)


def band_search(corner):
    """The band nearest 4.000 GHz at vmid, from short runs two at a time: FIRST_BANDS, then outward
    while they lie on one side of 4.000 GHz, then between the nearest runs on either side."""
    tank_cm = corner.vdd / 3
    runs = {}
    bands = list(FIRST_BANDS)
    while bands:
        for band, run in zip(bands, loop.side_by_side(*(lambda b=b: loop.band_run(corner, b, tank_cm) for b in bands))):
            runs[band] = run
            print(f"band {band}: {run['frequency'] / 1e9:.4f} GHz at vmid", file=sys.stderr)
        bands = search_bands({band: run["frequency"] for band, run in runs.items()})
    band = loop.nearest_band({band: run["frequency"] for band, run in runs.items()})
    if not runs[band]["divides"]:
        raise measure.MeasureError(f"div2_cml does not divide the tank by 2 in band {band}")
    return band, runs


def lock_point(bench):
    """Band nearest 4 GHz, vctrl for 4.000 GHz and the pre-run kept, with at most one secant step on the whole deck."""
    corner = bench.corner
    band, band_runs = band_search(corner)
    tank_cm = band_runs[band]["tank_cm"]
    vctrl, kvco, _ = loop.band_fit(corner, band, band_runs[band])
    pre = pre_run(bench, band, vctrl, tank_cm, 0)
    if abs(pre["frequency"] - loop.F_OUT) > FREQUENCY_TOLERANCE:
        vctrl = loop.secant([(vctrl, pre["frequency"])], kvco, bench.vdd)
        pre = pre_run(bench, band, vctrl, tank_cm, 1)
    return band, tank_cm, pre


def main():
    began = time.monotonic()
    bench = Bench()
    band, tank_cm, pre = lock_point(bench)
    place = placement(pre)
    runs = event_runs(place, band)
    runs.sort(key=lambda run: -run.stop)

    def job(run):
        _, data = bench.simulate(run.name, band, pre["vctrl"], tank_cm, run.edges, run.stop, run.wrapper, run.halt)
        return run_figures(run, data, bench.vdd, place["handover"])

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = dict(zip((run.name for run in runs), pool.map(job, runs)))

    for name, figures in sorted(results.items()):
        kind, begin, width = figures["pulse"]
        print(f"{name}: narrowest {kind} time {width / PERIOD * 100:.1f} % at {begin * 1e9:.3f} ns", file=sys.stderr)
        if "flag" in figures:
            park = figures["park"]
            print(f"{name}: last reference edge {figures['last'] * 1e9:.3f} ns, ref_lost {figures['flag_time'] * 1e9:.3f} ns, "
                  f"{figures['flag']:.2f} cycles, droop {figures['droop'] * 1e3:.2f} mV "
                  f"(largest {figures['droop_peak'] * 1e3:.2f} mV)"
                  + (f", out_en falls {park * 1e9:.3f} ns" if park else ", run ends at the flag"), file=sys.stderr)
        if len(figures["phases"]):
            print(f"{name}: out_en edges at " + " ".join(f"{p:.3f}" for p in figures["phases"]) + " of the period after clk",
                  file=sys.stderr)

    stops = [figures for figures in results.values() if "flag" in figures]
    print(f"band = {band}")
    print(f"vctrl_lock_v = {pre['vctrl']:.5f}")
    print(f"start_error_mhz = {(pre['frequency'] - loop.F_OUT) / 1e6:.3f}")
    print(f"flag_cycles = {max(figures['flag'] for figures in stops):.3f}")
    print(f"droop_mv = {max(figures['droop'] for figures in stops) * 1e3:.3f}")
    print(f"droop_peak_mv = {max(figures['droop_peak'] for figures in stops) * 1e3:.3f}")
    print(f"min_pulse_pct = {min(figures['pulse'][2] for figures in results.values()) / PERIOD * 100:.2f}")
    spice.print_times(began)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as exc:
        print(f"outgate bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
