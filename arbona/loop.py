"""The loop bench: band search, lock point, settling run and ten-cycle transistor run.

Run by signoff as a command bench with every leaf cell listed; it reads the corner's
header and cell netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, spice

F_REF = 125e6
N_DIV = 32
F_OUT = F_REF * N_DIV
T_REF = 1 / F_REF
KVCO_CENTRE = 164e6

SETTLE_STEP = 1e-9
SETTLE_BAND = 10e-12
SETTLE_HOLD = 1e-6
SETTLE_FIRST_FB = 1.5e-9
SETTLE_STEP_INDEX = 3
# The settling run goes on to SETTLE_STOP, which leaves the row's 5 us and the hold, but pauses
# every SETTLE_CHECK once the hold could have been shown and ends at the first pause where it has.
SETTLE_STOP = 6.1e-6
SETTLE_CHECK = 0.05e-6
SETTLE_MAX_STEP = T_REF / 50

# The tank is preset with a small differential voltage. The .ic holds it through the DC
# solution, where the coil's 4.5 ohm then carries about the inductor's peak current in
# oscillation, so the tank starts near its own amplitude and the slow nodes are not kicked.
TANK_PRESET = 0.106

BAND_RUN = 12e-9
BAND_FROM = 4e-9
# The fit for the lock point has the loop filter on vctrl and counts from 12 ns, as the pre-run
# does. At tt the bare band deck read 2.7 MHz above the pll at the same vctrl, and the pll's first
# 12 ns read 1.3 MHz above its ten cycles, which sent the first pre-run out of tolerance.
FIT_RUN = 20e-9
FIT_FROM = 12e-9

ENABLE_DELAY = 2e-9
TEN_OFFSET = 50e-12
TEN_CYCLES = 10
TEN_START = 12e-9
PRE_RUN = TEN_START + (TEN_CYCLES + 1) * T_REF + 1e-9
LOCK_SPAN = 0.1
SECANT_STEPS = 3
# The ten-cycle run is compared with the free run at the same vctrl, which takes a start error off
# exactly while the pump's charge is straight in the offset. 2.5 MHz drifts 50 ps in ten cycles, so
# the run stays within about -10 to 100 ps, where the charge tables are straight within 7 %.
FREQUENCY_TOLERANCE = 2.5e6

# Offsets of the pump's charge table for the loop model. They reach past the 1 ns step of the
# settling run and are dense about zero, where the small-signal slope holds.
CHARGE_OFFSETS = tuple(x * 1e-12 for x in (-1200, -300, -100, -30, -10, 0, 10, 30, 50, 100, 300, 1000, 1200))
# Offsets of the ten-cycle run's table: the run's span about its 50 ps offset, with the free run's
# drift on either side.
DIVIDER_OFFSETS = tuple(x * 1e-12 for x in (-100, -30, 0, 15, 30, 50, 70, 100))
DIVIDER_PROBE = 1e-9
# The divider-edge table's reference starts at 10 ns, after the divider's first edge can come, and
# its second edge is the one measured.
DIVIDER_FIRST = 10e-9

# ngspice runs side by side; the machine-wide slots keep the load within the cores
PARALLEL_RUNS = 4

KIT_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__buf_2",
             "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__conb_1")


def kit_cells():
    """The few kit standard cells that the benches use, cut from the kit's SPICE library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise spice.SimulationError(f"missing kit cell library {library}")
    text = library.read_text()
    blocks = []
    for name in KIT_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise spice.SimulationError(f"kit cell {name} not found in {library}")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def filter_nodes(netlist_text):
    """Every node inside loop_filter that is not a port, so a preset can reach all of them."""
    match = re.search(r"^\.subckt\s+loop_filter\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError("loop_filter is not in the cell netlist")
    ports = match.group(1).split()
    body = re.sub(r"\n\+", " ", match.group(2))
    nodes = set()
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        fields = [w for w in words[1:] if "=" not in w]
        if words[0][0].lower() == "x":
            fields = fields[:-1]
        elif words[0][0].lower() in "rc":
            fields = fields[:2]
        nodes.update(fields)
    nodes -= set(ports) | {"0"}
    return sorted(nodes)


class Corner:
    def __init__(self):
        self.header, self.netlist = spice.corner_files()
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.netlist_text = self.netlist.read_text()
        self.kit = kit_cells()

    def deck(self, title, body, parents=("vco", "pll")):
        parts = [f"* {title}", f".include {self.header}", f".include {self.netlist}", self.kit]
        parts += [spice.parent(name) for name in parents]
        parts += [f".param vdd={self.vdd}", body, ".end", ""]
        return "\n".join(parts)


def side_by_side(*jobs):
    """Run the jobs, each of which starts one ngspice run, at most PARALLEL_RUNS at a time; their results in order."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def band_word(band):
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def ties(band, out_en):
    """Control pins of the pll: band, cal 00, hold_arm low, trim 01 and out_en from kit tie cells, cp_en from its buffer."""
    level = {1: "hi", 0: "lo"}
    bits = [level[b] for b in band_word(band)]
    pins = ["lo"] + bits + bits + ["lo", "lo", "cp_en", "lo", "lo", "hi", level[out_en]]
    return " ".join(pins)


def pump_enable(start, stop, vdd):
    """cp_en through a kit buffer, raised at `start` (never, if None), as the controller closes the loop."""
    if start is None or start >= stop:
        level = "venable enable 0 0"
    else:
        level = f"venable enable 0 pwl(0 0 {start:.15e} 0 {start + 50e-12:.15e} {vdd})"
    return level + "\nxenable enable 0 0 vddb vddb cp_en sky130_fd_sc_hd__buf_2"


def reference_source(edges, stop, vdd, ramp=50e-12):
    """Ideal reference edges at the given times, turned into real ones by two kit inverters."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for time, level in ((edge - ramp / 2, 0.0), (edge + ramp / 2, vdd),
                            (edge + T_REF / 2 - ramp / 2, vdd), (edge + T_REF / 2 + ramp / 2, 0.0)):
            if points[-1][0] < time < stop:
                points.append((time, level))
    pwl = " ".join(f"{time:.15e} {level:g}" for time, level in points)
    return "\n".join([
        f"vrefsrc refsrc 0 pwl({pwl})",
        "xref1 refsrc 0 0 vddb vddb refb sky130_fd_sc_hd__inv_2",
        "xref2 refb 0 0 vddb vddb ref sky130_fd_sc_hd__inv_4",
    ])


