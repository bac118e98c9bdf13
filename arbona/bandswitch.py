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
STEADY_SPAN = 10e-9
FINAL_SPAN = 30e-9
PARALLEL_RUNS = 4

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


def settle_time(times, frequency, release, final, tolerance=TOLERANCE, hold=HOLD):
    """Time from the release until the frequency stays within tolerance of its final value.

    The run must show the frequency holding for at least hold after that point, or the figure is refused."""
    after = times >= release
    if not np.any(after):
        raise MeasureError("no frequency value after the release")
    times = times[after]
    off = np.abs(frequency[after] - final) > tolerance
    if not np.any(off):
        return 0.0
    last = times[np.nonzero(off)[0][-1]]
    if times[-1] - last < hold:
        raise MeasureError(f"the frequency is still {tolerance / 1e6:.0f} MHz or more off "
                           f"{(last - release) * 1e9:.0f} ns after the release, at the end of the run")
    return float(last - release)


def final_frequency(times, frequency, stop, span=FINAL_SPAN):
    """Mean frequency over the last span before stop."""
    return window_mean(times, frequency, stop - span, stop)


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


def switch_figures(t, vd, switch, release, stop):
    """Amplitude ratio and settle time of one band switch.

    switch is the first edge of the switch, release the drain/source release that the settle time
    counts from, and stop the end of the span that belongs to this switch."""
    edges = cycle_edges(t, vd)
    edges = edges[edges <= stop]
    amp_times, amplitude = amplitude_track(t, vd, edges)
    ratio = amplitude_ratio(amp_times, amplitude, switch - STEADY_SPAN, switch, stop)
    freq_times, frequency = frequency_track(edges)
    before = final_frequency(freq_times, frequency, switch)
    final = final_frequency(freq_times, frequency, stop)
    figures = {"ratio": ratio, "settle": None, "unsettled": None, "before": before, "final": final}
    try:
        figures["settle"] = settle_time(freq_times, frequency, release, final)
    except MeasureError as exc:
        figures["unsettled"] = str(exc)
    return figures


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
    for name in ("t_on", "t_lead", "t_cycle"):
        match = re.search(rf"^\.param\s.*\b{name}=(\S+)", text, re.M)
        if not match:
            raise MeasureError(f"the deck gives no {name}")
        found[name] = spice_number(match.group(1))
    match = re.search(r"^\s*tran\s+\S+\s+(\S+)", text, re.M)
    if not match:
        raise MeasureError("the deck has no tran line")
    found["t_stop"] = spice_number(match.group(1))
    if not 0 < found["t_on"] < found["t_on"] + found["t_lead"] + found["t_cycle"] < found["t_stop"]:
        raise MeasureError("the deck's switch times are out of order")
    return found


def measure_run(table, times, together):
    """Figures of the one switch in a run."""
    data = spice.read_table(table, ["time", "v(tp)", "v(tn)", "stress", "forward"])
    t = data["time"]
    vd = data["v(tp)"] - data["v(tn)"]
    gate = times["t_on"] + times["t_lead"]
    first = gate if together else times["t_on"]
    release = gate if together else gate + times["t_cycle"]
    figures = switch_figures(t, vd, first, release, times["t_stop"])

    # device voltages from the steady span before the first edge to the end of the run
    figures["peak"] = worst_after(t, data["stress"], first - STEADY_SPAN)
    figures["forward"] = worst_after(t, data["forward"], first - STEADY_SPAN)
    return figures


def bench_figures(sequenced, together=None):
    """The bench's figures from the MSB turning on and off: the smaller amplitude ratio, the longer settle.

    A settle time that a run could not show is left out, so its row is not met, and the other figures stand."""
    figures = {
        "amp_ratio_pct": min(switch["ratio"] for switch in sequenced),
        "amp_ratio_msb_on_pct": sequenced[0]["ratio"],
        "amp_ratio_msb_off_pct": sequenced[1]["ratio"],
        "f_0111_ghz": sequenced[0]["before"] / 1e9,
        "f_1000_ghz": sequenced[0]["final"] / 1e9,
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


class Corner:
    def __init__(self):
        self.header, self.netlist = spice.corner_files()
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.vdd = float(os.environ["SIGNOFF_VDD"])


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
                      f".include {corner.netlist}", f".param vdd={corner.vdd}", body, ""])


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
