"""Known-answer tests of the logic bench's band files and its failure count."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from arbona.logic import params_to_json, tally  # noqa: E402
from harness import BandFileError, corner_params, lock_vctrl, nearest_band, read_band_file  # noqa: E402
from model.events import Loop, LoopParams  # noqa: E402

GOOD = Path(__file__).resolve().parents[1] / "cases" / "band_first_cut_tt.txt"


def band_file(tmp_path, text):
    path = tmp_path / "band.txt"
    path.write_text(text)
    return path


def test_band_file_gives_the_typed_figures():
    bands, tuning, vdd = read_band_file(GOOD)
    assert vdd == 1.8
    assert bands[0] == pytest.approx(4.5174e9)
    assert bands[15] == pytest.approx(3.6476e9)
    assert tuning[2] == pytest.approx((0.0, 3.9861431036e9 - 3.9861e9))
    assert tuning[0][0] == pytest.approx(0.4 - 0.9)
    assert tuning[4][1] > tuning[0][1]


def test_nearest_band_and_lock_point_of_the_tt_curve():
    params = corner_params("tt")
    assert nearest_band(params) == 8
    vctrl = lock_vctrl(params, 8)
    assert vctrl == pytest.approx(0.9225, abs=0.01)
    assert Loop(params, band=8).oscillator.frequency(8, vctrl) == pytest.approx(4.0e9, abs=1e3)


@pytest.mark.parametrize("edit", [
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("f_b7_ghz = 4.0495\n", ""),
    lambda text: text.replace("4.0495", "four"),
    lambda text: text.replace("tune_v = 0.4 0.7 0.9 1.1 1.4", "tune_v = 0.4 0.7 0.9 1.1"),
    lambda text: text.replace("f_b3_ghz = 4.3012", "f_b3_ghz 4.3012"),
    lambda text: text.replace("f_b9_ghz = 3.9337", "f_b9_ghz = 4.9337"),
])
def test_a_garbled_band_file_fails(tmp_path, edit):
    path = band_file(tmp_path, edit(GOOD.read_text()))
    with pytest.raises(ValueError):
        LoopParams(**_values(*read_band_file(path)))


def test_a_missing_band_file_fails(tmp_path):
    with pytest.raises(BandFileError):
        read_band_file(tmp_path / "band_xx.txt")


def _values(bands, tuning, vdd):
    return dict(icp=260e-6, rz=14.65e3, cz=27.2e-12, cp=0.34e-12, r3=12e3, c3=0.7e-12, vdd=vdd,
                vmid=vdd / 2, vlo=vdd / 2 - 0.2, vhi=vdd / 2 + 0.2, cal_tau=0.5e-6, bands=bands,
                tuning=tuning, reset_pulse=204e-12, bank_tau=250e-9, bank_offset=-30e6)


def test_tally_counts_failed_checks_and_every_silent_case():
    lines = [
        {"case": "a", "failures": 0, "failed": []},
        {"case": "b", "failures": 3, "failed": ["x", "y", "z"]},
        {"case": "d", "failures": 0, "failed": []},
    ]
    failures, listing = tally(["a", "b", "c", "d", "e"], ran=["a", "b", "c", "d"], failed=["b", "c", "d"],
                              lines=lines)
    assert failures == 3 + 1 + 1 + 1
    assert [name for name, _ in listing] == ["b", "c", "d", "e"]


def test_tally_of_a_clean_run_is_zero():
    lines = [{"case": "a", "failures": 0, "failed": []}, {"case": "b", "failures": 0, "failed": []}]
    assert tally(["a", "b"], ["a", "b"], [], lines) == (0, [])


def test_params_survive_the_trip_to_the_lock_run():
    params = corner_params("tt")
    again = LoopParams(**params_to_json(params))
    assert again.bands == params.bands
    assert again.tuning == params.tuning
    curved = corner_params("tt", tuning=lambda dv: 150e6 * dv)
    table = params_to_json(curved)["tuning"]
    assert table[0][1] == pytest.approx(150e6 * table[0][0])
    assert LoopParams(**params_to_json(curved)).vdd == curved.vdd
