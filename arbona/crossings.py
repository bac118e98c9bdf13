"""Crossings: each block's shortest bench once at the corner crossings, and their table."""

import argparse
import datetime
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "work" / "crossings"
RECORD = ROOT / "doc" / "records" / "crossings.md"
SLOTS = 3


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    temp: float
    vdd: float
    passives: str
    words: str


CROSSINGS = [
    Crossing("ss_cold", "ss", -40, 1.71, "high", "ss, -40 C, 1.71 V, res and cap high"),
    Crossing("ff_hot_low", "ff", 125, 1.71, "low", "ff, 125 C, 1.71 V, res and cap low"),
    Crossing("tt_rc_high", "tt", 27, 1.8, "high", "tt, 27 C, 1.8 V, res and cap high"),
    Crossing("tt_rc_low", "tt", 27, 1.8, "low", "tt, 27 C, 1.8 V, res and cap low"),
    Crossing("tt_cold_low", "tt", -40, 1.71, "", "tt, -40 C, 1.71 V, typical res and cap"),
    Crossing("ff_hot_high", "ff", 125, 1.89, "low", "ff, 125 C, 1.89 V, res and cap low"),
]


@dataclass(frozen=True)
class Limit:
    figure: str
    low: float = -math.inf
    high: float = math.inf
    magnitude: bool = False
    unit: str = ""
    source: str = ""

    def words(self):
        unit = f" {self.unit}" * bool(self.unit)
        if self.low == self.high:
            return f"exactly {self.low:g}{unit}"
        if self.high == math.inf:
            return f"at least {self.low:g}{unit}"
        if self.low == -math.inf:
            return f"at most {self.high:g}{unit}" + " (magnitude)" * self.magnitude
        return f"{self.low:g} to {self.high:g}{unit}"

    def judge(self, value):
        if value is None or math.isnan(value):
            return False
        value = abs(value) if self.magnitude else value
        return self.low <= value <= self.high


@dataclass(frozen=True)
class Bench:
    name: str
    config: str
    blocks: str
    why: str
    limits: list = field(default_factory=list)
    recorded: list = field(default_factory=list)


ARCH = "block key figure"
BENCHES = [
    Bench(
        "vco", "signoff/arbona.toml", "coil, vco_core, varactor, bank",
        "the only oscillator bench whose figures are the locked rows (the band deck reads about 20 MHz high)",
        [Limit("amp_min_v", low=1.0, unit="V", source=ARCH),
         Limit("amp_max_v", high=1.6, unit="V", source=ARCH),
         Limit("reach_up_hot_mhz", low=66, unit="MHz", source=ARCH),
         Limit("reach_down_cold_mhz", low=66, unit="MHz", source=ARCH)],
        ["band_nearest", "vctrl_4g_v", "amp_step_mv", "runs"]),
    Bench(
        "divider", "signoff/arbona.toml", "div2_cml, cml2cmos, tspc_div2",
        "the only bench of the divider chain on its own",
        [Limit("ratio_fb", 32, 32, source=ARCH),
         Limit("ratio_div", 64, 64, source=ARCH),
         Limit("duty_c2c_pct", 45, 55, unit="%", source=ARCH),
         Limit("f_max_tspc_ghz", low=2.7, unit="GHz", source=ARCH)],
        ["f_tank_ghz", "f_fb_mhz", "delay_fb_ns"]),
    Bench(
        "pfdcp", "signoff/arbona.toml", "pfd, cp, loop_filter, bias",
        "the block deck of the pump path, far shorter than the pump command bench",
        [Limit("cal_err_mv", high=5, unit="mV", source="row cal_error")],
        ["cal_vctrl_err_mv_vlo", "cal_vctrl_err_mv_vhi", "cal_vctrl_err_mv_vmid_from_vhi"]),
    Bench(
        "outbuf", "signoff/arbona.toml", "out_buf, out_gate",
        "the output path alone, without the loop and the RTL of the outgate bench",
        [Limit("duty_buf_pct", 45, 55, unit="%", source=ARCH),
         Limit("duty_pct", 45, 55, unit="%", source=ARCH),
         Limit("rise_ps", high=60, unit="ps", source=ARCH),
         Limit("fall_ps", high=60, unit="ps", source=ARCH)],
        ["f_clk_ghz", "p_out_mw"]),
    Bench(
        "bank_ac", "signoff/bank.toml", "bank (drawn, extracted)",
        "the drawn bank's own bench",
        [],
        ["c_band0_ff", "c_band15_ff", "cstep_b0_ff"]),
]

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
ROW = re.compile(r"^row (\S+), ([a-z ]+?): (.*)$")
SUMMARY = re.compile(r"^[\w.]+=\S+(, [\w.]+=\S+)*( and \d+ more)?$")
ROW_VALUE = re.compile(r"^(\S+)(?: [^(]*)? \((.*)\) at (\S+)")


