"""Machine-wide slots for ngspice runs."""

import shutil
import threading
import time

import pytest

from arbona import spice


def test_slot_waits_for_a_free_one(tmp_path):
    order = []
    with spice.slot(tmp_path, 1, 0.01) as first:
        def second():
            with spice.slot(tmp_path, 1, 0.01) as index:
                order.append(("second", index))

        worker = threading.Thread(target=second)
        worker.start()
        time.sleep(0.2)
        order.append(("first", first))
    worker.join(5)
    assert order == [("first", 0), ("second", 0)]


def test_slots_are_taken_side_by_side(tmp_path):
    with spice.slot(tmp_path, 2, 0.01) as first, spice.slot(tmp_path, 2, 0.01) as second:
        assert {first, second} == {0, 1}


def test_slot_is_given_back_after_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        with spice.slot(tmp_path, 1, 0.01):
            raise RuntimeError("run failed")
    with spice.slot(tmp_path, 1, 0.01) as index:
        assert index == 0


def test_no_slots_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        with spice.slot(tmp_path, 0, 0.01):
            pass


RC_DECK = """* rc
v1 a 0 pulse(0 1 0 10p 10p 0.5n 1n)
r1 a b 1k
c1 b 0 1p
.options method=trap
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_until_ends_at_the_first_pause_that_is_finished(tmp_path):
    pauses = []

    def finished(path):
        pauses.append(spice.last_time(path))
        return pauses[-1] > 7e-9

    spice.run_until(RC_DECK, tmp_path, "rc", "tran 1p 20n 0 10p", 20e-9, "rc.txt", "v(b)", [3e-9, 6e-9, 9e-9, 12e-9],
                    finished)
    assert len(pauses) == 3
    assert 9e-9 <= spice.last_time(tmp_path / "rc.txt") < 9.1e-9


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_until_goes_to_the_stop_when_never_finished(tmp_path):
    spice.run_until(RC_DECK, tmp_path, "rc", "tran 1p 20n 0 10p", 20e-9, "rc.txt", "v(b)", [3e-9, 6e-9],
                    lambda path: False)
    assert spice.last_time(tmp_path / "rc.txt") == pytest.approx(20e-9)