def reference_edges(first_fb, step_index, stop, before, after):
    """Reference edges one period apart beside fb edges: `before` late of fb until the step, `after` from it on."""
    count = int((stop - first_fb) / T_REF) + 1
    edges = first_fb + T_REF * np.arange(count)
    return np.where(np.arange(count) < step_index, edges + before, edges + after)


def divider_start(instance, vdd):
    """Master latch presets of a div2_cml instance. The cell is symmetric, so a noiseless run needs them to leave its balanced state."""
    return [f"v({instance}.mp)={vdd:.4f}", f"v({instance}.mn)={vdd - 0.6:.4f}"]


def transient(presets, stop, max_step, table, vectors, options="", halt=None):
    """Presets, then one trapezoidal transient that writes the named vectors to a table.

    `halt` is an ngspice condition ("v(done) > 0.9") that ends the transient before `stop`."""
    halt_line = f"stop when {halt}\n" if halt else ""
    return f""".ic {' '.join(presets)}
.options method=trap {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{halt_line}tran 1p {stop:.6e} 0 {max_step:.3e}
wrdata {table} {vectors}
.endc
"""


def tank_start(positive, negative, tank_cm):
    return [f"v({positive})={tank_cm + TANK_PRESET / 2:.4f}", f"v({negative})={tank_cm - TANK_PRESET / 2:.4f}"]


def band_deck(corner, band, vctrl, tank_cm, stop, table, filtered=False):
    """The oscillator in one band, with the divider and output buffer on the tank as in the pll.

    `filtered` puts the loop filter between the resistor and vctrl."""
    words = " ".join({1: "hi", 0: "lo"}[bit] for bit in band_word(band))
    control = ("xrc vcs vfilter 0 sky130_fd_pr__res_high_po w=0.35 l=3\nxlf vfilter vctrl 0 loop_filter" if filtered
               else "xrc vcs vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=3")
    body = f"""
vdd vdd 0 {corner.vdd}
vddb vddb 0 {corner.vdd}
xtie 0 0 vddb vddb hi lo sky130_fd_sc_hd__conb_1

* bias, vctrl through the filter's output resistance
xbias ivco icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vc vcs 0 {vctrl:.6f}
{control}
xvco tp tn vctrl {words} {words} ivco vdd 0 vco

* next stages on the tank
xdiv tp tn dp dn idiv vdd 0 div2_cml
xc2c dp dn c2g ic2c vdd 0 cml2cmos
xt1 c2g q1 vdd 0 tspc_div2
xobuf tp tn bclk ibuf vdd 0 out_buf
xgate bclk hi clk_out vdd 0 out_gate
cout clk_out 0 50f

{transient(tank_start("tp", "tn", tank_cm) + divider_start("xdiv", corner.vdd), stop, 5e-12, table, "v(tp) v(tn) v(dp) v(dn)")}"""
    return corner.deck(f"band {band} at vctrl {vctrl:.4f} V", body, parents=("vco",))


def band_run(corner, band, tank_cm, vctrl=None, name=None, filtered=False):
    """Frequency and tank common mode of one band, at vmid unless vctrl is given; with the loop
    filter on vctrl and counted as the pre-run counts if `filtered`."""
    vctrl = corner.vdd / 2 if vctrl is None else vctrl
    name = name or f"band{band}"
    stop, start = (FIT_RUN, FIT_FROM) if filtered else (BAND_RUN, BAND_FROM)
    table = corner.folder / f"{name}.txt"
    began = time.monotonic()
    spice.run(band_deck(corner, band, vctrl, tank_cm, stop, table.name, filtered), corner.folder, name)
    print(f"{name}: {time.monotonic() - began:.0f} s", file=sys.stderr)
    data = spice.read_table(table, ["time", "v(tp)", "v(tn)", "v(dp)", "v(dn)"])
    late = data["time"] >= start
    osc = measure.crossings(data["time"], data["v(tp)"] - data["v(tn)"], 0.0, "rise")
    divided = measure.crossings(data["time"], data["v(dp)"] - data["v(dn)"], 0.0, "rise")
    halves = divided[divided >= start]
    divides = halves.size >= 2 and abs(osc[(osc >= halves[0]) & (osc < halves[-1])].size - 2 * (halves.size - 1)) <= 1
    if not divides:
        print(f"{name}: div2_cml does not divide the tank by 2", file=sys.stderr)
    return {
        "divides": divides,
        "frequency": measure.frequency(osc[osc >= start]),
        "tank_cm": float(np.mean(0.5 * (data["v(tp)"] + data["v(tn)"])[late])),
    }


def next_bands(frequencies):
    """Bands still to simulate in the search for the band nearest 4.000 GHz at vmid; none once it is known.

    Band 0 is the highest. Between the nearest simulated bands on either side of 4.000 GHz the
    next two are placed where 1/f^2, linear in the bank capacitance, crosses 4.000 GHz. Where one
    of that pair is already simulated only the other runs, which is most often the last round.
    """
    above = [band for band, f in frequencies.items() if f >= F_OUT]
    below = [band for band, f in frequencies.items() if f < F_OUT]
    if not above or not below:
        return []
    high, low = max(above), min(below)
    if low <= high:
        raise measure.MeasureError(f"band {low} runs faster than band {high}; the bank does not tune downward")
    if low == high + 1:
        return []
    x_high, x_low = frequencies[high] ** -2, frequencies[low] ** -2
    crossing = high + (F_OUT ** -2 - x_high) / (x_low - x_high) * (low - high)
    below_crossing = int(np.floor(crossing))
    return sorted({below_crossing, below_crossing + 1} - {high, low})