def parse_figures(text):
    """Figures printed as 'name = number'; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            figures[match.group(1)] = math.nan
    return figures


def parse_rows(text):
    """signoff's row verdicts, name to (status, value, limit words)."""
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        name, status, rest = match.groups()
        value = ROW_VALUE.match(rest)
        rows[name] = (status, float(value.group(1)) if value else math.nan, value.group(2) if value else rest)
    return rows


def row_figures(config):
    """Row name to figure name for the rows of one configuration and its includes."""
    found, queue = {}, [config]
    while queue:
        data = tomllib.loads((ROOT / queue.pop()).read_text())
        queue += [data["include"]] if "include" in data else []
        for row in data.get("spec", []):
            found[row["name"]] = row["figure"].split(".", 1)[1]
    return found


@dataclass
class Line:
    bench: str
    crossing: str
    figure: str
    value: float
    limit: str
    verdict: str
    source: str


def judge(bench, crossing, figures, rows, row_names, fault=""):
    """Table lines of one run. A run with a fault, or a judged figure it did not print, fails."""
    lines = []
    if fault:
        lines.append(Line(bench.name, crossing.name, "run", math.nan, "completes", "fail", fault))
    if not figures and not fault:
        lines.append(Line(bench.name, crossing.name, "run", math.nan, "completes", "fail", "printed no figure"))

    for row, (status, value, words) in sorted(rows.items()):
        figure = row_names.get(row, row)
        verdict = {"met": "pass", "missed": "miss"}.get(status.split(" on the")[0], "fail")
        if verdict == "fail":
            lines.append(Line(bench.name, crossing.name, figure, math.nan, "", verdict, f"row {row}, {status}"))
            continue
        lines.append(Line(bench.name, crossing.name, figure, figures.get(figure, value), words, verdict, f"row {row}"))

    # A voided run can still have printed a figure or two, which are not taken. A figure that a
    # row has judged above is not judged again against the block table.
    judged = {line.figure for line in lines}
    for limit in bench.limits:
        if limit.figure in judged:
            continue
        value = None if fault else figures.get(limit.figure)
        if fault:
            lines.append(Line(bench.name, crossing.name, limit.figure, math.nan, limit.words(), "fail", "run failed"))
            continue
        if value is None:
            if figures:
                lines.append(Line(bench.name, crossing.name, limit.figure, math.nan, limit.words(), "fail", "not printed"))
            continue
        verdict = "pass" if limit.judge(value) else "miss"
        lines.append(Line(bench.name, crossing.name, limit.figure, value, limit.words(), verdict, limit.source))

    for name in [*bench.recorded, "bench_seconds"]:
        if name in figures and not fault:
            lines.append(Line(bench.name, crossing.name, name, figures[name], "", "recorded", ""))
    return lines


def generated_path(config):
    return RUNS / f"{Path(config).stem}_crossings.toml"


