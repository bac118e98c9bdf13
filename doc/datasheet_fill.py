"""Writes doc/datasheet.md from doc/datasheet.tmpl.md, filling its tables from the logs of the runs it names.

Usage: datasheet_fill.py RUN_SPEC_FOLDER OUTPUT TEMPLATE BANK_SPEC_FOLDER COMMIT, where each folder holds
BENCH/CORNER/command.log or run.log as signoff writes them and COMMIT names the run's commit. Missing figures
print as n/a.
"""
import csv, re, sys, tomllib
from pathlib import Path
RUN = Path(sys.argv[1])
out = Path(sys.argv[2])
CORNERS = ("tt", "ss", "ff", "cold")
ENDS = tuple((corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 125))

def figs(run, bench, corner):
    d = run / bench / corner
    for name in ("command.log", "run.log"):
        p = d / name
        if p.is_file():
            return {k: float(v) for k, v in re.findall(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", p.read_text(), re.M)}
    return {}

BANKRUN = Path(sys.argv[4])
COMMIT = sys.argv[5]
F = {(b, c): figs(RUN, b, c) for b in ("vco", "bandswitch", "bankseq", "pump", "model", "loop", "outgate") for c in CORNERS}
F.update({(b, "tt"): figs(RUN, b, "tt") for b in ("logic", "flow")})
F.update({("bank_ac", c): figs(BANKRUN, "bank_ac", c) for c in ("tt", "ss", "ff")})
F.update({(b, f"{c}_temp_{t}"): figs(RUN, b, f"{c}_temp_{t}") for b in ("startup", "stress", "outbuf", "pfdcp") for c, t in ENDS})

def v(b, c, k, fmt):
    x = F[(b, c)].get(k)
    return "n/a" if x is None else format(x, fmt)

RUNS = {
    "flow": "`flow` bench in the CI run of {COMMIT}, routed netlist with its extracted parasitics.",
    "vco": "`vco` bench in the CI run of {COMMIT}, extracted bank, the other blocks schematic.",
    "pump": "`pump` bench in the CI run of {COMMIT}, extracted bank, the other blocks schematic.",
    "model": "`model` bench in the CI run of {COMMIT}, extracted bank, the other blocks schematic.",
    "bandswitch": "`bandswitch` bench in the CI run of {COMMIT}, extracted bank, the other blocks schematic.",
    "bankseq": "`bankseq` deck in the CI run of {COMMIT}, extracted bank.",
    "loop": "`loop` bench in the CI run of {COMMIT}, extracted bank, the other blocks schematic.",
    "bank_ac": "`bank_ac` bench in the CI run of {COMMIT} (`signoff run signoff/bank.toml`), extraction of the drawn bank.",
    "outgate": "`outgate` bench in the CI run of {COMMIT}, extracted bank, the other blocks schematic.",
    "ends": "`startup`, `stress`, `outbuf` and `pfdcp` decks in the CI run of {COMMIT}, extracted bank, the other blocks schematic.",
}

def table(rows, bench, title, corners=CORNERS):
    lines = [f"| {title} | " + " | ".join(corners) + " | Limit |", "|---" * (len(corners) + 2) + "|"]
    for label, key, fmt, limit in rows:
        lines.append(f"| {label} | " + " | ".join(v(bench, c, key, fmt) for c in corners) + f" | {limit} |")
    return "\n".join(lines) + "\n\nRun: " + RUNS[bench].format(COMMIT=COMMIT)

vco = table([
    ("band 15 at 0.4 V, `f_low_ghz` (GHz)", "f_low_ghz", ".4f", "≤ 3.90"),
    ("band 0 at vdd − 0.4 V, `f_high_ghz` (GHz)", "f_high_ghz", ".4f", "≥ 4.10"),
    ("smallest overlap of adjacent bands, `overlap_mhz`", "overlap_mhz", ".1f", "≥ 1"),
    ("band nearest 4 GHz at `vmid`", "band_nearest", ".0f", ""),
    ("landing error, `landing_mhz`", "landing_mhz", ".1f", "≤ 36"),
    ("reach about `vmid`, `reach_mhz`", "reach_mhz", ".1f", "≥ 66"),
    ("Kvco spread over the window, `kvco_spread_pct`", "kvco_spread_pct", ".1f", "≤ 12"),
    ("Kvco at the lock point, worst of the three below, `kvco_mhz_v`", "kvco_mhz_v", ".1f", "144.3 to 183.7 (project row)"),
    ("Kvco at the lock point at the corner's temperature (MHz/V)", "kvco_own_mhz_v", ".1f", ""),
    ("Kvco at the lock point of the held band at −40 °C (MHz/V)", "kvco_cold_mhz_v", ".1f", ""),
    ("Kvco at the lock point of the held band at 125 °C (MHz/V)", "kvco_hot_mhz_v", ".1f", ""),
    ("drift of that band, −40 to 125 °C, `drift_mhz`", "drift_mhz", ".1f", "≤ 30 (project row)"),
    ("upward reach at 125 °C (MHz)", "reach_up_hot_mhz", ".1f", "≥ landing + drift"),
    ("downward reach at −40 °C (MHz)", "reach_down_cold_mhz", ".1f", "≥ landing + drift"),
    ("smallest amplitude over the bands (V)", "amp_min_v", ".3f", "1.0 to 1.6 (plan)"),
    ("largest amplitude (V)", "amp_max_v", ".3f", ""),
    ("bench time (s)", "bench_seconds", ".0f", ""),
    ("CPU time (s)", "cpu_seconds", ".0f", ""),
], "vco", "Figure")
bsw = table([
    ("smallest amplitude, sequenced, `amp_ratio_pct` (%)", "amp_ratio_pct", ".1f", "≥ 80 (project row)"),
    ("settling after the gate word, sequenced, `settle_ns`", "settle_ns", ".1f", "≤ 960 (project row)"),
    ("largest device voltage, `peak_v` (V)", "peak_v", ".3f", "≤ 1.95 (project row)"),
    ("largest junction forward bias, `forward_v` (V)", "forward_v", ".3f", "≤ 0.3 (project row)"),
    ("smallest amplitude, MSB turning on (%)", "amp_ratio_msb_on_pct", ".1f", ""),
    ("smallest amplitude, MSB turning off (%)", "amp_ratio_msb_off_pct", ".1f", ""),
    ("settling, MSB turning on (ns)", "settle_msb_on_ns", ".1f", ""),
    ("settling, MSB turning off (ns)", "settle_msb_off_ns", ".1f", ""),
    ("bench time (s)", "bench_seconds", ".0f", ""),
    ("CPU time (s)", "cpu_seconds", ".0f", ""),
], "bandswitch", "Figure")
bankseq = table([
    ("largest device voltage, every cell on and off, `peak_v` (V)", "peak_v", ".3f", "≤ 1.95 (project row)"),
    ("largest junction forward bias, `forward_v` (V)", "forward_v", ".3f", "≤ 0.3 (project row)"),
    ("bench time (s)", "bench_seconds", ".0f", ""),
    ("CPU time (s)", "cpu_seconds", ".0f", ""),
], "bankseq", "Figure")
pump = table([
    ("static phase error, worst of three voltages, `phase_error_ps`", "phase_error_ps", ".1f", "≤ 80"),
    ("zero-charge offset at 0.4 V (ps)", "phase_error_ps_low", ".1f", ""),
    ("at `vmid` (ps)", "phase_error_ps_vmid", ".1f", ""),
    ("at vdd − 0.4 V (ps)", "phase_error_ps_high", ".1f", ""),
    ("reference spur, `spur_dbc`", "spur_dbc", ".1f", "≤ −42"),
    ("small-signal gain at `vmid`, `gain_fc_ps` (fC/ps)", "gain_fc_ps", ".3f", ""),
    ("Kvco measured by this bench (MHz/V)", "kvco_mhz_v", ".1f", ""),
    ("bench time (s)", "bench_seconds", ".0f", ""),
    ("CPU time (s)", "cpu_seconds", ".0f", ""),
], "pump", "Figure")
def sample_table(run, corners=CORNERS, levels=(("0.4 V", "low"), ("`vmid`", "vmid"), ("vdd − 0.4 V", "high"))):
    """Zero-charge offsets of the pump bench's mismatch samples: mean, sigma and the worst magnitude at each level."""
    lines = ["| Corner | Samples | " + " | ".join(f"{label}: mean, sigma, worst" for label, _ in levels) + " |",
             "|---" * (len(levels) + 2) + "|"]
    for corner in corners:
        found = [figs(run, "pump", folder.name) for folder in sorted((run / "pump").glob(f"{corner}_sample_*"))]
        cells = []
        for _, key in levels:
            values = [f[f"phase_error_ps_{key}"] for f in found if f"phase_error_ps_{key}" in f]
            if len(values) != len(found) or len(values) < 2:
                cells.append("n/a")
                continue
            mean = sum(values) / len(values)
            sigma = (sum((x - mean) ** 2 for x in values) / (len(values) - 1)) ** 0.5
            cells.append(f"{mean:.1f}, {sigma:.1f}, {max(abs(x) for x in values):.1f}")
        lines.append(f"| {corner} | {len(found)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n\nRun: " + RUNS["pump"].format(COMMIT=COMMIT) + " Figures in ps, sigma over the samples."

pump_samples = sample_table(RUN)
model = table([
    ("lock from preset codes, search included, `lock_time_us`", "lock_time_us", ".2f", "≤ 30"),
    ("bandwidth, `bandwidth_mhz`", "bandwidth_mhz", ".3f", "1.5 to 2.5"),
    ("phase margin, `phase_margin_deg`", "phase_margin_deg", ".1f", "≥ 55"),
    ("integrated jitter 10 kHz to 40 MHz, `jitter_ps` (estimate)", "jitter_ps", ".3f", "≤ 1.5 (stretch 1.2)"),
    ("share: tail current through the amplitude (%)", "share_tail_amplitude_pct", ".1f", ""),
    ("share: pump (%)", "share_pump_pct", ".1f", ""),
    ("share: oscillator devices (%)", "share_oscillator_pct", ".1f", ""),
    ("share: filter resistors (%)", "share_filter_resistors_pct", ".2f", ""),
    ("lock `vctrl` (V)", "vctrl_lock_v", ".3f", ""),
    ("Kvco where `vctrl` lands (MHz/V)", "kvco_mhz_v", ".1f", ""),
    ("pump gain (µA)", "icp_ua", ".1f", ""),
    ("varactor load on `vctrl` (pF)", "varactor_load_pf", ".3f", ""),
    ("bench time (s)", "bench_seconds", ".0f", ""),
    ("CPU time (s)", "cpu_seconds", ".0f", ""),
], "model", "Figure")
loop = table([
    ("settling after a 1 ns step, `settle_us`", "settle_us", ".3f", "≤ 5"),
    ("largest deviation from 32 cycles, `count_error`", "count_error", ".0f", "0"),
    ("share of a 50 ps offset removed, `correction_pct`", "correction_pct", ".1f", "≥ 5"),
    ("supply power in lock, `power_mw`", "power_mw", ".2f", "≤ 36 at tt"),
    ("model against both runs, `model_error_pct`", "model_error_pct", ".2f", "≤ 20"),
    ("band used", "band", ".0f", ""),
    ("lock `vctrl` (V)", "vctrl_lock_v", ".3f", ""),
    ("bench time (s)", "bench_seconds", ".0f", ""),
    ("CPU time (s)", "cpu_seconds", ".0f", ""),
], "loop", "Figure")
bank = table([
    ("smallest Q over the 16 codes, `q_min`", "q_min", ".1f", "≥ 25 (`bank_q`)"),
    ("band 0, all cells off (fF, differential)", "c_band0_ff", ".1f", ""),
    ("band 15, all cells on (fF)", "c_band15_ff", ".1f", ""),
    ("step of bit 0, `cstep_b0_ff` (fF)", "cstep_b0_ff", ".1f", ""),
    ("step of bit 1 (fF)", "cstep_b1_ff", ".1f", ""),
    ("step of bit 2 (fF)", "cstep_b2_ff", ".1f", ""),
    ("step of bit 3 (fF)", "cstep_b3_ff", ".1f", ""),
], "bank_ac", "Figure", corners=("tt", "ss", "ff"))
outgate = table([
    ("reference cycles from the first missing edge to `ref_lost`, `flag_cycles`", "flag_cycles", ".2f", "≤ 8 (`missing_reference`)"),
    ("fall of `vctrl` from the last reference edge to the flag, `droop_mv`", "droop_mv", ".1f", "≤ 20 (`holdover_droop`)"),
    ("lowest `vctrl` between them, below its level in lock (mV)", "droop_peak_mv", ".1f", ""),
    ("narrowest `clk_out` high or low time, `min_pulse_pct` (% of 250 ps)", "min_pulse_pct", ".2f", "≥ 40 (`output_pulse`)"),
    ("band used", "band", ".0f", ""),
    ("lock `vctrl` (V)", "vctrl_lock_v", ".3f", ""),
    ("bench time (s)", "bench_seconds", ".0f", ""),
    ("CPU time (s)", "cpu_seconds", ".0f", ""),
], "outgate", "Figure")
def rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(Path(name))
    return found + data.get("spec", [])

def values(folder):
    """Figures of a sign-off run's spec/values.csv by row and corner; samples keep their worst per corner."""
    path = folder / "values.csv"
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner, _, sample = record["where"].partition(" sample ")
            found.setdefault((record["row"], corner), []).append((float(record["value"]), sample))
    return found

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")

def worst(row, figures):
    """The figure that comes closest to the row's limit; for samples, the worst sample with its number."""
    pick = max if "max" in row and "min" not in row else min
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        pick = lambda items, key: max(items, key=lambda item: abs(key(item) - middle))
    value, sample = pick(figures, key=lambda item: item[0])
    text = f"{value:.4g}"
    return f"{text} (sample {sample}, worst of {len(figures)})" if sample else text

def at_corner(found, name, corner):
    """Figures of a row at a corner, from the corner's own run or from its temperature-end runs."""
    return found.get((name, corner)) or [item for (row, where), items in found.items()
                                         if row == name and where.startswith(corner + " temp=") for item in items]

def summary(configs):
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " | Limit | Run |", "|---" * (len(CORNERS) + 4) + "|"]
    for config, folder in configs:
        found = values(folder)
        for row in rows(config):
            cells = []
            for corner in CORNERS:
                figures = at_corner(found, row["name"], corner)
                if figures:
                    cells.append(worst(row, figures) + (" (−40 and 125 °C)" if "at" in row else ""))
                elif corner in row.get("corners", CORNERS):
                    cells.append("not measured")
                else:
                    cells.append("·")
            bench = row["figure"].split(".")[0]
            lines.append(f"| `{row['name']}` | {row.get('unit', '')} | " + " | ".join(cells)
                         + f" | {limit_text(row)} | {SUMMARY_RUNS.get(bench, bench + ' bench')} |")
    return "\n".join(lines)

def ends_table(config, folder):
    """Rows that run at both temperature ends of tt, ss and ff, one column for each end."""
    found = values(folder)
    heads = [f"{corner} {temp:+d} °C".replace("-", "−") for corner, temp in ENDS]
    lines = ["| Row | Unit | " + " | ".join(heads) + " | Limit |", "|---" * (len(ENDS) + 3) + "|"]
    for row in rows(config):
        if "at" not in row:
            continue
        cells = []
        for corner, temp in ENDS:
            figures = found.get((row["name"], f"{corner} temp={temp}"))
            cells.append(worst(row, figures) if figures else "not measured")
        lines.append(f"| `{row['name']}` | {row.get('unit', '')} | " + " | ".join(cells) + f" | {limit_text(row)} |")
    return "\n".join(lines) + "\n\nRun: " + RUNS["ends"].format(COMMIT=COMMIT)

SUMMARY_RUNS = {
    "flow": "`flow` bench in the CI run of {COMMIT}, routed netlist with its extracted parasitics.",
    "vco": "vco bench, extracted bank", "bandswitch": "bandswitch bench, extracted bank",
    "pump": "pump bench, extracted bank", "model": "model bench (model on simulated blocks)",
    "loop": "loop bench, extracted bank", "outgate": "outgate bench, extracted bank, RTL",
    "logic": "logic bench (RTL)", "flow": "flow bench (routed netlist)", "bank_ac": "bank_ac bench, extraction",
    "startup": "startup deck, extracted bank", "stress": "stress deck, extracted bank",
    "outbuf": "outbuf deck, extracted bank", "pfdcp": "pfdcp deck, extracted bank",
    "duty": "duty bench (not built)",
}
ROOT = Path(__file__).resolve().parent.parent
summary_table = summary([(ROOT / "signoff/arbona.toml", RUN), (ROOT / "signoff/bank.toml", BANKRUN)])
ends = ends_table(ROOT / "signoff/arbona.toml", RUN)

def single(bench, rows, run):
    """A table of a bench that runs at one corner."""
    lines = ["| Figure | Value | Limit |", "|---|---|---|"]
    lines += [f"| {label} | {v(bench, 'tt', key, fmt)} | {limit} |" for label, key, fmt, limit in rows]
    return "\n".join(lines) + "\n\nRun: " + run

flow = single("flow", [
    ("worst setup slack, slow and fast corners, 5 % derate (ns)", "setup_slack_ns", ".3f", "≥ 0 (`logic_setup_slack`)"),
    ("worst hold slack, slow and fast corners, 5 % derate (ns)", "hold_slack_ns", ".3f", "≥ 0 (`logic_hold_slack`)"),
    ("routing and DRC violations after detailed routing", "route_violations", ".0f", "0 (`logic_route`)"),
    ("derate applied in the flow's timing (%)", "derate_pct", ".0f", "≥ 5 (`logic_derate`)"),
    ("bench time (s)", "bench_seconds", ".0f", ""),
    ("CPU time (s)", "cpu_seconds", ".0f", ""),
], RUNS["flow"].format(COMMIT=COMMIT))
logic = single("logic", [
    ("cases run", "cases", ".0f", ""),
    ("failed checks (`failures`)", "failures", ".0f", "0 (`logic_bench`)"),
    ("outputs unknown after reset (`reset_unknowns`)", "reset_unknowns", ".0f", "0 (`logic_reset`)"),
    ("lock time of the start-up case on the tt band curves (µs)", "startup_tt_lock_us", ".2f", ""),
    ("on the ss band curves (µs)", "startup_ss_lock_us", ".2f", ""),
    ("on the ff band curves (µs)", "startup_ff_lock_us", ".2f", ""),
    ("bench time (s)", "bench_seconds", ".0f", ""),
    ("CPU time (s)", "cpu_seconds", ".0f", ""),
], f"`logic` bench in the CI run of {COMMIT} (RTL in Icarus, no corners).")
refj = "/".join(v("model", c, "reference_jitter_ps", ".3f") for c in CORNERS)
t = Path(sys.argv[3]).read_text()
for key, val in (("VCO_TABLE", vco), ("BANDSWITCH_TABLE", bsw), ("BANKSEQ_TABLE", bankseq), ("PUMP_TABLE", pump), ("PUMP_SAMPLES", pump_samples), ("MODEL_TABLE", model), ("LOOP_TABLE", loop), ("BANK_TABLE", bank), ("OUTGATE_TABLE", outgate), ("SUMMARY_TABLE", summary_table), ("ENDS_TABLE", ends), ("FLOW_TABLE", flow), ("LOGIC_TABLE", logic), ("CIRUN", COMMIT), ("REFJ", refj)):
    t = t.replace(key, val)
out.write_text(t)
for (bench, corner), found in F.items():
    if not found:
        print(f"no figures read for {bench} at {corner}", file=sys.stderr)