def nearest_band(frequencies):
    return min(frequencies, key=lambda band: (abs(frequencies[band] - F_OUT), band))


def band_search(corner):
    """The band nearest 4.000 GHz at vmid, from short runs two at a time: both ends, then where the curve crosses."""
    tank_cm = corner.vdd / 3
    runs = {}
    bands = [0, 15]
    while bands:
        for band, run in zip(bands, side_by_side(*(lambda b=b: band_run(corner, b, tank_cm) for b in bands))):
            runs[band] = run
            print(f"band {band}: {run['frequency'] / 1e9:.4f} GHz at vmid", file=sys.stderr)
        bands = next_bands({band: run["frequency"] for band, run in runs.items()})
    band = nearest_band({band: run["frequency"] for band, run in runs.items()})
    if not runs[band]["divides"]:
        raise measure.MeasureError(f"div2_cml does not divide the tank by 2 in band {band}")
    return band, runs


def band_fit(corner, band, band_point, filtered=False):
    """Straight line f(vctrl) through two runs of the band LOCK_SPAN apart about the guess for 4.000 GHz:
    the control voltage for 4.000 GHz, the slope and the two points. `filtered` as for band_run."""
    guess = secant([(corner.vdd / 2, band_point["frequency"])], KVCO_CENTRE, corner.vdd)
    volts = (guess - LOCK_SPAN / 2, guess + LOCK_SPAN / 2)
    runs = side_by_side(*(lambda k=k: band_run(corner, band, band_point["tank_cm"], volts[k], f"fit{k}", filtered)
                          for k in (0, 1)))
    points = [(v, run["frequency"]) for v, run in zip(volts, runs)]
    slope = (points[1][1] - points[0][1]) / (volts[1] - volts[0])
    if not slope > 0:
        raise measure.MeasureError(f"band {band} falls by {-slope / 1e6:.1f} MHz/V as vctrl rises; its gain must be positive")
    for v, f in points:
        print(f"band {band}: {f / 1e9:.4f} GHz at vctrl {v:.4f} V", file=sys.stderr)
    return secant(points, slope, corner.vdd), slope, points


def transistor_deck(corner, band, vctrl, tank_cm, ref_edges, enable, stop, table):
    """The whole pll on transistors, preset in band with vctrl held on the filter's capacitors."""
    presets = [f"v(xpll.vctrl)={vctrl:.6f}", f"v(xpll.cpo)={vctrl:.6f}"]
    presets += [f"v(xpll.xlf.{node})={vctrl:.6f}" for node in filter_nodes(corner.netlist_text)]
    presets += tank_start("xpll.tp", "xpll.tn", tank_cm)
    presets += divider_start("xpll.xdiv2", corner.vdd)
    body = f"""
vdd vdd 0 {corner.vdd}
vddb vddb 0 {corner.vdd}
xtie 0 0 vddb vddb hi lo sky130_fd_sc_hd__conb_1
{reference_source(ref_edges, stop, corner.vdd)}
{pump_enable(enable, stop, corner.vdd)}
xpll ref clk_out clk_div fb wide wide_seen {ties(band, 1)} vdd 0 pll

* next stages: logic clock tree, status flags and the 50 fF clock-tree load
xclk clk_div 0 0 vddb vddb clk_tree sky130_fd_sc_hd__buf_4
cclk clk_tree 0 20f
xwide wide 0 0 vddb vddb wide_logic sky130_fd_sc_hd__buf_2
xseen wide_seen 0 0 vddb vddb seen_logic sky130_fd_sc_hd__buf_2
cout clk_out 0 50f

{transient(presets, stop, 5e-12, table, "v(ref) v(fb) v(xpll.tp) v(xpll.tn) v(xpll.vctrl) i(vdd)")}"""
    return corner.deck("ten-cycle transistor run", body)


def read_transistor_run(corner, path):
    names = ["time", "v(ref)", "v(fb)", "v(xpll.tp)", "v(xpll.tn)", "v(xpll.vctrl)", "i(vdd)"]
    table = spice.read_table(path, names)
    t = table["time"]
    half = corner.vdd / 2
    tank = table["v(xpll.tp)"] - table["v(xpll.tn)"]
    return {
        "t": t,
        "ref": measure.crossings(t, table["v(ref)"], half, "rise"),
        "fb": measure.crossings(t, table["v(fb)"], half, "rise"),
        "osc": measure.crossings(t, tank, 0.0, "rise"),
        "tank_cm": float(np.mean(0.5 * (table["v(xpll.tp)"] + table["v(xpll.tn)"])[t > TEN_START / 2])),
        "vctrl": table["v(xpll.vctrl)"],
        "supply": -table["i(vdd)"],
    }


def pre_run(corner, band, vctrl, tank_cm, index):
    """The ten-cycle deck with the pump never enabled: the free-running fb edges and the frequency over the ten cycles.

    Until the pump is enabled the ten-cycle run is this same circuit from the same start, so these
    fb edges place its reference edges, and after that they are the phase the loop corrects against.
    """
    name = f"pre{index}"
    table = corner.folder / f"{name}.txt"
    edges = reference_edges(T_REF / 2, 0, PRE_RUN, 0.0, 0.0)
    deck = transistor_deck(corner, band, vctrl, tank_cm, edges, None, PRE_RUN, table.name)
    began = time.monotonic()
    spice.run(deck, corner.folder, name)
    print(f"{name}: {time.monotonic() - began:.0f} s", file=sys.stderr)
    run = read_transistor_run(corner, table)
    start = run["fb"][run["fb"] > TEN_START]
    if start.size == 0:
        raise measure.MeasureError(f"{name} has no fb edge after {TEN_START * 1e9:.0f} ns")
    window = run["osc"][(run["osc"] >= start[0]) & (run["osc"] <= start[0] + TEN_CYCLES * T_REF)]
    run["start"] = start[0]
    run["frequency"] = measure.frequency(window)
    run["ref_delay"] = run["ref"][0] - edges[0]
    run["preset"] = vctrl
    print(f"{name}: vctrl {vctrl:.5f} V, {run['frequency'] / 1e9:.6f} GHz", file=sys.stderr)
    return run


