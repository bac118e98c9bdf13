"""Known-answer tests of the lock trace that the model bench's lock run writes and doc/plots.py reads."""

import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests" / "cases" / "lock_trace_good.txt"

sys.path.insert(0, str(ROOT / "tests" / "logic"))
import lock  # noqa: E402

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def written(tmp_path, text):
    path = tmp_path / "lock_trace.txt"
    path.write_text(text)
    return path


def test_good_trace_gives_its_figures():
    lock_time, trace = plots.lock_trace(GOOD)
    assert lock_time == pytest.approx(0.03)
    assert trace["time_us"][2] == pytest.approx(0.0208)
    assert trace["frequency_mhz"][2] == pytest.approx(4053.35)
    assert trace["vctrl_v"][3] == pytest.approx(0.95)
    assert list(trace["band_g"]) == [8, 8, 4, 4, 4, 4]
    assert list(trace["band_ds"][:4]) == [8, 8, 12, 4]
    assert list(trace["cal"]) == [1, 1, 1, 0, 0, 0]
    assert list(trace["cp_en"]) == [0, 0, 0, 1, 1, 1]
    assert list(trace["locked"]) == [0, 0, 0, 0, 1, 1]


def test_band_steps_in_both_directions():
    _, trace = plots.lock_trace(GOOD)
    assert plots.band_steps(trace) == [(pytest.approx(0.0048), 8), (pytest.approx(0.0208), 4)]
    rising = {"time_us": np.arange(8.0), "band_g": np.array([4, 4, 8, 8, 6, 6, 6, 7])}
    assert plots.band_steps(rising) == [(0.0, 4), (2.0, 8), (4.0, 6), (7.0, 7)]


def fake_bench():
    """Three cycles of 8 ns, reset released 1 ns before the second one begins."""
    origin, period = 1000, 8e-9

    def model_ps(t):
        return origin + round((t + period / 2) * 1e12)

    samples, records = [], []
    for cycle in range(3):
        t_ref = cycle * period
        samples.append({"ps": model_ps(t_ref - period / 2), "band_g": 8 - cycle, "band_ds": 8, "cal": 1,
                        "cp_en": cycle // 2, "locked": int(cycle == 2)})
        records.append(SimpleNamespace(t_ref=t_ref, frequency=3.9e9 + cycle * 50e6, vctrl=0.9 + 0.1 * cycle))
    return SimpleNamespace(samples=samples, records=records, release_ps=model_ps(3e-9), model_ps=model_ps)


def test_written_trace_reads_back(tmp_path):
    path = written(tmp_path, "\n".join(lock.trace_lines(fake_bench(), 12.5e-9)) + "\n")
    lock_time, trace = plots.lock_trace(path)
    assert lock_time == pytest.approx(0.0125)

    # the cycle before the release is left out, and each row sits at its cycle's centre
    assert trace["time_us"] == pytest.approx([0.005, 0.013])
    assert trace["frequency_mhz"] == pytest.approx([3950.0, 4000.0])
    assert trace["vctrl_v"] == pytest.approx([1.0, 1.1])
    assert list(trace["band_g"]) == [7, 6]
    assert list(trace["cp_en"]) == [0, 1]
    assert list(trace["locked"]) == [0, 1]


def test_a_run_without_lock_is_written_and_refused(tmp_path):
    lines = lock.trace_lines(fake_bench(), None)
    assert "lock_time_us = none" in lines[0]
    with pytest.raises(SystemExit, match="never locked"):
        plots.lock_trace(written(tmp_path, "\n".join(lines) + "\n"))


GOOD_TEXT = GOOD.read_text()
GARBLED = {
    "no lock time": GOOD_TEXT.replace("lock_time_us = 0.0300", "lock time 0.03"),
    "columns swapped": GOOD_TEXT.replace("cal cp_en", "cp_en cal"),
    "column missing": GOOD_TEXT.replace(" vctrl_v", ""),
    "short row": GOOD_TEXT.replace("0.0368 3999.9000 4 4 0 1 0.92000 1", "0.0368 3999.9000 4 4 0 1 0.92000"),
    "unknown output": GOOD_TEXT.replace("0.0288 4053.3500 4 4 0 1", "0.0288 4053.3500 4 x 0 1"),
    "code not whole": GOOD_TEXT.replace("0.0128 3902.7300 8 8", "0.0128 3902.7300 8.5 8"),
    "time falls": GOOD_TEXT.replace("0.0368 3999.9000", "0.0200 3999.9000"),
    "lock outside": GOOD_TEXT.replace("lock_time_us = 0.0300", "lock_time_us = 0.0600"),
    "no header": "\n".join(GOOD_TEXT.splitlines()[2:]) + "\n",
    "one cycle": "\n".join(GOOD_TEXT.splitlines()[:3]) + "\n",
    "not finite": GOOD_TEXT.replace("3999.9000", "nan"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_trace_fails(tmp_path, case):
    assert GARBLED[case] != GOOD_TEXT
    with pytest.raises(SystemExit):
        plots.lock_trace(written(tmp_path, GARBLED[case]))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        plots.lock_trace(tmp_path / "lock_trace.txt")


def test_phase_noise_needs_the_jitter_figure(tmp_path):
    corner = tmp_path / "model" / "tt"
    corner.mkdir(parents=True)
    (corner / "noise_sources.txt").write_text("# f pump\n1e4 1e-10\n1e5 1e-11\n")
    (corner / "command.log").write_text("bandwidth_mhz = 1.980\n")
    with pytest.raises(SystemExit, match="jitter_ps"):
        plots.draw_phase_noise(tmp_path)
    (corner / "command.log").write_text("bandwidth_mhz = 1.980\njitter_ps = 1.1766\n")
    figure = plots.draw_phase_noise(tmp_path)
    assert "1.177 ps" in " ".join(text.get_text() for text in figure.axes[0].texts)
    plots.plt.close(figure)
