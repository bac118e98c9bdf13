"""Writes the README's results and bench-time tables from one sign-off run's logs.

Usage: python3 doc/readme_tables.py RUN_FOLDER COMMIT [README]
RUN_FOLDER is the run's build/signoff/arbona (spec/values.csv and each bench's logs in
spec/BENCH/RUN/). The tables replace what stands between their marker lines in the README.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "arbona.limits.toml", ROOT / "signoff" / "arbona.toml")
CORNERS = ("tt", "ss", "ff", "cold")

LABELS = {
    "coverage_low": ("Coverage, band 15 at 0.4 V", "vco bench"),
    "coverage_high": ("Coverage, band 0 at vdd − 0.4 V", "vco bench"),
    "band_overlap": ("Overlap of adjacent bands", "vco bench"),
    "lock_time": ("Lock from preset codes, search included", "model bench (the RTL against the event-driven loop)"),
    "loop_bandwidth": ("Loop bandwidth (open-loop unity-gain crossover)", "model bench"),
    "loop_bandwidth_typical": ("Loop bandwidth at tt", "model bench"),
    "phase_margin": ("Phase margin", "model bench"),
    "jitter": ("Integrated jitter, 10 kHz to 40 MHz (estimate)", "model bench"),
    "jitter_stretch": ("Integrated jitter, stretch (estimate)", "model bench"),
    "reference_spur": ("Reference spur, worst of 0.4 V, `vmid`, vdd − 0.4 V", "pump bench"),
    "static_phase_error": ("Static phase error, untrimmed, worst of the three levels", "pump bench"),
    "static_phase_error_mismatch": ("Static phase error with mismatch, 10 seeds at each corner, worst of the three levels",
                                    "pump bench, charge curves only"),
    "missing_reference": ("Missing reference flagged", "outgate bench (transistors with the RTL)"),
    "output_pulse": ("Narrowest output pulse", "outgate bench"),
    "lock_typical": ("Settling after a 1 ns step, tt", "loop bench, settling run"),
    "lock_corners": ("Settling after a 1 ns step",
                     "loop bench, settling run (fitted oscillator and divider, the rest on transistors)"),
    "transistor_count": ("Count in ten reference cycles, cycles off 32", "loop bench, ten-cycle run (all transistors)"),
    "transistor_correction": ("Correction of a 50 ps offset in ten cycles", "loop bench, ten-cycle run"),
    "model_agreement": ("Model against both runs", "loop bench and model"),
    "power": ("Power in lock, tt", "loop bench, ten-cycle run"),
    "logic_bench": ("Logic bench failures", "logic bench (RTL in Icarus)"),
    "logic_reset": ("Outputs unknown after reset", "logic bench, reset test"),
    "logic_setup_slack": ("Setup slack, slow and fast corners, 5 % derate", "flow bench (routed netlist)"),
    "logic_hold_slack": ("Hold slack, slow and fast corners, 5 % derate", "flow bench"),
    "logic_route": ("Routing violations", "flow bench"),
    "logic_derate": ("Derate applied", "flow bench"),
    "landing_error": ("Landing error", "vco bench"),
    "tuning_reach": ("Reach about `vmid`", "vco bench"),
    "kvco_spread": ("Kvco spread over the window", "vco bench"),
    "holdover_droop": ("Holdover droop of `vctrl`", "outgate bench"),
    "startup_margin": ("Start-up margin from rest, lowest-Q band", "startup deck"),
    "startup_time": ("Start-up time from rest to 90 % amplitude", "startup deck"),
    "device_voltage": ("Largest terminal-pair voltage of a 1.8 V FET in steady oscillation", "stress deck"),
    "junction_forward": ("Largest junction forward bias in steady oscillation", "stress deck"),
    "varactor_voltage": ("Largest varactor gate-to-well voltage", "stress deck"),
    "output_duty": ("`clk_out` duty cycle into 50 fF", "outbuf deck"),
    "cal_error": ("`cal` level error at the end of the wait", "pfdcp deck"),
    "duty_read_error": ("Duty monitor reading error", "duty bench"),
    "duty_read_error_mismatch": ("Duty monitor reading error with mismatch", "duty bench"),
    "temperature_drift": ("Drift of a held band, −40 to 125 °C (project row)", "vco bench"),
    "kvco_centre": ("Kvco at the lock point, own temperature and both ends (project row)", "vco bench"),
    "bandswitch_amplitude": ("Amplitude across an MSB switch, sequenced (project row)", "bandswitch bench"),
    "bandswitch_settle": ("Settling after the gate word of a band change (project row)", "bandswitch bench"),
    "bandswitch_peak": ("Largest device voltage across the switch sequence (project row)", "bandswitch bench"),
    "bandswitch_forward": ("Largest junction forward bias across the switch sequence (project row)",
                           "bandswitch bench"),
    "bank_sequence_peak": ("Largest device voltage of the bank, every cell switched (project row)", "bankseq deck"),
    "bank_sequence_forward": ("Largest junction forward bias of the bank, every cell switched (project row)",
                              "bankseq deck"),
}

BENCH_ORDER = ("vco", "model", "pump", "loop", "outgate", "bandswitch", "bankseq", "startup", "stress",
               "outbuf", "pfdcp", "logic", "flow")


def rows():
    """Every [[spec]] row of the locked limits and the project's configuration, in file order."""
    found = []
    for path in CONFIGS:
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def values(run):
    """Figures of each row from the run's values.csv: {row: [(where, value, unit)]}."""
    table = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["unit"]))
    return table


def where_text(where):
    match = re.fullmatch(r"(\w+) temp=(-?\d+)", where)
    if match:
        return f"{match.group(1)}, {match.group(2).replace('-', '−')} °C"
    return where