def nearest_two(points):
    """The two (vctrl, frequency) points nearest 4.000 GHz, nearest first."""
    return sorted(points, key=lambda point: abs(point[1] - F_OUT))[:2]


def secant(points, kvco_guess, vdd):
    """Next vctrl for 4.000 GHz from the two points nearest it, or from the nearest with the guessed gain."""
    if len(points) == 1:
        (v0, f0), slope = points[0], kvco_guess
    else:
        (v0, f0), (v1, f1) = nearest_two(points)
        slope = (f1 - f0) / (v1 - v0) if v1 != v0 else 0.0
        if not slope > 0:
            slope = kvco_guess
    return float(np.clip(v0 + (F_OUT - f0) / slope, 0.1, vdd - 0.1))


def predicted_placement(runs, vctrl):
    """fb edges and start of a pre-run at vctrl, before it has run.

    From two pre-runs, each edge is interpolated by vctrl between the two nearest 4 GHz. From one,
    its edges are stretched by the frequency ratio, as if the new run were at 4.000 GHz from the start.
    """
    if len(runs) >= 2:
        first, second = sorted(runs, key=lambda run: abs(run["frequency"] - F_OUT))[:2]
        count = min(first["fb"].size, second["fb"].size)
        weight = (vctrl - first["preset"]) / (second["preset"] - first["preset"])
        fb = first["fb"][:count] + weight * (second["fb"][:count] - first["fb"][:count])
    else:
        first = runs[0]
        fb = first["fb"] * first["frequency"] / F_OUT
    start = fb[fb > TEN_START]
    if start.size == 0:
        raise measure.MeasureError(f"the pre-runs have no fb edge after {TEN_START * 1e9:.0f} ns")
    return {"fb": fb, "start": start[0], "ref_delay": first["ref_delay"]}


def divider_ratio(run):
    """Oscillator cycles in each fb period of a pre-run, once the oscillator has started: all must be N."""
    fb = run["fb"][run["fb"] > TEN_START / 2]
    counts = measure.cycle_counts(run["osc"], measure.centred_windows(run["osc"], fb))
    if measure.count_error(counts, N_DIV) != 0:
        raise measure.MeasureError(f"the divider gives {list(counts)} oscillator cycles per fb period, not {N_DIV}")
    return N_DIV


def kvco_fit(points, fallback=KVCO_CENTRE):
    """Oscillator gain about the lock point, from the two pre-runs nearest 4 GHz where they give a positive slope."""
    if len(points) >= 2:
        (v0, f0), (v1, f1) = nearest_two(points)
        if abs(v1 - v0) > 1e-4 and (f1 - f0) / (v1 - v0) > 0:
            return (f1 - f0) / (v1 - v0)
    return fallback


def ten_cycle_transient(corner, band, vctrl, tank_cm, placement, index):
    """All transistors, started in lock: the pump is enabled half a cycle before the first reference edge that leads fb by 50 ps.

    The reference edges are placed on the fb edges that a pre-run at the same vctrl gives, or is expected to give.
    """
    start = placement["start"]
    first = start - T_REF * np.floor((start - placement["ref_delay"] - 0.2e-9) / T_REF)
    stop = start + TEN_CYCLES * T_REF + 2e-9
    step_index = int(round((start - first) / T_REF))
    edges = reference_edges(first - placement["ref_delay"], step_index, stop, 0.0, -TEN_OFFSET)
    name = f"ten{index}"
    table = corner.folder / f"{name}.txt"
    deck = transistor_deck(corner, band, vctrl, tank_cm, edges, start - T_REF / 2, stop, table.name)
    began = time.monotonic()
    spice.run(deck, corner.folder, name)
    print(f"{name}: {time.monotonic() - began:.0f} s", file=sys.stderr)
    run = read_transistor_run(corner, table)
    run["start"] = start
    return run


def ten_cycle_figures(corner, run, pre):
    """Count, power and the correction against the pre-run at the same vctrl, which runs free."""
    ref = run["ref"][run["ref"] > run["start"] - T_REF / 2][: TEN_CYCLES + 1]
    if ref.size < TEN_CYCLES + 1:
        raise measure.MeasureError("the ten-cycle run has fewer than eleven reference edges after its start")
    times, errors = measure.phase_errors(ref, run["fb"], T_REF)
    _, free = measure.phase_errors(ref, pre["fb"], T_REF)
    if times.size < TEN_CYCLES + 1 or free.size < TEN_CYCLES + 1:
        raise measure.MeasureError("a reference edge of the ten-cycle run has no fb edge beside it")
    counts = measure.cycle_counts(run["osc"], measure.centred_windows(run["osc"], ref))
    power = measure.average_power(run["t"], run["supply"], corner.vdd, ref[0], ref[-1])
    return {
        "times": times - times[0],
        "errors": errors,
        "free": free,
        "initial_ps": errors[0] * 1e12,
        "final_ps": errors[TEN_CYCLES] * 1e12,
        "free_final_ps": free[TEN_CYCLES] * 1e12,
        "errors_ps": errors * 1e12,
        "free_ps": free * 1e12,
        "counts": counts,
        "count_error": measure.count_error(counts, N_DIV),
        "correction_pct": measure.correction_pct(errors[0], errors[TEN_CYCLES], free[TEN_CYCLES]),
        "power_mw": power * 1e3,
    }


