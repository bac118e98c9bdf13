"""Reset test of the controller RTL in Icarus: outputs unknown after reset."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
TOP = "reset_tb"
OUTPUTS = 13


class ResetCheckError(RuntimeError):
    """The reset test could not be built, run or read."""


def parse_unknowns(text):
    """Return the unknown-output count that the reset bench printed in `text`."""
    unknowns = re.findall(r"^reset_unknowns = (\S+)\s*$", text, re.MULTILINE)
    outputs = re.findall(r"^reset_outputs = (\S+)\s*$", text, re.MULTILINE)
    if len(unknowns) != 1 or len(outputs) != 1:
        raise ResetCheckError("the reset bench printed no single result; its output was:\n" + text)
    try:
        count = int(unknowns[0])
        total = int(outputs[0])
    except ValueError as error:
        raise ResetCheckError(f"garbled result from the reset bench: {error}") from error
    if total != OUTPUTS:
        raise ResetCheckError(f"the reset bench checked {total} outputs, arbona_ctrl has {OUTPUTS}")
    if not 0 <= count <= total:
        raise ResetCheckError(f"unknown-output count {count} is outside 0 to {total}")
    return count


def _run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise ResetCheckError(f"{what} could not start: {error}") from error
    if result.returncode != 0:
        raise ResetCheckError(
            f"{what} failed with code {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def reset_unknowns(rtl_dir=RTL, bench=BENCH):
    """Build and run the reset bench in Icarus and return the outputs unknown after reset.

    Raises ResetCheckError when the RTL or the bench is missing, when either tool fails, or
    when the bench prints no valid result.
    """
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise ResetCheckError(f"no SystemVerilog sources in {rtl_dir}")
    if not Path(bench).is_file():
        raise ResetCheckError(f"reset bench {bench} is missing")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetCheckError(f"{tool} is not on PATH")

    with tempfile.TemporaryDirectory(prefix="reset_check_") as folder:
        image = str(Path(folder) / "reset_tb.vvp")
        _run(["iverilog", "-g2012", "-o", image, "-s", TOP, *map(str, sources), str(bench)],
             "iverilog")
        text = _run(["vvp", "-n", image], "vvp")
    return parse_unknowns(text)


def main():
    try:
        count = reset_unknowns()
    except ResetCheckError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
