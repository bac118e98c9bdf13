"""The logic bench: the controller RTL in Icarus through cocotb, around the event-driven loop."""

import dataclasses
import importlib
import json
import os
import shutil
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

from . import spice

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
HARNESS = ROOT / "tests" / "logic"
TOP = "arbona_ctrl"
CASE_MODULE = "cases"
LOCK_MODULE = "lock"
LOCK_TRACE = "lock_trace.txt"
TUNING_POINTS = 37


class LogicBenchError(RuntimeError):
    """The RTL could not be built or simulated, or gave no result."""


class NoLock(LogicBenchError):
    """The lock run ran to its end and the controller never declared lock."""


def _runner():
    for path in (str(ROOT), str(HARNESS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(build_dir):
    """Compile rtl/*.sv with arbona_ctrl on top into build_dir."""
    sources = sorted(RTL.glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise LogicBenchError(f"no {TOP}.sv in {RTL}")
    runner = _runner()
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ns", "1ps"), log_file=build_dir / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise LogicBenchError(f"Icarus could not build the RTL, see {build_dir / 'build.log'}") from error
    return runner


def simulate(runner, build_dir, module, testcase=None, environment=None):
    """Run cocotb tests; (names of the tests run, names of those that failed, result lines)."""
    build_dir = Path(build_dir)
    results = build_dir / f"{module}.jsonl"
    xml = build_dir / f"{module}.xml"
    for stale in (results, xml):
        if stale.exists():
            stale.unlink()
    extra = {"LOGIC_RESULTS": str(results)}
    extra.update(environment or {})
    for name in extra:
        os.environ.pop(name, None)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                    testcase=testcase, extra_env=extra, results_xml=str(xml),
                    log_file=build_dir / f"{module}.log", seed=1)
    except (RuntimeError, SystemExit):
        pass
    ran, failed = [], []
    if xml.is_file():
        for case in ElementTree.parse(xml).getroot().iter("testcase"):
            name = case.get("name")
            ran.append(name)
            if case.find("failure") is not None or case.find("error") is not None:
                failed.append(name)
    lines = []
    if results.is_file():
        lines = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    return ran, failed, lines


def case_names():
    """Every case that the case module registers, in its order."""
    _runner()
    module = importlib.import_module(CASE_MODULE)
    return list(module.CASE_NAMES)


def tally(expected, ran, failed, lines):
    """Failed checks of every case; a case that did not report, or failed outside its checks, counts one."""
    reports = {line["case"]: line for line in lines}
    failures, listing = 0, []
    for name in expected:
        report = reports.get(name)
        if report is None:
            failures += 1
            why = "did not run" if name not in ran else "ended before its checks were counted"
            listing.append((name, [why]))
        elif report["failures"]:
            failures += report["failures"]
            listing.append((name, report["failed"]))
        elif name in failed:
            failures += 1
            listing.append((name, ["failed outside its checks"]))
    return failures, listing


def params_to_json(params):
    """LoopParams as plain JSON, a callable tuning sampled between the rails."""
    values = dataclasses.asdict(params)
    if callable(params.tuning):
        volts = np.linspace(0.0, params.vdd, TUNING_POINTS) - params.vmid
        values["tuning"] = [(float(v), float(params.tuning(float(v)))) for v in volts]
    values["bands"] = list(params.bands)
    values["tuning"] = [list(point) for point in values["tuning"]]
    return values


def run_lock(params, phase=1e-9, limit=60e-6, work_dir=None):
    """Lock time (s) of the RTL from reset, band search included, against the loop model.

    The oscillator starts at the reset preset (band 8, vctrl at vmid) with the first
    feedback edge `phase` after the first reference edge. Raises LogicBenchError if the
    controller has not locked within `limit`. The run writes its trace, one line a reference
    cycle, to lock_trace.txt in the work folder.
    """
    work = Path(work_dir).resolve() if work_dir else Path(tempfile.mkdtemp(prefix="arbona-lock-"))
    runner = build(work)
    request = work / "lock_request.json"
    request.write_text(json.dumps({"params": params_to_json(params), "phase": phase, "limit": limit,
                                   "trace": str(work / LOCK_TRACE)}))
    ran, failed, lines = simulate(runner, work, LOCK_MODULE, environment={"LOGIC_REQUEST": str(request)})
    if not lines:
        raise LogicBenchError(f"the lock run gave no result, see {work / (LOCK_MODULE + '.log')}")
    report = lines[-1]
    lock_time = report["figures"].get("lock_time_s")
    if report["failures"] or lock_time is None:
        raise NoLock("the controller did not lock: " + "; ".join(report["failed"]))
    if work_dir is None:
        shutil.rmtree(work, ignore_errors=True)
    return float(lock_time)


def reset_unknowns():
    from .reset_check import reset_unknowns as count
    value = count()
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise LogicBenchError(f"reset_check gave {value!r}, not a count")
    return value


def main(argv=None):
    """Every case and the reset test; with case names, those cases alone and no reset test."""
    start = time.monotonic()
    chosen = list(sys.argv[1:] if argv is None else argv)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    complete = True
    expected = []

    try:
        expected = case_names()
        if not expected:
            raise LogicBenchError(f"{CASE_MODULE}.py registers no case")
        unknown = [name for name in chosen if name not in expected]
        if unknown:
            raise LogicBenchError(f"no case named {', '.join(unknown)}")
        if chosen:
            expected = chosen
        runner = build(work / "sim")
        ran, failed, lines = simulate(runner, work / "sim", CASE_MODULE, testcase=chosen or None)
    except Exception as error:
        print(f"logic bench: {type(error).__name__}: {error}", file=sys.stderr)
        ran, failed, lines = [], [], []
        complete = False
    failures, listing = tally(expected, ran, failed, lines)
    if not complete:
        failures = max(failures, 1)
    for name, reasons in listing:
        print(f"failed case {name}: " + "; ".join(reasons), file=sys.stderr)
    print(f"cases = {len(expected)}")
    print(f"failures = {failures}")

    for line in lines:
        lock_time = line["figures"].get("lock_time_s")
        if lock_time is not None:
            print(f"{line['case']}_lock_us = {lock_time * 1e6:.2f}")

    if chosen:
        print("logic bench: cases chosen by name, so the reset test was not run", file=sys.stderr)
    else:
        try:
            print(f"reset_unknowns = {reset_unknowns()}")
        except Exception as error:
            print(f"logic bench: the reset test could not run ({type(error).__name__}: {error})",
                  file=sys.stderr)
            complete = False

    spice.print_times(start)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