def lock_rounds(corner, band, vctrl_guess, kvco_guess, tank_cm, beside, after_first=None):
    """Lock point and ten-cycle run, two ngspice runs at a time.

    The first pre-run runs beside `beside`, followed on its side by the ten-cycle run at its vctrl
    if it landed within the tolerance of 4.000 GHz, and then by `after_first` (given the vctrl of
    the ten-cycle run to come). Each later round runs the pre-run at the secant's vctrl next to
    the ten-cycle run at the same vctrl, whose reference edges are placed on the fb edges
    predicted from the earlier pre-runs, until a pre-run lands within the tolerance. Returns what
    `beside` gave, the pre-run and ten-cycle run kept, every (vctrl, frequency) point and what
    `after_first` gave.
    """
    if not kvco_guess > 0:
        raise measure.MeasureError(f"the oscillator's gain guess is {kvco_guess / 1e6:.1f} MHz/V; it must be positive")

    def first_side():
        run = pre_run(corner, band, vctrl_guess, tank_cm, 0)
        if abs(run["frequency"] - F_OUT) < FREQUENCY_TOLERANCE:
            ten, following = ten_cycle_transient(corner, band, run["preset"], tank_cm, run, 0), run["preset"]
        else:
            ten, following = None, secant([(run["preset"], run["frequency"])], kvco_guess, corner.vdd)
        return run, ten, after_first(following) if after_first else None

    (first, ten, after), beside_result = side_by_side(first_side, beside)
    runs, tens = [first], {}
    if ten is not None:
        tens[0] = ten
    for index in range(1, SECANT_STEPS):
        if tens:
            break
        vctrl = secant([(run["preset"], run["frequency"]) for run in runs], kvco_guess, corner.vdd)
        placement = predicted_placement(runs, vctrl)
        run, ten = side_by_side(lambda: pre_run(corner, band, vctrl, tank_cm, index),
                                lambda: ten_cycle_transient(corner, band, vctrl, tank_cm, placement, index))
        runs.append(run)
        if abs(run["frequency"] - F_OUT) < FREQUENCY_TOLERANCE or index == SECANT_STEPS - 1:
            tens[index] = ten
    index = min(tens)
    pre = runs[index]
    if abs(pre["frequency"] - F_OUT) >= FREQUENCY_TOLERANCE:
        print(f"no pre-run landed within {FREQUENCY_TOLERANCE / 1e6:.1f} MHz of 4.000 GHz; the last, "
              f"{(pre['frequency'] - F_OUT) / 1e6:+.2f} MHz at vctrl {pre['preset']:.4f} V, is used", file=sys.stderr)
    points = [(run["preset"], run["frequency"]) for run in runs]
    return beside_result, pre, ten_cycle_figures(corner, tens[index], pre), points, after


def settling_deck(corner, vctrl, tank_cm, f_lock, kvco, stop):
    """PFD, pump, filter and bias on transistors; a behavioural oscillator and divider fitted at this corner.

    The deck holds no analysis, which the run gives in pipe mode."""
    presets = [f"v(vctrl)={vctrl:.6f}", f"v(cpo)={vctrl:.6f}", "v(advance)=0"]
    presets += [f"v(xlf.{node})={vctrl:.6f}" for node in filter_nodes(corner.netlist_text)]
    edges = reference_edges(SETTLE_FIRST_FB, SETTLE_STEP_INDEX, stop, 0.0, -SETTLE_STEP)
    body = f"""
vdd vdd 0 {corner.vdd}
vddb vddb 0 {corner.vdd}
xtie 0 0 vddb vddb hi lo sky130_fd_sc_hd__conb_1
{reference_source(edges, stop, corner.vdd)}
{pump_enable(edges[0] + ENABLE_DELAY, stop, corner.vdd)}

* transistor blocks
xbias ivco icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
xpfd ref fb up upb dn dnb wide wide_seen lo vdd 0 pfd
xcp up upb dn dnb cp_en lo wide lo hi lo lo vmid vlo vhi icp cpo vdd 0 cp
xlf cpo vctrl 0 loop_filter
xvar tank tank vctrl vdd 0 varactor
vtank tank 0 {tank_cm:.4f}

* bias loads standing in for the oscillator, dividers and buffer
xlvco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xldiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xlc2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* behavioural oscillator and divider: advance of fb in ns, from the fitted f(vctrl)
cadvance advance 0 1
badvance 0 advance i = 1e9*(({f_lock:.6e} + {kvco:.6e}*(v(vctrl) - {vctrl:.6f}))/{F_OUT:.6e} - 1)
* The solver steps over an edge that has no breakpoint, so fb would land anywhere in a 160 ps
* step. The RC on the behavioural edge, with trtol=1, makes it resolve each fb edge to a picosecond.
bfb fbsharp 0 v = {corner.vdd / 2}*(1 + tanh(30*sin(2*pi*({F_REF:.6e}*(time + 1e-9*v(advance)) - {SETTLE_FIRST_FB * F_REF:.6f}))))
rfb fbsharp fbraw 1k
cfb fbraw 0 20f
xfb1 fbraw 0 0 vddb vddb fbb sky130_fd_sc_hd__inv_2
xfb2 fbb 0 0 vddb vddb fb sky130_fd_sc_hd__inv_4
xseen wide_seen 0 0 vddb vddb seen_logic sky130_fd_sc_hd__buf_2

.ic {' '.join(presets)}
.options method=trap trtol=1"""
    return corner.deck("settling run", body, parents=())


def settle_figures(corner, path, step_time):
    """Phase errors after the step in a settling table, and the settle time (None if not yet held)."""
    data = spice.read_table(path, ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    half = corner.vdd / 2
    ref = measure.crossings(data["time"], data["v(ref)"], half, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], half, "rise")
    times, errors = measure.phase_errors(ref[ref > step_time - T_REF / 2], fb, T_REF)
    return times, errors, measure.settle_time(times, errors, SETTLE_BAND, SETTLE_HOLD)


