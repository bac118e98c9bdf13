"""The loop bench: oscillator and divider fit, settling run, ten-cycle transistor run.

Run by signoff as a command bench with every leaf cell listed; it reads the corner's
header and cell netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

F_REF = 125e6
N_DIV = 32
F_OUT = F_REF * N_DIV
T_REF = 1 / F_REF

SETTLE_STEP = 1e-9
SETTLE_BAND = 10e-12
SETTLE_HOLD = 1e-6
SETTLE_FIRST_FB = 1.5e-9
SETTLE_STEP_INDEX = 3
SETTLE_RUNS = (3.0e-6, 6.6e-6)
SETTLE_MAX_STEP = 100e-12

ENABLE_DELAY = 2e-9
TEN_OFFSET = 50e-12
TEN_CYCLES = 10
TEN_START = 24e-9
PRE_RUN = TEN_START + (TEN_CYCLES + 2) * T_REF
SECANT_STEPS = 4
FREQUENCY_TOLERANCE = 1e6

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

    def block_bench(self, name, timeout):
        deck = "\n".join([f"* {name} block bench", f".include {self.header}", f".include {self.netlist}",
                          f".param vdd={self.vdd}", spice.bench_body(name)])
        found = spice.figures(spice.run(deck, self.folder / name, name, timeout))
        return found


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


def transient(presets, stop, max_step, table, vectors):
    """Presets, then one trapezoidal transient that writes the named vectors to a table."""
    return f""".ic {' '.join(presets)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {max_step:.3e}
wrdata {table} {vectors}
.endc
"""


def transistor_deck(corner, band, vctrl, tank_cm, ref_edges, enable, stop, table):
    """The whole pll on transistors, preset in band with vctrl held on the filter's capacitors."""
    presets = [f"v(xpll.vctrl)={vctrl:.6f}", f"v(xpll.cpo)={vctrl:.6f}"]
    presets += [f"v(xpll.xlf.{node})={vctrl:.6f}" for node in filter_nodes(corner.netlist_text)]
    presets += [f"v(xpll.tp)={tank_cm + 0.3:.4f}", f"v(xpll.tn)={tank_cm - 0.3:.4f}"]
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
    spice.run(deck, corner.folder, name, timeout=3600)
    run = read_transistor_run(corner, table)
    start = run["fb"][run["fb"] > TEN_START]
    if start.size == 0:
        raise measure.MeasureError(f"{name} has no fb edge after {TEN_START * 1e9:.0f} ns")
    window = run["osc"][(run["osc"] >= start[0]) & (run["osc"] <= start[0] + TEN_CYCLES * T_REF)]
    run["start"] = start[0]
    run["frequency"] = measure.frequency(window)
    run["ref_delay"] = run["ref"][0] - edges[0]
    return run


def nearest_two(points):
    """The two (vctrl, frequency) points nearest 4.000 GHz, nearest first."""
    return sorted(points, key=lambda point: abs(point[1] - F_OUT))[:2]


def lock_point(corner, band, vctrl_guess, kvco_guess):
    """Secant steps on the preset vctrl until the oscillator runs at 4.000 GHz over the ten cycles.

    Every pre-run starts from the same tank preset, because the bank's weak bias nodes and the
    filter settle from the start-up for longer than the run and the frequency follows them.
    If no step lands within the tolerance, the nearest run is kept and its error is reported.
    """
    if not kvco_guess > 0:
        raise measure.MeasureError(f"the band bench gives a Kvco of {kvco_guess / 1e6:.1f} MHz/V; it must be positive")
    tank_cm = corner.vdd / 3
    points = []
    runs = []
    vctrl = vctrl_guess
    for index in range(SECANT_STEPS):
        run = pre_run(corner, band, vctrl, tank_cm, index)
        points.append((vctrl, run["frequency"]))
        runs.append(run)
        print(f"pre-run {index}: vctrl {vctrl:.5f} V, {run['frequency'] / 1e9:.6f} GHz", file=sys.stderr)
        if abs(run["frequency"] - F_OUT) < FREQUENCY_TOLERANCE:
            break
        if len(points) == 1:
            slope = kvco_guess
            base_v, base_f = points[0]
        else:
            (v0, f0), (v1, f1) = nearest_two(points)
            slope = (f1 - f0) / (v1 - v0) if v1 != v0 else 0.0
            if not slope > 0:
                slope = kvco_guess
            base_v, base_f = v0, f0
        vctrl = float(np.clip(base_v + (F_OUT - base_f) / slope, 0.1, corner.vdd - 0.1))
    best = min(range(len(points)), key=lambda k: abs(points[k][1] - F_OUT))
    if abs(points[best][1] - F_OUT) >= FREQUENCY_TOLERANCE:
        print(f"no pre-run landed within {FREQUENCY_TOLERANCE / 1e6:.1f} MHz of 4.000 GHz; the nearest, "
              f"{(points[best][1] - F_OUT) / 1e6:+.2f} MHz at vctrl {points[best][0]:.4f} V, is used", file=sys.stderr)
    return points[best][0], tank_cm, runs[best], points


def divider_ratio(run):
    """Oscillator cycles in each fb period of a pre-run, once the oscillator has started: all must be N."""
    fb = run["fb"][run["fb"] > TEN_START / 2]
    counts = measure.cycle_counts(run["osc"], measure.centred_windows(run["osc"], fb))
    if measure.count_error(counts, N_DIV) != 0:
        raise measure.MeasureError(f"the divider gives {list(counts)} oscillator cycles per fb period, not {N_DIV}")
    return N_DIV


def kvco_fit(points, band_figures):
    """Oscillator gain about the lock point: from the two pre-runs nearest 4 GHz where they give a
    positive slope, else the band bench's."""
    if len(points) >= 2:
        (v0, f0), (v1, f1) = nearest_two(points)
        if abs(v1 - v0) > 1e-4 and (f1 - f0) / (v1 - v0) > 0:
            return (f1 - f0) / (v1 - v0)
    return band_figures["kvco_mhz_v"] * 1e6


def ten_cycle_run(corner, band, vctrl, tank_cm, pre):
    """All transistors, started in lock: the pump is enabled half a cycle before the first reference edge that leads fb by 50 ps."""
    start = pre["start"]
    first = start - T_REF * np.floor((start - pre["ref_delay"] - 0.2e-9) / T_REF)
    stop = start + (TEN_CYCLES + 1) * T_REF
    step_index = int(round((start - first) / T_REF))
    edges = reference_edges(first - pre["ref_delay"], step_index, stop, 0.0, -TEN_OFFSET)
    table = corner.folder / "ten.txt"
    deck = transistor_deck(corner, band, vctrl, tank_cm, edges, start - T_REF / 2, stop, table.name)
    spice.run(deck, corner.folder, "ten", timeout=3600)
    run = read_transistor_run(corner, table)

    ref = run["ref"][run["ref"] > start - T_REF / 2][: TEN_CYCLES + 1]
    if ref.size < TEN_CYCLES + 1:
        raise measure.MeasureError("the ten-cycle run has fewer than eleven reference edges after its start")
    times, errors = measure.phase_errors(ref, run["fb"], T_REF)
    _, free = measure.phase_errors(ref, pre["fb"], T_REF)
    if times.size < TEN_CYCLES + 1 or free.size < TEN_CYCLES + 1:
        raise measure.MeasureError("a reference edge of the ten-cycle run has no fb edge beside it")
    counts = measure.cycle_counts(run["osc"], measure.centred_windows(run["osc"], ref))
    power = measure.average_power(run["t"], run["supply"], corner.vdd, ref[0], ref[-1])
    return {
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


def settling_deck(corner, vctrl, tank_cm, f_lock, kvco, stop, table):
    """PFD, pump, filter and bias on transistors; a behavioural oscillator and divider fitted at this corner."""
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
bfb fbraw 0 v = {corner.vdd / 2}*(1 + tanh(30*sin(2*pi*({F_REF:.6e}*(time + 1e-9*v(advance)) - {SETTLE_FIRST_FB * F_REF:.6f}))))
xfb1 fbraw 0 0 vddb vddb fbb sky130_fd_sc_hd__inv_2
xfb2 fbb 0 0 vddb vddb fb sky130_fd_sc_hd__inv_4
xseen wide_seen 0 0 vddb vddb seen_logic sky130_fd_sc_hd__buf_2

{transient(presets, stop, SETTLE_MAX_STEP, table, "v(ref) v(fb) v(vctrl)")}"""
    return corner.deck("settling run", body, parents=())


def settling_run(corner, vctrl, tank_cm, f_lock, kvco):
    """Settle from the phase step; a longer run follows only if the short one has not held."""
    step_time = SETTLE_FIRST_FB + SETTLE_STEP_INDEX * T_REF
    for index, length in enumerate(SETTLE_RUNS):
        name = f"settle{index}"
        table = corner.folder / f"{name}.txt"
        deck = settling_deck(corner, vctrl, tank_cm, f_lock, kvco, length, table.name)
        spice.run(deck, corner.folder, name, timeout=5400)
        data = spice.read_table(table, ["time", "v(ref)", "v(fb)", "v(vctrl)"])
        half = corner.vdd / 2
        ref = measure.crossings(data["time"], data["v(ref)"], half, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], half, "rise")
        times, errors = measure.phase_errors(ref[ref > step_time - T_REF / 2], fb, T_REF)
        settle = measure.settle_time(times, errors, SETTLE_BAND, SETTLE_HOLD)
        np.savetxt(corner.folder / f"{name}_errors.txt", np.column_stack([times - step_time, errors]),
                   header="time from the step (s), phase error fb - ref (s)")
        if settle is not None:
            break
    return {
        "settle": None if settle is None else settle - step_time,
        "length": length - step_time,
        "initial_ps": errors[0] * 1e12,
        "final_ps": errors[-1] * 1e12,
    }


def main():
    corner = Corner()

    # oscillator and divider benches
    band = corner.block_bench("band", timeout=3600)
    for key in ("band_nearest", "vctrl_4g_v", "kvco_mhz_v"):
        if key not in band:
            raise measure.MeasureError(f"the band bench printed no {key}")
    nearest = int(round(band["band_nearest"]))

    # lock point on transistors; the last pre-run also fits the divider
    vctrl, tank_cm, pre, points = lock_point(corner, nearest, band["vctrl_4g_v"], band["kvco_mhz_v"] * 1e6)
    kvco = kvco_fit(points, band)
    ratio = divider_ratio(pre)

    # settling run
    settle = settling_run(corner, vctrl, pre["tank_cm"], pre["frequency"], kvco)

    # ten-cycle transistor run
    ten = ten_cycle_run(corner, nearest, vctrl, tank_cm, pre)

    print(f"band = {nearest}")
    print(f"divider_ratio = {ratio}")
    print(f"vctrl_lock_v = {vctrl:.5f}")
    print(f"start_error_mhz = {(pre['frequency'] - F_OUT) / 1e6:.3f}")
    print(f"kvco_fit_mhz_v = {kvco / 1e6:.2f}")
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
    print("ten-cycle phase errors (ps): " + " ".join(f"{e:.1f}" for e in ten["errors_ps"]), file=sys.stderr)
    print("free-running phase errors (ps): " + " ".join(f"{e:.1f}" for e in ten["free_ps"]), file=sys.stderr)
    print("ten-cycle counts: " + " ".join(str(c) for c in ten["counts"]), file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
