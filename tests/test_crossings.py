"""Parsing and judging of the crossings' table on logs with known answers."""

import math
from pathlib import Path

import pytest

from arbona import crossings
from arbona.crossings import Limit

CASES = Path(__file__).parent / "cases"
VCO = next(bench for bench in crossings.BENCHES if bench.name == "vco")
SS_COLD = crossings.CROSSINGS[0]
ROW_NAMES = {"coverage_low": "f_low_ghz", "kvco_centre": "kvco_mhz_v", "temperature_drift": "drift_mhz"}


def test_figures_take_echo_lines_only():
    figures = crossings.parse_figures((CASES / "crossings_run_vco.log").read_text())
    assert figures["amp_min_v"] == 0.971
    assert figures["kvco_mhz_v"] == 203.9
    assert "tfirst" not in figures
    assert "coverage_low" not in figures


def test_figure_printed_twice_keeps_last():
    figures = crossings.parse_figures((CASES / "crossings_run_vco.log").read_text())
    assert figures["amp_max_v"] == 1.59


def test_garbled_figure_fails():
    figures = crossings.parse_figures((CASES / "crossings_run_vco.log").read_text())
    assert math.isnan(figures["reach_down_cold_mhz"])
    assert not Limit("reach_down_cold_mhz", low=66).judge(figures["reach_down_cold_mhz"])


def test_rows_read_status_value_and_limit():
    rows = crossings.parse_rows((CASES / "crossings_sim_vco.log").read_text())
    assert rows["coverage_low"] == ("met", 3.61204, "at most 3.9")
    assert rows["kvco_centre"][:2] == ("missed", 203.9)
    assert rows["kvco_centre"][2] == "at least 144.3, at most 183.7"
    assert rows["temperature_drift"][0] == "not measured"


@pytest.mark.parametrize("value, expected", [(45.0, True), (55.0, True), (44.9, False), (55.1, False), (27.5, False), (110.0, False)])
def test_window_limit(value, expected):
    assert Limit("duty_pct", 45, 55).judge(value) is expected


def test_magnitude_limit_both_signs():
    limit = Limit("mismatch_pct_vmid", high=3, magnitude=True)
    assert limit.judge(2.9) and limit.judge(-2.9)
    assert not limit.judge(3.1) and not limit.judge(-3.1)


def test_exact_limit():
    limit = Limit("ratio_fb", 32, 32)
    assert limit.judge(32) and not limit.judge(16) and not limit.judge(64)
    assert limit.words() == "exactly 32"


def test_judge_lines_of_a_run():
    text = (CASES / "crossings_run_vco.log").read_text()
    rows = crossings.parse_rows((CASES / "crossings_sim_vco.log").read_text())
    lines = crossings.judge(VCO, SS_COLD, crossings.parse_figures(text), rows, ROW_NAMES)
    verdicts = {line.figure: line.verdict for line in lines}
    assert verdicts["f_low_ghz"] == "pass"
    assert verdicts["kvco_mhz_v"] == "miss"
    assert verdicts["drift_mhz"] == "fail"
    assert verdicts["amp_min_v"] == "miss"
    assert verdicts["amp_max_v"] == "pass"
    assert verdicts["reach_up_hot_mhz"] == "pass"
    assert verdicts["reach_down_cold_mhz"] == "miss"
    assert verdicts["band_nearest"] == "recorded"


def test_judged_figure_not_printed_fails():
    lines = crossings.judge(VCO, SS_COLD, {"amp_min_v": 1.2}, {}, ROW_NAMES)
    missing = [line for line in lines if line.figure == "amp_max_v"]
    assert missing and missing[0].verdict == "fail" and missing[0].source == "not printed"


def test_run_with_no_figures_fails():
    lines = crossings.judge(VCO, SS_COLD, {}, {}, ROW_NAMES)
    assert [(line.figure, line.verdict) for line in lines] == [("run", "fail")]


def test_fault_is_a_failed_line():
    lines = crossings.judge(VCO, SS_COLD, {}, {}, ROW_NAMES, fault="1 of 1 runs failed: timestep too small")
    assert lines[0].verdict == "fail" and "timestep" in lines[0].source