def settling_run(corner, vctrl, tank_cm, f_lock, kvco):
    """Settle from the phase step, the run ending at the first pause where the error has held."""
    step_time = SETTLE_FIRST_FB + SETTLE_STEP_INDEX * T_REF
    name = "settle0"
    table = corner.folder / f"{name}.txt"
    deck = settling_deck(corner, vctrl, tank_cm, f_lock, kvco, SETTLE_STOP)
    first = step_time + SETTLE_HOLD + 2 * T_REF
    checkpoints = np.arange(first, SETTLE_STOP, SETTLE_CHECK)

    def held(path):
        try:
            return settle_figures(corner, path, step_time)[2] is not None
        except measure.MeasureError:
            return False

    began = time.monotonic()
    spice.run_until(deck, corner.folder, name, f"tran 1p {SETTLE_STOP:.6e} 0 {SETTLE_MAX_STEP:.3e}", SETTLE_STOP,
                    table.name, "v(ref) v(fb) v(vctrl)", checkpoints, held)
    print(f"{name}: {time.monotonic() - began:.0f} s", file=sys.stderr)
    times, errors, settle = settle_figures(corner, table, step_time)
    np.savetxt(corner.folder / f"{name}_errors.txt", np.column_stack([times - step_time, errors]),
               header="time from the step (s), phase error fb - ref (s)")
    length = spice.last_time(table)
    return {
        "settle": None if settle is None else settle - step_time,
        "length": length - step_time,
        "times": times - step_time,
        "errors": errors,
        "initial_ps": errors[0] * 1e12,
        "final_ps": errors[-1] * 1e12,
    }


def fill_bands(known):
    """Frequencies of bands 0 to 15 from the simulated ones (both ends among them), 1/f^2 interpolated between.

    Only the lock band enters a step response, but the loop model takes a whole band curve.
    """
    bands = sorted(known)
    if not bands or bands[0] != 0 or bands[-1] != 15:
        raise measure.MeasureError("a band curve needs bands 0 and 15 simulated")
    curve = np.interp(np.arange(16), bands, [known[band] ** -2 for band in bands]) ** -0.5
    curve[bands] = [known[band] for band in bands]
    return curve


def loop_gap(model, errors, free, step):
    """Largest gap between the model's trajectory and a run's phase errors, in percent of the step.

    The phase that the same circuit drifts by without the loop (`free`, from its first edge) is
    taken off the run first, because the model carries neither the start-up drift nor a residual
    frequency error.
    """
    model, errors, free = (np.asarray(x, dtype=float) for x in (model, errors, free))
    if errors.size < 2 or model.shape != errors.shape or free.shape != errors.shape:
        raise measure.MeasureError("model, run and free-running errors need equal lengths of two or more")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(errors)) and np.all(np.isfinite(free))):
        raise measure.MeasureError("a trajectory holds a value that is not finite")
    if not np.isfinite(step) or step == 0:
        raise measure.MeasureError("the step must be finite and non-zero")
    loop_only = errors - (free - free[0])
    return float(100 * np.max(np.abs(model - loop_only)) / abs(step))


def model_inputs(corner, vctrl, tank_cm):
    """The blocks' figures that the loop model takes at this corner, from the model bench's runs.

    The pump enters through its charge tables, so neither its noise nor its small-signal gain is run here.
    """
    from . import model as model_bench

    bench = model_bench.Bench()
    network = bench.filter_values()
    varactor = bench.varactor_load(vctrl, tank_cm)
    pump_load, calibration, levels = bench.pump_loads(vctrl)
    pfd = bench.pfd_run()
    return {
        "vdd": corner.vdd,
        "network": network.with_loads({"vctrl": varactor, "in": pump_load}),
        "calibration": calibration,
        "levels": levels,
        "reset_pulse": 0.5 * (pfd["up_width"] + pfd["dn_width"]),
    }


def charge_table(corner, tank_cm, level):
    """The pump bench's charge per cycle on CHARGE_OFFSETS with its output held at `level`: (offset, charge) points."""
    from . import pump

    began = time.monotonic()
    charges = pump.charge_curves(corner, tank_cm, [("level", level)], CHARGE_OFFSETS, corner.folder / "charge",
                                 "charge")["level"]
    print(f"charge: {time.monotonic() - began:.0f} s", file=sys.stderr)
    print(f"charge per cycle at {level:.4f} V (ps:fC): "
          + " ".join(f"{x * 1e12:+.0f}:{q * 1e15:.2f}" for x, q in zip(CHARGE_OFFSETS, charges)), file=sys.stderr)
    return [(x, float(q)) for x, q in zip(CHARGE_OFFSETS, charges)]


def divider_charge_circuit(corner, tank_cm):
    """The pump bench's charge circuit in the ten-cycle run's conditions: fb from a tspc_div2 stage
    loaded as in the pll, and the pump enabled half a cycle before the measured reference edge.

    A tspc_div2 edge is slower than a kit inverter's, and the PFD sees a slow edge late.
    """
    from . import pump

    vdd = corner.vdd
    circuit = pump.pump_circuit(corner, tank_cm)
    edges = pump.edge_sources(vdd)
    enabled = "xcp up upb dn dnb hi "
    if edges not in circuit or circuit.count(enabled) != 1:
        raise spice.SimulationError("the pump bench's charge circuit no longer has the edges and pump line it is built on")
    measured = DIVIDER_FIRST + T_REF
    divider = "\n".join([
        f"vrefsrc refsrc 0 pulse(0 {vdd} {DIVIDER_FIRST:.4e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF:.4e})",
        *edges.splitlines()[1:3],
        ".param launch=1n",
        f"vfbclock fbclocksource 0 pulse(0 {vdd} {{launch}} 50p 50p {T_REF / 4 - 50e-12:.4e} {T_REF / 2:.4e})",
        "xfbclock1 fbclocksource 0 0 vddb vddb fbclockb sky130_fd_sc_hd__inv_2",
        "xfbclock2 fbclockb 0 0 vddb vddb fbclock sky130_fd_sc_hd__inv_4",
        "xfbdivider fbclock fb vdd 0 tspc_div2",
        "xfbnext fb clk_div vdd 0 tspc_div2",
        "xfbtree clk_div 0 0 vddb vddb clk_tree sky130_fd_sc_hd__buf_4",
        "cfbtree clk_tree 0 20f",
        pump_enable(measured - T_REF / 2, measured + T_REF, vdd),
    ])
    return circuit.replace(edges, divider).replace(enabled, "xcp up upb dn dnb cp_en ")


