"""Lock-time measurement tests"""

import pytest

from vielo.closure import (ClosureError, case_results, last_rise_index, lock_time_s,
                           settled_index)

T_REF_S = 20e-9


def test_settled_index_takes_the_last_entry_into_the_window():
    errors = [None, 2e-9, 50e-12, 150e-12, 90e-12, -99e-12, 10e-12]
    assert settled_index(errors) == 4


def test_settled_index_none_inside_a_run_restarts_it():
    assert settled_index([10e-12, None, 20e-12, 30e-12]) == 2
    assert settled_index([10e-12, 20e-12, None]) is None


def test_last_rise_index_of_a_flag_that_rises_twice():
    assert last_rise_index([0, 1, 1, 0, 0, 1, 1]) == 5
    assert last_rise_index([1, 1, 1]) == 0
    assert last_rise_index([0, 0]) is None


def test_lock_time_is_the_later_of_lock_and_phase():
    # lock rises at 3, the phase settles at 6: 6 periods
    lock = [0, 0, 0, 1, 1, 1, 1, 1]
    phase = [None, 3e-9, 400e-12, 200e-12, 120e-12, -101e-12, 60e-12, 5e-12]
    assert lock_time_s(lock, phase, T_REF_S) == pytest.approx(6 * T_REF_S)
    # the other order: the phase settles at 2, lock rises for the last time at 5
    lock = [0, 1, 0, 0, 0, 1, 1, 1]
    phase = [None, 3e-9, 50e-12, 40e-12, 30e-12, 20e-12, 10e-12, 5e-12]
    assert lock_time_s(lock, phase, T_REF_S) == pytest.approx(5 * T_REF_S)


def test_lock_time_fails_unlocked_unsettled_or_garbled():
    with pytest.raises(ClosureError):
        lock_time_s([0, 1, 1, 0], [None, 0.0, 0.0, 0.0], T_REF_S)
    with pytest.raises(ClosureError):
        lock_time_s([0, 1, 1, 1], [None, 0.0, 0.0, 2e-10], T_REF_S)
    with pytest.raises(ClosureError):
        lock_time_s([0, 1, 1], [None, 0.0], T_REF_S)
    with pytest.raises(ClosureError):
        lock_time_s([], [], T_REF_S)


def test_results_file_read_and_garbled_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/>'
                    '<testcase name="b"><failure message="x"/></testcase></testsuite></testsuites>')
    assert case_results(path) == {"a": True, "b": False}
    path.write_text("<testsuites><testsuite><testcase name=")
    with pytest.raises(ClosureError):
        case_results(path)
    path.write_text("<testsuites/>")
    with pytest.raises(ClosureError):
        case_results(path)