def generated_config(config, crossings, patience=1):
    """A configuration that includes the project's and adds the crossings as corners."""
    path = generated_path(config)
    text = [f'include = "{config}"']
    # A longer time-out for a crossing whose bench reruns most of its points is set here, never in the project.
    if patience > 1:
        text.append(f"patience = {patience:g}")
    for crossing in crossings:
        text += ["", "[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.corner}"',
                 f"vdd = {crossing.vdd}", f"temp = {crossing.temp}"]
        if crossing.passives:
            text += [f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"']
    path.write_text("\n".join(text) + "\n")


def command(bench, crossing):
    config = generated_path(bench.config).relative_to(ROOT)
    folder = RUNS / f"{bench.name}.{crossing.name}"
    # A row with temperature ends runs at -40 and 125 C in place of its corner's temperature, so the
    # crossing's own temperature is given again to keep one run at the crossing.
    return ["signoff", "sim", str(config), bench.name, "-j", "1", "--out", str(folder.relative_to(ROOT)),
            "--corner", crossing.name, "--at", f"temp={crossing.temp:g}"], folder


def run(bench, crossing, patience=1):
    argv, folder = command(bench, crossing)
    log = folder.parent / f"{folder.name}.log"
    start = time.monotonic()
    with open(log, "w") as out:
        out.write("$ " + " ".join(argv) + "\n")
        if patience > 1:
            out.write(f"patience = {patience:g}\n")
        out.flush()
        code = subprocess.run(argv, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
        out.write(f"exit {code}, {time.monotonic() - start:.0f} s\n")
    print(f"{bench.name} at {crossing.name}: exit {code}, {time.monotonic() - start:.0f} s", flush=True)


def run_fault(name, text):
    """The fault that signoff printed in place of a run's figures, or an empty string."""
    summaries = [line.split(": ", 1)[1] for line in text.splitlines()
                 if line.startswith(f"{name} ") and ": " in line]
    if not summaries:
        lines = [line for line in text.splitlines()[1:] if line.strip() and not line.startswith("exit ")]
        return "signoff printed no run: " + (lines[-1][:200] if lines else "nothing")
    if SUMMARY.match(summaries[0]):
        return ""
    return summaries[0][:300]


def collect(bench, crossing):
    """Figures, row verdicts and fault of one finished run, from its own folder and log."""
    _, folder = command(bench, crossing)
    log = folder.parent / f"{folder.name}.log"
    if not log.exists():
        return {}, {}, "not run", ""
    text = log.read_text()
    runs = sorted(folder.glob(f"spec/{bench.name}/*/run.log"))
    figures = parse_figures(runs[-1].read_text(errors="replace")) if len(runs) == 1 else {}
    rows = parse_rows(text)
    seconds = re.search(r"^exit (-?\d+), (\d+) s$", text, re.M)
    fault = ""
    if not seconds:
        fault = "run did not finish"
    elif len(runs) != 1:
        fault = f"{len(runs)} ngspice logs found"
    else:
        fault = run_fault(bench.name, text)
    netlist = re.search(r"^Not a sign-off\. ([^;]*);", text, re.M)
    if netlist:
        extracted = any("extracted by Magic" in path.read_text() for path in folder.glob(f"spec/{bench.name}/*/cells.spice"))
        said = netlist.group(1)
        netlist = "extracted" if said.startswith("Extracted") else \
            "schematics" + ", bank extracted" * extracted if said.startswith("Schematic of") else said.lower()
    options = re.search(r"^\$ signoff sim (\S+) \S+ -j 1 --out \S+ (.*)$", text, re.M)
    patience = re.search(r"^patience = (\S+)$", text, re.M)
    words = [f"`{options.group(1)} {options.group(2)}`" if options else "",
             f"patience {patience.group(1)}" if patience else "",
             netlist or "", f"{seconds.group(2)} s" if seconds else ""]
    return figures, rows, fault, "; ".join(word for word in words if word)


def head_commit():
    """Commit of the working tree, read from .git without running git."""
    git = ROOT / ".git"
    head = (git / "HEAD").read_text().strip()
    if not head.startswith("ref: "):
        return head[:7]
    ref = head[5:]
    if (git / ref).exists():
        return (git / ref).read_text().strip()[:7]
    for line in (git / "packed-refs").read_text().splitlines():
        if line.endswith(" " + ref):
            return line[:7]
    return "unknown"


def number(value):
    return "" if value is None or math.isnan(value) else f"{value:.5g}"


def write_table(lines, runs, path=RECORD):
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    text = [f"Generated by arbona/crossings.py at commit {head_commit()} on {today}, not edited by hand.",
            "", "# Corner crossings", "",
            "Each block's shortest bench, run once at each crossing with `python3 -m arbona.crossings`.",
            "Figures that a locked row reads are judged by signoff and carry the row's name. The others are",
            "judged against the key figures of the architecture's block table, and a few are recorded without a limit.",
            "A run that stops or prints nothing counts as a failure.", "",
            "| Crossing | Process, temperature, supply, passives |", "|---|---|"]
    text += [f"| {crossing.name} | {crossing.words} |" for crossing in CROSSINGS]
    text += ["", "| Bench | Blocks | Chosen because |", "|---|---|---|"]
    text += [f"| {bench.name} | {bench.blocks} | {bench.why} |" for bench in BENCHES]
    text += ["", "| Bench | Crossing | Run (configuration and corner, netlists, wall time) |", "|---|---|---|"]
    text += [f"| {bench} | {crossing} | {words} |" for (bench, crossing), words in runs.items()]
    text += ["", "| Bench | Crossing | Figure | Value | Limit | Result | Limit from |", "|---|---|---|---|---|---|---|"]
    text += [f"| {line.bench} | {line.crossing} | {line.figure} | {number(line.value)} | {line.limit} | "
             f"{line.verdict} | {line.source} |" for line in lines]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=[bench.name for bench in BENCHES],
                        help="this bench only (repeat for more)")
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS],
                        help="this crossing only (repeat for more)")
    parser.add_argument("--collect", action="store_true", help="write the table from the runs already in the folder")
    parser.add_argument("--jobs", type=int, default=SLOTS, help="ngspice runs at once")
    parser.add_argument("--patience", type=float, default=1, help="multiplies every time-out of signoff")
    args = parser.parse_args(argv)
    benches = [bench for bench in BENCHES if not args.bench or bench.name in args.bench]
    crossings = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
    RUNS.mkdir(parents=True, exist_ok=True)

    # The vco runs are queued first because they are the longest.
    jobs = [(bench, crossing) for bench in benches for crossing in crossings]
    if not args.collect:
        for config in dict.fromkeys(bench.config for bench in benches):
            generated_config(config, CROSSINGS, args.patience)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda job: run(*job, args.patience), jobs))

    lines, runs = [], {}
    for bench in BENCHES:
        row_names = row_figures(bench.config)
        for crossing in CROSSINGS:
            figures, rows, fault, words = collect(bench, crossing)
            runs[bench.name, crossing.name] = words or fault
            lines += judge(bench, crossing, figures, rows, row_names, fault)
    write_table(lines, runs)
    failed = [line for line in lines if line.verdict in ("fail", "miss")]
    print(f"{len(lines)} lines, {len(failed)} failed or missed; table in {RECORD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