def divider_charge_control(corner, level, launches):
    """Net charge over the measured cycle and the reference and fb edges there, for each launch of the fb clock."""
    from . import pump

    start = DIVIDER_FIRST + T_REF - 2e-9
    stop = start + T_REF
    half = corner.vdd / 2
    lines = [".control", "set num_threads=1", f"alterparam level = {level:.5f}"]
    for index, launch in enumerate(launches):
        lines += [
            f"alterparam launch = {launch:.5e}",
            "reset",
            f"tran 2p {stop:.4e} 0 {pump.MAX_STEP:.1e}",
            f"meas tran q integ i(vhold) from={start:.4e} to={stop:.4e}",
            f"meas tran tref when v(ref)={half:.4f} rise=1 from={start:.4e}",
            f"meas tran tfb when v(fb)={half:.4f} rise=1 from={start:.4e}",
            f'echo "q_{index} = $&q"',
            f'echo "tref_{index} = $&tref"',
            f'echo "tfb_{index} = $&tfb"',
        ]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def divider_launches(delay, reference_delay, offsets):
    """Launch of the fb clock for each offset, from the delay of an fb edge after the clock's launch
    and the delay of the reference at the PFD after its source.

    The divider's first rising edge comes less than a reference period after its launch, so that
    delay is the one taken modulo T_REF. Each launch puts that first edge at the offset from the
    first reference edge, so that the PFD pairs every fb edge with its own reference edge."""
    return [DIVIDER_FIRST + reference_delay + x - delay % T_REF for x in offsets]


def divider_charge_table(corner, tank_cm, level, offsets=DIVIDER_OFFSETS):
    """The pump's charge per cycle against the fb - ref offset at the PFD's inputs, fb from the divider.

    The divider's delay and the phase it starts in are found by a first run, and each later run
    launches its clock to put the fb edge at the offset wanted. The offsets are then measured.
    """
    from . import pump

    folder = corner.folder / "charge"
    circuit = divider_charge_circuit(corner, tank_cm)

    def run(name, launches):
        deck = corner.deck(f"divider-edge charge, {name}", circuit + divider_charge_control(corner, level, launches),
                           parents=())
        found = spice.figures(spice.run(deck, folder, name))
        keys = [f"{key}_{index}" for index in range(len(launches)) for key in ("q", "tref", "tfb")]
        missing = [key for key in keys if key not in found]
        if missing:
            raise spice.SimulationError(f"{name}: no figure {missing[0]}")
        return [(found[f"tref_{k}"], found[f"tfb_{k}"], found[f"q_{k}"]) for k in range(len(launches))]

    began = time.monotonic()
    (reference, fb, _), = run("divider_probe", [DIVIDER_PROBE])
    launches = divider_launches(fb - DIVIDER_PROBE, reference - DIVIDER_FIRST - T_REF, offsets)
    table = sorted((fb - ref, q) for ref, fb, q in run("divider_charge", launches))
    print(f"divider_charge: {time.monotonic() - began:.0f} s", file=sys.stderr)
    print(f"charge per cycle with fb from the divider at {level:.4f} V (ps:fC): "
          + " ".join(f"{x * 1e12:+.1f}:{q * 1e15:.2f}" for x, q in table), file=sys.stderr)
    pump.zero_crossing(*zip(*table))
    return table


def lock_slope(table):
    """Small-signal pump gain from a charge table, across the offsets that bracket zero charge (A)."""
    from . import pump

    offsets, charges = np.array(table).T
    return pump.lock_slope(offsets, charges)


def large_signal_current(table):
    """Mean pump current across +-1 ns from a charge table (A)."""
    offsets, charges = np.array(table).T
    return float((np.interp(1e-9, offsets, charges) - np.interp(-1e-9, offsets, charges)) / 2e-9)


def model_errors(folder, inputs, band, bands, f_vmid, settle_points, settle, ten_points, ten):
    """Gaps between the event-driven loop and the settling run (1 ns step) and the ten-cycle run (50 ps offset), in percent.

    Each run takes a pump charge table taken at its own vctrl and with its own fb edges where
    `inputs` holds them (settle_charge, ten_charge), else the single pump current icp. Both
    trajectories are written beside the runs' own errors for the plots.
    """
    from model import compare

    from .model import loop_params

    def params(points, charge):
        return loop_params(inputs["network"], inputs["icp"], inputs["vdd"], inputs["levels"], bands, points,
                           f_vmid, inputs["reset_pulse"], inputs["calibration"], charge)

    settle_params = params(settle_points, inputs.get("settle_charge"))
    settle_error = compare.step_error(settle_params, settle["times"], settle["errors"], SETTLE_STEP, band)
    index = np.rint((settle["times"] - settle["times"][0]) * F_REF).astype(int)
    measured = settle["errors"] - compare.static_error(settle_params, settle["errors"])
    settle_model = compare.trajectory(settle_params, band, compare.lock_voltage(settle_params, band), measured[0],
                                      int(index[-1]) + 1)[index]
    np.savetxt(folder / "settle_model.txt", np.column_stack([settle["times"], measured, settle_model]),
               header="time from the step (s), settling run less any static error the model lacks (s), model (s)")

    ten_params = params(ten_points, inputs.get("ten_charge"))
    vctrl = compare.lock_voltage(ten_params, band)
    trajectory = compare.trajectory(ten_params, band, vctrl, ten["errors"][0], ten["errors"].size)
    ten_error = loop_gap(trajectory, ten["errors"], ten["free"], TEN_OFFSET)
    np.savetxt(folder / "ten_model.txt", np.column_stack([ten["times"], ten["errors"], ten["free"], trajectory]),
               header="time from the first edge (s), ten-cycle run (s), free-running pre-run (s), model (s)")
    return settle_error, ten_error


