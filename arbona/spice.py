"""Deck assembly, ngspice runs and the tables that decks write."""

import contextlib
import fcntl
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# the settings that signoff gives its own decks, so block benches read the same here
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
# Command benches start ngspice runs of their own beside the sign-off run's, so every run
# first takes one of a fixed number of machine-wide slots, and each run then has a core to itself.
# No run is stopped on a clock of its own: its deck bounds it by simulated time and steps, and
# sign-off's bench minutes are the only time limit.
SLOTS = Path(os.environ.get("ARBONA_SLOTS", "/tmp/arbona-ngspice-slots"))
SLOT_COUNT = int(os.environ.get("ARBONA_SLOT_COUNT", os.cpu_count() or 1))
SLOT_POLL = 0.5
FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|simulation\(s\) aborted|no such vector)", re.I)


class SimulationError(RuntimeError):
    """An ngspice run that did not give what the bench needs."""


def corner_files():
    """The header and cell netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run the bench through signoff)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing corner file {path}")
    return Path(header), Path(netlist)


def parent(name):
    """Text of a parent netlist (vco, pll) with no includes of its own."""
    return (ROOT / "cells" / f"{name}.spice").read_text()


def bench_body(name):
    """A block deck from benches/, without its title line, with $ROOT resolved."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return "\n".join(lines[1:]).replace("$ROOT", str(ROOT))


@contextlib.contextmanager
def slot(slots=SLOTS, count=SLOT_COUNT, poll=SLOT_POLL):
    """Hold one of `count` lock files in `slots` for the duration of the block, waiting for a free one."""
    if count < 1:
        raise SimulationError(f"slot count {count} must be at least 1")
    slots.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(slots / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll)


def stage(deck, folder, name):
    """Write the deck and the folder's settings file; return the folder and the deck's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    # two runs may share a folder, so the settings file is replaced whole, never rewritten in place
    init = folder / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        staged = folder / f".spiceinit.{name}"
        staged.write_text(SPICEINIT)
        os.replace(staged, init)
    return folder, deck_path


def failures(output):
    """Lines of an ngspice output that signal a failure."""
    return [line for line in output.splitlines() if FAILURE.search(line) and "warning" not in line.lower()]


def run(deck, folder, name):
    """Run one deck in batch mode; return its output. Raise on any sign of failure."""
    folder, deck_path = stage(deck, folder, name)
    queued = time.monotonic()
    with slot():
        began = time.monotonic()
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    ended = time.monotonic()
    print(f"{name}: ngspice {ended - began:.0f} s, {began - queued:.0f} s waiting for a slot", file=sys.stderr)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = failures(output)
    if done.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: {detail} (see {folder / (name + '.log')})")
    return output


def last_time(path):
    """Time of the last row of a wrdata table, or None while it holds none."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        return None
    return float(lines[-1].split()[0])


def run_until(deck, folder, name, tran, stop, table, vectors, checkpoints, finished):
    """Run one transient in ngspice's pipe mode, pausing at each checkpoint (simulated seconds) to write the table.

    `finished(path)` reads the table at each pause; the run ends at the first pause where it is true,
    or at `stop`. The deck holds no .control block; `tran` is the analysis line. Returns the output,
    and raises on any sign of failure as run() does.
    """
    folder, deck_path = stage(deck, folder, name)
    table_path = folder / table
    table_path.unlink(missing_ok=True)
    mark = "@@pause"
    output = []
    queued = time.monotonic()
    with slot():
        began = time.monotonic()
        process = subprocess.Popen(["ngspice", "-p", deck_path.name], cwd=folder, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        def send(commands):
            process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            process.stdin.flush()
            for line in process.stdout:
                if line.strip() == mark:
                    return True
                output.append(line)
            return False

        write = f"wrdata {table} {vectors}"
        pending = sorted(point for point in checkpoints if point < stop)
        pause = [f"stop when time > {pending.pop(0):.6e}"] if pending else []
        alive = send(["set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames", *pause, tran, write])
        previous = None
        while alive:
            # a transient that stopped on an error goes no further, and its output tells why
            reached = last_time(table_path)
            if reached is None or reached == previous or reached >= stop * (1 - 1e-9) or finished(table_path):
                break
            previous = reached
            while pending and pending[0] <= reached:
                pending.pop(0)
            pause = [f"stop when time > {pending.pop(0):.6e}"] if pending else []
            alive = send(["delete all", *pause, "resume", write])
        if alive:
            process.stdin.write("quit\n")
            process.stdin.flush()
        process.stdin.close()
        output.append(process.stdout.read())
        returncode = process.wait()
    ended = time.monotonic()
    print(f"{name}: ngspice {ended - began:.0f} s, {began - queued:.0f} s waiting for a slot, "
          f"ended at {(last_time(table_path) or 0) * 1e6:.3f} us of {stop * 1e6:.3f} us", file=sys.stderr)
    text = "".join(output)
    (folder / f"{name}.log").write_text(text)
    bad = failures(text)
    if returncode != 0 or bad or not alive:
        detail = bad[0] if bad else (f"exit code {returncode}" if returncode else "ngspice ended before the run did")
        raise SimulationError(f"{name}: {detail} (see {folder / (name + '.log')})")
    return text


def cpu_seconds():
    """CPU time of this process and of every child it has waited for (ngspice runs, Icarus, cocotb)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_times(began):
    """The bench's wall and CPU seconds as figures, from a time.monotonic() start."""
    print(f"bench_seconds = {time.monotonic() - began:.0f}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


def figures(output):
    """Figures printed as 'name = number'."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing table {path}")
    with path.open() as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path} has a row of the wrong width")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise MeasureError(f"{path} holds a value that is not a number") from exc
    lowered = [column.lower() for column in header]
    table = {}
    for name in names:
        if name.lower() not in lowered:
            raise MeasureError(f"{path} has no column {name}")
        table[name] = data[:, lowered.index(name.lower())]
    return table