def number(value):
    return f"{value:.4g}".replace("-", "−") if abs(value) < 1e5 else f"{value:.0f}"


UNITS = {"us": "µs", "deg": "°"}


def unit_text(unit):
    return f" {UNITS.get(unit, unit)}" if unit else ""


def limit_text(row):
    unit = unit_text(row.get("unit"))
    if "min" in row and "max" in row:
        return f"≥ {number(row['min'])} and ≤ {number(row['max'])}{unit}"
    if "max" in row:
        return f"≤ {number(row['max'])}{unit}"
    return f"≥ {number(row['min'])}{unit}"


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst_text(row, found):
    unit = unit_text(found[0][2])
    if "min" in row and "max" in row and len(found) > 1:
        low, high = min(v for _, v, _ in found), max(v for _, v, _ in found)
        return f"{number(low)} to {number(high)}{unit}"
    pick = max if "max" in row else min
    where, value, _ = pick(found, key=lambda item: item[1])
    return f"{number(value)}{unit} ({where_text(where)})"


def results_table(run):
    figures = values(run)
    lines = ["| Row | Worst figure | Limit | Met | Run |", "|---|---|---|---|---|"]
    for row in rows():
        name = row["name"]
        label, bench = LABELS.get(name, (row.get("about", name), row["figure"].split(".")[0] + " bench"))
        found = figures.get(name)
        if not found:
            lines.append(f"| {label} (`{name}`) | not measured in this run | {limit_text(row)} | **no** | {bench} |")
            continue
        ok = all(met(row, value) for _, value, _ in found)
        lines.append(f"| {label} (`{name}`) | {worst_text(row, found)} | {limit_text(row)} | "
                     f"{'yes' if ok else '**no**'} | {bench} |")
    return "\n".join(lines)


def times(folder):
    """(wall, CPU) seconds a run printed, or None."""
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.is_file():
            text = path.read_text(errors="replace")
            wall = re.search(r"^bench_seconds = ([0-9.]+)", text, re.M)
            cpu = re.search(r"^cpu_seconds = ([0-9.]+)", text, re.M)
            if wall and cpu:
                return float(wall.group(1)), float(cpu.group(1))
    return None


def cell(runs):
    if not runs:
        return "·"
    return ", ".join(f"{label}{wall:.0f} / {cpu:.0f}" for label, (wall, cpu) in runs)


def times_table(run):
    spec = run / "spec"
    lines = ["| Bench | tt | ss | ff | cold | CPU, all runs |", "|---|---|---|---|---|---|"]
    total = 0.0
    benches = sorted((p.name for p in spec.iterdir() if p.is_dir()),
                     key=lambda b: BENCH_ORDER.index(b) if b in BENCH_ORDER else len(BENCH_ORDER))
    for bench in benches:
        folders = sorted(p for p in (spec / bench).iterdir() if p.is_dir())
        measured = {p.name: times(p) for p in folders}
        measured = {name: figure for name, figure in measured.items() if figure}
        if not measured:
            continue
        cpu = sum(figure[1] for figure in measured.values())
        total += cpu
        cells = []
        for corner in CORNERS:
            runs = []
            if corner in measured:
                runs.append(("", measured[corner]))
            for temp in (-40, 125):
                key = f"{corner}_temp_{temp}"
                if key in measured:
                    runs.append((f"{str(temp).replace('-', '−')} °C: ", measured[key]))
            samples = [figure[1] for name, figure in measured.items() if name.startswith(f"{corner}_sample_")]
            text = cell(runs)
            if samples:
                text += f"; {len(samples)} samples {min(samples):.0f} to {max(samples):.0f} CPU each"
            cells.append(text)
        lines.append(f"| `{bench}` | " + " | ".join(cells) + f" | {cpu:.0f} s ({plural(len(measured), 'run')}) |")
    return "\n".join(lines), total


def plural(count, noun):
    return f"{count} {noun}" + "s" * (count != 1)


def fault_times(run):
    """CPU seconds of each planted fault's reruns: {fault: (cpu, runs)}."""
    found = {}
    faults = run / "faults"
    if not faults.is_dir():
        return found
    for fault in sorted(p for p in faults.iterdir() if p.is_dir()):
        measured = [times(p) for p in (fault / "run" / "spec").glob("*/*") if p.is_dir()]
        measured = [figure for figure in measured if figure]
        found[fault.name] = (sum(figure[1] for figure in measured), len(measured))
    return found


def replace(text, marker, body):
    pattern = re.compile(rf"(<!-- {marker}: generated by doc/readme_tables.py -->\n).*?(\n<!-- end {marker} -->)", re.S)
    if not pattern.search(text):
        raise SystemExit(f"the README has no '{marker}' markers")
    return pattern.sub(lambda match: match.group(1) + body + match.group(2), text)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    run, commit = Path(sys.argv[1]), sys.argv[2]
    readme = Path(sys.argv[3]) if len(sys.argv) == 4 else ROOT / "README.md"
    bench_table, total = times_table(run)
    faults = fault_times(run)
    fault_lines = "".join(f"\nThe `{name}` fault: {plural(count, 'finished rerun')}, {cpu:.0f} CPU seconds."
                          for name, (cpu, count) in faults.items())
    summary = (f"The rows' runs in the CI run of {commit} add up to {total:.0f} CPU seconds, "
               f"{total / 480:.0f} minutes of 8 cores at perfect packing.{fault_lines}")
    text = readme.read_text()
    text = replace(text, "results", f"Figures from the CI run of {commit}.\n\n" + results_table(run))
    text = replace(text, "bench times", bench_table + "\n\n" + summary)
    readme.write_text(text)


if __name__ == "__main__":
    main()