class Clock:
    """Wall time of the bench and of each of its parts."""

    def __init__(self):
        self.began = time.monotonic()
        self.parts = []

    def part(self, name, began):
        self.parts.append((name, time.monotonic() - began))

    def report(self):
        for name, seconds in self.parts:
            print(f"{name}: {seconds:.0f} s", file=sys.stderr)
        spice.print_times(self.began)


def model_job(job):
    """The model's inputs come from other benches' code, so a failure there is reported and the bench goes on."""
    def run():
        try:
            return job()
        except (ImportError, ValueError, KeyError, RuntimeError, OSError) as exc:
            return exc
    return run


def main():
    clock = Clock()
    corner = Corner()

    # band nearest 4 GHz at vmid, and its tuning about 4 GHz
    began = time.monotonic()
    band, band_runs = band_search(corner)
    band_point = band_runs[band]
    tank_cm = band_point["tank_cm"]
    vctrl_fit, kvco_band, fit_points = band_fit(corner, band, band_point, filtered=True)
    clock.part("band search and fit", began)

    # The settling run takes the oscillator fitted on the band deck, so it runs beside the first
    # pre-run, and the model's block runs and the settling run's charge table follow it on the same side.
    def beside():
        began = time.monotonic()
        settle = settling_run(corner, vctrl_fit, tank_cm, F_OUT, kvco_band)
        clock.part("settling run", began)
        began = time.monotonic()
        inputs = model_job(lambda: model_inputs(corner, vctrl_fit, tank_cm))()
        table = model_job(lambda: charge_table(corner, tank_cm, vctrl_fit))()
        clock.part("model inputs and charge table", began)
        return settle, inputs, table

    # The ten-cycle run's charge table is taken at the vctrl it runs at, after the first pre-run.
    def charge_job(ten_vctrl):
        return model_job(lambda: divider_charge_table(corner, tank_cm, ten_vctrl))()

    began = time.monotonic()
    (settle, inputs, settle_charge), pre, ten, points, ten_charge = lock_rounds(corner, band, vctrl_fit, kvco_band,
                                                                               tank_cm, beside, charge_job)
    clock.part("pre-runs and ten-cycle run", began)
    ratio = divider_ratio(pre)
    kvco = kvco_fit(points, kvco_band)

    # event-driven loop against both runs, each with the pump's charge table in its own conditions
    comparison = next((x for x in (inputs, settle_charge, ten_charge) if isinstance(x, Exception)), None)
    if comparison is None:
        inputs = dict(inputs, settle_charge=settle_charge, ten_charge=ten_charge)
        bands = fill_bands({b: run["frequency"] for b, run in band_runs.items()})
        lock_points = [(pre["preset"] + dv, pre["frequency"] + kvco * dv) for dv in (-LOCK_SPAN / 2, LOCK_SPAN / 2)]

        def compare():
            inputs["icp"] = lock_slope(settle_charge)
            return model_errors(corner.folder, inputs, band, bands, band_point["frequency"], fit_points, settle,
                                lock_points, ten)

        comparison = model_job(compare)()

    print(f"band = {band}")
    print(f"band_ghz = {band_point['frequency'] / 1e9:.4f}")
    print(f"divider_ratio = {ratio}")
    print(f"vctrl_lock_v = {pre['preset']:.5f}")
    print(f"start_error_mhz = {(pre['frequency'] - F_OUT) / 1e6:.3f}")
    print(f"kvco_fit_mhz_v = {kvco / 1e6:.2f}")
    print(f"kvco_band_mhz_v = {kvco_band / 1e6:.2f}")
    print(f"settle_vctrl_v = {vctrl_fit:.5f}")
    print(f"settle_initial_ps = {settle['initial_ps']:.2f}")
    print(f"settle_final_ps = {settle['final_ps']:.2f}")
    if settle["settle"] is None:
        print(f"the settling run did not hold within {SETTLE_BAND * 1e12:.0f} ps for "
              f"{SETTLE_HOLD * 1e6:.0f} us before its end, {settle['length'] * 1e6:.2f} us after the step; "
              "settle_us is given as that length", file=sys.stderr)
        print(f"settle_us = {settle['length'] * 1e6:.3f}")
    else:
        print(f"settle_us = {settle['settle'] * 1e6:.3f}")
    print(f"ten_initial_ps = {ten['initial_ps']:.2f}")
    print(f"ten_final_ps = {ten['final_ps']:.2f}")
    print(f"ten_free_final_ps = {ten['free_final_ps']:.2f}")
    print(f"count_error = {ten['count_error']}")
    print(f"correction_pct = {ten['correction_pct']:.2f}")
    print(f"power_mw = {ten['power_mw']:.3f}")
    if isinstance(comparison, Exception):
        print(f"the loop model could not be compared, so no model_error_pct is given: {comparison}", file=sys.stderr)
    else:
        print(f"icp_ua = {inputs['icp'] * 1e6:.1f}")
        print(f"pump_large_signal_ua = {large_signal_current(inputs['settle_charge']) * 1e6:.1f}")
        print(f"model_error_settle_pct = {comparison[0]:.2f}")
        print(f"model_error_ten_pct = {comparison[1]:.2f}")
        print(f"model_error_pct = {max(comparison):.2f}")
    print("ten-cycle phase errors (ps): " + " ".join(f"{e:.1f}" for e in ten["errors_ps"]), file=sys.stderr)
    print("free-running phase errors (ps): " + " ".join(f"{e:.1f}" for e in ten["free_ps"]), file=sys.stderr)
    print("ten-cycle counts: " + " ".join(str(c) for c in ten["counts"]), file=sys.stderr)
    clock.report()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
