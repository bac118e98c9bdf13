"""Known-answer tests of the controller's reset check."""

import shutil

import pytest

from arbona import reset_check
from arbona.reset_check import ResetCheckError, parse_unknowns, reset_unknowns


def rtl_copy(tmp_path, edits):
    """Copy rtl/ to tmp_path and apply (file, old, new) text edits, each exactly once."""
    folder = tmp_path / "rtl"
    shutil.copytree(reset_check.RTL, folder)
    for name, old, new in edits:
        path = folder / name
        text = path.read_text()
        assert text.count(old) == 1, f"{old!r} is not unique in {name}"
        path.write_text(text.replace(old, new))
    return folder


FLOATING_WIDE_CLR = ("arbona_ctrl.sv", ".wide_clr     (wide_clr),", ".wide_clr     (),")
FLOATING_HOLD_ARM = ("arbona_ctrl.sv", ".hold_arm      (hold_arm),", ".hold_arm      (),")
UNKNOWN_BAND_RESET = ("sequencer.sv", "band_g          <= 4'b1000;", "band_g          <= 4'bx000;")


# whole check on the project's RTL

def test_controller_has_no_unknown_output_after_reset():
    assert reset_unknowns() == 0


# counting, on broken copies of the RTL

def test_a_floating_output_counts_once(tmp_path):
    assert reset_unknowns(rtl_copy(tmp_path, [FLOATING_WIDE_CLR])) == 1


def test_two_floating_outputs_count_twice(tmp_path):
    assert reset_unknowns(rtl_copy(tmp_path, [FLOATING_WIDE_CLR, FLOATING_HOLD_ARM])) == 2


def test_an_unknown_reset_value_counts(tmp_path):
    assert reset_unknowns(rtl_copy(tmp_path, [UNKNOWN_BAND_RESET])) == 1


# failures must raise

def test_rtl_that_does_not_build_raises(tmp_path):
    folder = rtl_copy(tmp_path, [("regs.sv", "endmodule", "endmodul")])
    with pytest.raises(ResetCheckError, match="iverilog"):
        reset_unknowns(folder)


def test_missing_rtl_raises(tmp_path):
    with pytest.raises(ResetCheckError, match="no SystemVerilog"):
        reset_unknowns(tmp_path)


def test_missing_bench_raises(tmp_path):
    with pytest.raises(ResetCheckError, match="missing"):
        reset_unknowns(bench=tmp_path / "reset_tb.sv")


def test_bench_that_stops_without_a_result_raises(tmp_path):
    bench = tmp_path / "reset_tb.sv"
    bench.write_text("module reset_tb;\n    initial $finish;\nendmodule\n")
    with pytest.raises(ResetCheckError, match="no single result"):
        reset_unknowns(bench=bench)


# reading the bench's output

def test_parse_reads_the_count():
    assert parse_unknowns("reset_outputs = 13\nreset_unknowns = 3\n") == 3
    assert parse_unknowns("reset_unknowns = 0\nreset_outputs = 13\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset_outputs = 13\n",
    "reset_unknowns = 0\n",
    "reset_outputs = 13\nreset_unknowns = two\n",
    "reset_outputs = 13\nreset_unknowns = 0\nreset_unknowns = 0\n",
    "reset_outputs = 12\nreset_unknowns = 0\n",
    "reset_outputs = 13\nreset_unknowns = 14\n",
    "reset_outputs = 13\nreset_unknowns = -1\n",
])
def test_parse_refuses_a_missing_or_garbled_result(text):
    with pytest.raises(ResetCheckError):
        parse_unknowns(text)
