"""The flow bench: the controller through the stock OpenROAD flow, figures from its reports."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "sky130hd"
DESIGN = "arbona_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATE_TYPES = ("cell_delay", "net_delay")


class FlowBenchError(RuntimeError):
    """The flow failed, or one of its reports is missing or could not be read."""


def folders(work):
    """(reports, logs, results) of the run in work."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    work = Path(work)
    return work / "reports" / tail, work / "logs" / tail, work / "results" / tail


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowBenchError(f"missing report {path}")
    return path.read_text()


def parse_corner_slack(text):
    """{(corner, 'max' or 'min'): worst slack in ns over every path group} from 6_corner_slack.rpt."""
    tables = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        header = re.fullmatch(r"Corner: (\S+), path delay (max|min)", line.strip())
        if header:
            current = (header.group(1), header.group(2))
            if current in tables:
                raise FlowBenchError(f"line {number}: {current[0]} {current[1]} is reported twice")
            tables[current] = []
        elif not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        elif current is None:
            raise FlowBenchError(f"line {number}: a slack before any corner: {line!r}")
        else:
            try:
                slack = float(words[-1])
            except ValueError:
                slack = math.nan
            if len(words) < 2 or not math.isfinite(slack):
                raise FlowBenchError(f"line {number}: not a path group and its slack: {line!r}")
            tables[current].append(slack)

    worst = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            slacks = tables.get((corner, delay))
            if not slacks:
                raise FlowBenchError(f"no {delay} slack at corner {corner}")
            worst[(corner, delay)] = min(slacks)
    return worst


def worst_slack(worst, delay):
    """Worst slack in ns over the corners, for 'max' (setup) or 'min' (hold)."""
    return min(worst[(corner, delay)] for corner in CORNERS)


def parse_route_log(text):
    """Violations after the last iteration of the detailed router, from its log."""
    end = text.rfind("[INFO DRT-0198] Complete detail routing.")
    if end < 0:
        raise FlowBenchError("the detailed-routing log does not show the router finishing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text[:end])
    if not counts:
        raise FlowBenchError("the detailed-routing log has no violation count")
    return int(counts[-1])


def parse_drc_report(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowBenchError(f"DRC report line {number} is not part of a violation: {line!r}")
    return count


def parse_derate(text):
    """Smallest early or late derate, in percent, on cell and net delays in a written SDC."""
    factors = {(kind, side): [] for kind in DERATE_TYPES for side in ("early", "late")}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay")]
        try:
            factor = float(values[0]) if len(values) == 1 else math.nan
        except ValueError:
            factor = math.nan
        if len(sides) != 1 or len(flags) != len(sides) + len(kinds) or not math.isfinite(factor):
            raise FlowBenchError(f"SDC line {number} is not a derate that this bench reads: {line!r}")
        for kind in kinds or DERATE_TYPES:
            factors[(kind, sides[0])].append(factor)

    margins = []
    for (kind, side), values in factors.items():
        if not values:
            raise FlowBenchError(f"the SDC sets no {side} derate on {kind.replace('_', ' ')}s")
        margins.append(1 - values[-1] if side == "early" else values[-1] - 1)
    return round(100 * min(margins), 3)


def figures(work):
    """Every figure of the bench from a finished run in work."""
    reports, logs, results = folders(work)
    worst = parse_corner_slack(read(reports / "6_corner_slack.rpt"))
    logged = parse_route_log(read(logs / "5_2_route.log"))
    listed = parse_drc_report(read(reports / "5_route_drc.rpt"))
    return {
        "setup_slack_ns": worst_slack(worst, "max"),
        "hold_slack_ns": worst_slack(worst, "min"),
        "route_violations": max(logged, listed),
        "derate_pct": parse_derate(read(results / "6_final.sdc")),
    }


def run_flow(work):
    """Run the stock flow from scratch into work; its output goes to work/flow.log."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    with log.open("w") as output:
        done = subprocess.run([str(SCRIPT), str(work)], stdout=output, stderr=subprocess.STDOUT,
                              cwd=ROOT, check=False)
    if done.returncode != 0:
        raise FlowBenchError(f"the flow stopped with exit code {done.returncode}, see {log}")


def main(argv=None):
    """Run the flow and print its figures; with a folder, read a finished run there instead."""
    start = time.monotonic()
    arguments = list(sys.argv[1:] if argv is None else argv)
    complete = True
    try:
        if arguments:
            work = Path(arguments[0])
        else:
            work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow") / "orfs"
            run_flow(work)
        values = figures(work)
    except (FlowBenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        complete = False
    else:
        print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
        print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
        print(f"route_violations = {values['route_violations']}")
        print(f"derate_pct = {values['derate_pct']:g}")
    spice.print_times(start)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
