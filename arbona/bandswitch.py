"""Bandswitch bench: the MSB switched between bands 0111 and 1000 with the controller's sequence, each switch
one ngspice run. With BANDSWITCH_TOGETHER=1 it also switches gate and drain/source together ('make bandswitch-together')."""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .measure import MeasureError, crossings

TOLERANCE = 2e6
AVERAGE_CYCLES = 16
HOLD = 40e-9
STEADY_SPAN = 5e-9
END_SPAN = 10e-9
PARALLEL_RUNS = 4
FET = re.compile(r"_[np]fet_")

# The unsequenced switch shows what the sequence buys. It doubles the bench, and the bank fault
# reruns the bench at every corner, so sign-off leaves it to a make target whose figures are recorded.
def together_wanted(environment=os.environ):
    value = environment.get("BANDSWITCH_TOGETHER", "0")
    if value not in ("0", "1"):
        raise spice.SimulationError(f"BANDSWITCH_TOGETHER must be 0 or 1, not {value!r}")
    return value == "1"


def cycle_edges(t, vd):
    """Rising zero crossings of the differential tank voltage."""
    edges = crossings(t, vd, 0.0, "rise")
    if edges.size < AVERAGE_CYCLES + 2:
        raise MeasureError(f"the tank makes only {edges.size} cycles; it has stopped or never started")
    return edges


def frequency_track(edges, cycles=AVERAGE_CYCLES):
    """Frequency over a sliding span of whole cycles, at the middle of each span."""
    edges = np.asarray(edges, dtype=float)
    if cycles < 1 or edges.size <= cycles:
        raise MeasureError(f"{edges.size} edges cannot give spans of {cycles} cycles")
    span = edges[cycles:] - edges[:-cycles]
    if np.any(span <= 0):
        raise MeasureError("tank edges do not run forward in time")
    return (edges[cycles:] + edges[:-cycles]) / 2, cycles / span


def amplitude_track(t, vd, edges):
    """Half the peak-to-peak differential voltage in each whole cycle, at the middle of the cycle."""
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    starts = np.searchsorted(t, edges[:-1])
    stops = np.searchsorted(t, edges[1:])
    amplitude = np.array([(vd[a:b].max() - vd[a:b].min()) / 2 if b > a else np.nan for a, b in zip(starts, stops)])
    if np.any(np.isnan(amplitude)):
        raise MeasureError("a tank cycle holds no sample")
    return (edges[:-1] + edges[1:]) / 2, amplitude


