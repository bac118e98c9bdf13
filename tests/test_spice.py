"""Machine-wide slots for ngspice runs."""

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
