"""ngspice run slots"""

import threading
import time

import pytest

from vielo import spice
from vielo.spice import BenchError


def peak_of(jobs, hold_s=0.2):
    """Run jobs side by side, each holding a slot for hold_s; the most held at once."""
    active, peak, guard = [0], [0], threading.Lock()

    def job():
        with spice.ngspice_slot():
            with guard:
                active[0] += 1
                peak[0] = max(peak[0], active[0])
            time.sleep(hold_s)
            with guard:
                active[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return peak[0]


def test_slots_cap_runs(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.SLOTS_ENV, f"{tmp_path}:2")
    assert peak_of(6) == 2


def test_one_slot_serialises(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.SLOTS_ENV, f"{tmp_path}:1")
    assert peak_of(3, 0.1) == 1


def test_no_slots_no_cap(monkeypatch):
    monkeypatch.delenv(spice.SLOTS_ENV, raising=False)
    assert peak_of(4) == 4


@pytest.mark.parametrize("spec", ["nocount", "/tmp/x:0", "/tmp/x:two", ":3"])
def test_garbled_slots_fail(monkeypatch, spec):
    monkeypatch.setenv(spice.SLOTS_ENV, spec)
    with pytest.raises(BenchError):
        with spice.ngspice_slot():
            pass


def test_served_in_turn(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.SLOTS_ENV, f"{tmp_path}:1")
    order, guard = [], threading.Lock()

    def job(k):
        with spice.ngspice_slot():
            with guard:
                order.append(k)
            time.sleep(0.3 if k == 0 else 0.05)

    threads = []
    for k in range(5):
        threads.append(threading.Thread(target=job, args=(k,)))
        threads[-1].start()
        time.sleep(0.1)
    for thread in threads:
        thread.join()
    assert order == list(range(5))


def test_long_runs_leave_short_slots(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.SLOTS_ENV, f"{tmp_path}:4")
    active, peak, guard = [0], [0], threading.Lock()

    def job():
        with spice.ngspice_slot(long_run=True):
            with guard:
                active[0] += 1
                peak[0] = max(peak[0], active[0])
            time.sleep(0.2)
            with guard:
                active[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert peak[0] == int(4 * spice.LONG_SHARE)


def test_dead_ticket_skipped(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.SLOTS_ENV, f"{tmp_path}:1")
    (tmp_path / "queue").write_text("0 999999999\n")
    (tmp_path / "ticket").write_text("1")
    assert peak_of(2, 0.05) == 1


def test_failed_wait_leaves_queue(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.SLOTS_ENV, f"{tmp_path}:1")

    def stop(_):
        raise KeyboardInterrupt

    with spice.ngspice_slot():
        with monkeypatch.context() as patched:
            patched.setattr(spice.time, "sleep", stop)
            with pytest.raises(KeyboardInterrupt):
                with spice.ngspice_slot():
                    pass
    assert (tmp_path / "queue").read_text() == ""
    assert peak_of(2, 0.05) == 1


def test_ahead_goes_first(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.SLOTS_ENV, f"{tmp_path}:1")
    order, guard = [], threading.Lock()

    def job(name):
        with spice.ngspice_slot():
            with guard:
                order.append(name)
            time.sleep(0.05)

    threads = []
    with spice.ngspice_slot():
        for name in ("first", "second", "third", "ahead"):
            monkeypatch.setattr(spice, "ahead", name == "ahead")
            threads.append(threading.Thread(target=job, args=(name,)))
            threads[-1].start()
            time.sleep(0.1)
        monkeypatch.setattr(spice, "ahead", False)
    for thread in threads:
        thread.join()
    assert order == ["ahead", "first", "second", "third"]