def test_figures_of_a_voided_run_are_not_taken():
    figures = {"amp_min_v": 1.2, "amp_max_v": 1.4, "band_nearest": 7}
    lines = crossings.judge(VCO, SS_COLD, figures, {}, ROW_NAMES, fault="ngspice: Error: Wrong format")
    verdicts = {line.figure: line.verdict for line in lines}
    assert verdicts["amp_min_v"] == "fail" and verdicts["amp_max_v"] == "fail"
    assert "band_nearest" not in verdicts


def run_folder(tmp_path, monkeypatch, sim_log, run_log):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "RUNS", tmp_path / "runs")
    folder = tmp_path / "runs" / "vco.ss_cold"
    (folder / "spec" / "vco" / "ss_temp_-40.0_vdd_1.71").mkdir(parents=True)
    if sim_log is not None:
        (tmp_path / "runs" / "vco.ss_cold.log").write_text(sim_log)
    if run_log is not None:
        (folder / "spec" / "vco" / "ss_temp_-40.0_vdd_1.71" / "run.log").write_text(run_log)


def test_collect_finished_run(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, (CASES / "crossings_sim_vco.log").read_text(),
               (CASES / "crossings_run_vco.log").read_text())
    figures, rows, fault, words = crossings.collect(VCO, SS_COLD)
    assert fault == ""
    assert figures["kvco_mhz_v"] == 203.9 and rows["kvco_centre"][0] == "missed"
    assert words == "`signoff/arbona.toml --corner ss --at temp=-40 --at vdd=1.71`; schematics; 612 s"


def test_collect_unfinished_run_fails(tmp_path, monkeypatch):
    text = (CASES / "crossings_sim_vco.log").read_text().replace("exit 1, 612 s\n", "")
    run_folder(tmp_path, monkeypatch, text, (CASES / "crossings_run_vco.log").read_text())
    assert crossings.collect(VCO, SS_COLD)[2] == "run did not finish"


def test_collect_missing_run_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, None, None)
    assert crossings.collect(VCO, SS_COLD)[2] == "not run"


def test_collect_without_ngspice_log_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, (CASES / "crossings_sim_vco.log").read_text(), None)
    figures, _, fault, _ = crossings.collect(VCO, SS_COLD)
    assert figures == {} and fault == "0 ngspice logs found"


def test_failed_signoff_run_gives_its_reason(tmp_path, monkeypatch):
    text = (CASES / "crossings_sim_vco.log").read_text().replace(
        "f_b0_lo_ghz=4.2105, f_b0_hi_ghz=4.4011 and 60 more", "ngspice: doAnalyses: TRAN:  Timestep too small; see run.log")
    run_folder(tmp_path, monkeypatch, text, (CASES / "crossings_run_vco.log").read_text())
    assert "Timestep too small" in crossings.collect(VCO, SS_COLD)[2]


def test_run_that_printed_no_figure_fails():
    text = "vco tt_rc_low: no line 'name = number' was printed\n"
    assert "no line" in crossings.run_fault("vco", text)
    assert crossings.run_fault("vco", "vco tt_rc_low: amp_min_v=1.2, kvco_mhz_v=160 and 3 more\n") == ""


def test_signoff_error_is_a_fault():
    text = "$ signoff sim\nSIGNOFF ERROR: the deck of bench bank_ac never uses {cap}\nexit 2, 1 s\n"
    assert "never uses" in crossings.run_fault("bank_ac", text)


def test_generated_corners(tmp_path, monkeypatch):
    import tomllib
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    crossings.generated_config("signoff/arbona.toml", crossings.CROSSINGS, patience=2)
    data = tomllib.loads((tmp_path / "arbona_crossings.toml").read_text())
    corners = {corner["name"]: corner for corner in data["corner"]}
    assert data["include"] == "signoff/arbona.toml" and data["patience"] == 2
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40,
                                      "res": "high", "cap": "high"}
    assert (corners["ff_hot_low"]["temp"], corners["ff_hot_low"]["vdd"], corners["ff_hot_low"]["res"]) == (125, 1.71, "low")
    assert (corners["tt_rc_low"]["process"], corners["tt_rc_low"]["cap"]) == ("tt", "low")
    crossings.generated_config("signoff/arbona.toml", crossings.CROSSINGS)
    assert "patience" not in (tmp_path / "arbona_crossings.toml").read_text()