def window_mean(times, values, start, stop):
    """Mean of the values whose times lie in [start, stop)."""
    inside = (times >= start) & (times < stop)
    if not np.any(inside):
        raise MeasureError(f"no value between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.mean(values[inside]))


def amplitude_ratio(times, amplitude, steady_start, switch_start, end):
    """Smallest amplitude from the first edge of the switch to the end, in percent of the steady amplitude before it."""
    steady = window_mean(times, amplitude, steady_start, switch_start)
    after = (times >= switch_start) & (times <= end)
    if not np.any(after):
        raise MeasureError("no tank cycle after the switch")
    return 100 * float(np.min(amplitude[after])) / steady


def settle_time(times, frequency, gates_up, final, tolerance=TOLERANCE, hold=HOLD):
    """Time from the rising gates (the last edge of a switch) until the frequency stays within tolerance of its final value.

    The run must show the frequency holding for at least hold after that point, or the figure is refused."""
    after = times >= gates_up
    if not np.any(after):
        raise MeasureError("no frequency value after the rising gates")
    times = times[after]
    off = np.abs(frequency[after] - final) > tolerance
    if not np.any(off):
        return 0.0
    last = times[np.nonzero(off)[0][-1]]
    if times[-1] - last < hold:
        shown = max(times[-1] - gates_up - hold, 0.0)
        raise MeasureError(f"the frequency is still {tolerance / 1e6:.0f} MHz or more off its final value "
                           f"{(last - gates_up) * 1e9:.0f} ns after the rising gates, and the run can show "
                           f"a settle of at most {shown * 1e9:.0f} ns")
    return float(last - gates_up)


def worst_after(t, values, start):
    """Largest value from start to the end of the run."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    after = t >= start
    if not np.any(after):
        raise MeasureError(f"no sample after {start * 1e9:.1f} ns")
    if np.any(np.isnan(values[after])):
        raise MeasureError("a device voltage is not a number")
    return float(np.max(values[after]))


def switch_figures(t, vd, switch, gates_up, stop):
    """Amplitude ratio, steady frequency and frequency track of one band switch.

    switch is the first edge of the switch, gates_up its last edge (the rising gates) that the
    settle time counts from, and stop the end of the span that belongs to this switch."""
    edges = cycle_edges(t, vd)
    edges = edges[edges <= stop]
    amp_times, amplitude = amplitude_track(t, vd, edges)
    ratio = amplitude_ratio(amp_times, amplitude, switch - STEADY_SPAN, switch, stop)
    freq_times, frequency = frequency_track(edges)
    return {
        "ratio": ratio,
        "steady": window_mean(freq_times, frequency, switch - STEADY_SPAN, switch),
        "end": window_mean(freq_times, frequency, stop - END_SPAN, stop),
        "gates_up": gates_up,
        "track": (freq_times, frequency),
        "settle": None,
        "unsettled": None,
    }


def settle_against(switch, final):
    """Settle time of a switch against the steady frequency of the band it switches into.

    The other switch of the bench starts steady in that band, and its steady span gives final.
    A settle that the run cannot show is left as None with the reason."""
    switch["final"] = final
    try:
        switch["settle"] = settle_time(*switch["track"], switch["gates_up"], final)
    except MeasureError as exc:
        switch["unsettled"] = str(exc)
    return switch


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """A SPICE number with an optional scale letter (20n, 0.2n, 858e-9)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_times(text):
    """The switch times and run length written in the deck."""
    found = {}
    for name in ("t_on", "t_lead", "t_gap"):
        match = re.search(rf"^\.param\s.*\b{name}=(\S+)", text, re.M)
        if not match:
            raise MeasureError(f"the deck gives no {name}")
        found[name] = spice_number(match.group(1))
    # the last tran line is the switch run; an earlier one may find the tank's common mode
    stops = re.findall(r"^\s*tran\s+\S+\s+(\S+)", text, re.M)
    if not stops:
        raise MeasureError("the deck has no tran line")
    found["t_stop"] = spice_number(stops[-1])
    if not 0 < found["t_on"] < found["t_on"] + found["t_lead"] + found["t_gap"] < found["t_stop"]:
        raise MeasureError("the deck's switch times are out of order")
    return found


def measure_run(table, times, together):
    """Figures of the one switch in a run."""
    data = spice.read_table(table, ["time", "v(tp)", "v(tn)", "stress", "forward"])
    t = data["time"]
    vd = data["v(tp)"] - data["v(tn)"]
    gate = times["t_on"] + times["t_lead"]
    first = gate if together else times["t_on"]
    last = gate if together else gate + times["t_gap"]
    figures = switch_figures(t, vd, first, last, times["t_stop"])

    # device voltages from the steady span before the first edge to the end of the run
    figures["peak"] = worst_after(t, data["stress"], first - STEADY_SPAN)
    figures["forward"] = worst_after(t, data["forward"], first - STEADY_SPAN)
    return figures


def settle_pair(msb_on, msb_off):
    """Settle times of the two switches, each against the steady frequency that the other starts from."""
    settle_against(msb_on, msb_off["steady"])
    settle_against(msb_off, msb_on["steady"])
    return msb_on, msb_off


def bench_figures(sequenced, together=None):
    """The bench's figures from the MSB turning on and off: the smaller amplitude ratio, the longer settle.

    A settle time that a run could not show is left out, so its row is not met, and the other figures stand."""
    figures = {
        "amp_ratio_pct": min(switch["ratio"] for switch in sequenced),
        "amp_ratio_msb_on_pct": sequenced[0]["ratio"],
        "amp_ratio_msb_off_pct": sequenced[1]["ratio"],
        "f_0111_ghz": sequenced[0]["steady"] / 1e9,
        "f_1000_ghz": sequenced[1]["steady"] / 1e9,
        "end_offset_msb_on_mhz": (sequenced[0]["end"] - sequenced[0]["final"]) / 1e6,
        "end_offset_msb_off_mhz": (sequenced[1]["end"] - sequenced[1]["final"]) / 1e6,
    }
    if all("peak" in switch for switch in sequenced):
        figures["peak_v"] = max(switch["peak"] for switch in sequenced)
        figures["forward_v"] = max(switch["forward"] for switch in sequenced)
        figures["peak_msb_on_v"] = sequenced[0]["peak"]
        figures["peak_msb_off_v"] = sequenced[1]["peak"]
        figures["forward_msb_on_v"] = sequenced[0]["forward"]
        figures["forward_msb_off_v"] = sequenced[1]["forward"]
    kinds = [("settle_ns", sequenced)]
    if together is not None:
        figures["amp_ratio_together_pct"] = min(switch["ratio"] for switch in together)
        kinds.append(("settle_together_ns", together))
    for name, switches in kinds:
        if all(switch["settle"] is not None for switch in switches):
            figures[name] = max(switch["settle"] for switch in switches) * 1e9
    for name, switch in (("settle_msb_on_ns", sequenced[0]), ("settle_msb_off_ns", sequenced[1])):
        if switch["settle"] is not None:
            figures[name] = switch["settle"] * 1e9
    return figures


def merged_netlist(text):
    """The cell netlist with identical parallel FETs of each subcircuit as one instance with m.

    Extraction gives one instance a finger. Instances with the same nodes, model and sizes carry the
    same current, so one instance with m gives the same solution for fewer device evaluations."""
    lines = text.splitlines()
    out = []
    groups = None
    for index, line in enumerate(lines):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            groups = {}
        elif lowered.startswith(".ends") and groups is not None:
            out.extend(f"{name} {key}" + (f" m={count}" if count > 1 else "") for key, (name, count) in groups.items())
            groups = None
        words = line.split(";")[0].split()
        continued = index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")
        if (groups is not None and len(words) > 5 and words[0][0] in "xX" and FET.search(words[5])
                and not continued and "$" not in line
                and not any(word.lower().startswith(("m=", "mult=")) for word in words)):
            key = " ".join(words[1:])
            name, count = groups.get(key, (words[0], 0))
            groups[key] = (name, count + 1)
            continue
        out.append(line)
    if groups:
        raise spice.SimulationError("the cell netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


class Corner:
    def __init__(self):
        self.header, self.netlist = spice.corner_files()
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.vdd = float(os.environ["SIGNOFF_VDD"])

        # Merged fingers would share one mismatch draw, so a mismatch sample keeps the netlist as it is.
        if re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", self.header.read_text(), re.M | re.I):
            self.cells = self.folder / "cells_merged.spice"
            self.folder.mkdir(parents=True, exist_ok=True)
            self.cells.write_text(merged_netlist(self.netlist.read_text()))
        else:
            self.cells = self.netlist


def deck(corner, msb_on, together):
    """The bench deck for one switch, on the corner's header and cells."""
    body = spice.bench_body("bandswitch")
    for name, value in (("msb_on", 1), ("together", 0)):
        line = re.compile(rf"^\.param {name}={value}$", re.M)
        if not line.search(body):
            raise spice.SimulationError(f"benches/bandswitch.sp must set .param {name}={value} on its own line")
    body = re.sub(r"^\.param msb_on=1$", f".param msb_on={int(msb_on)}", body, flags=re.M)
    body = re.sub(r"^\.param together=0$", f".param together={int(together)}", body, flags=re.M)
    return "\n".join([f"* bandswitch, {run_name(msb_on, together)}", f".include {corner.header}",
                      f".include {corner.cells}", f".param vdd={corner.vdd}", body, ""])


def run_name(msb_on, together):
    return f"msb_{'on' if msb_on else 'off'}_{'together' if together else 'sequenced'}"


def run_switch(corner, times, msb_on, together):
    name = run_name(msb_on, together)
    folder = corner.folder / name
    spice.run(deck(corner, msb_on, together), folder, name)
    return measure_run(folder / "bandswitch.txt", times, together)


def main():
    began = time.monotonic()
    corner = Corner()
    times = deck_times((spice.ROOT / "benches" / "bandswitch.sp").read_text())
    kinds = (False, True) if together_wanted() else (False,)
    cases = [(together, msb_on) for together in kinds for msb_on in (True, False)]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        jobs = {case: pool.submit(run_switch, corner, times, case[1], case[0]) for case in cases}
        results = {together: tuple(jobs[(together, msb_on)].result() for msb_on in (True, False)) for together in kinds}
    for switches in results.values():
        settle_pair(*switches)
    figures = bench_figures(results[False], results.get(True))
    for together, switches in results.items():
        for msb_on, switch in zip((True, False), switches):
            if switch["unsettled"]:
                print(f"bandswitch: {run_name(msb_on, together)}: {switch['unsettled']}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spice.print_times(began)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as exc:
        print(f"bandswitch: {exc}", file=sys.stderr)
        sys.exit(1)
