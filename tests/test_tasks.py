"""Bench tasks on a few workers"""

import io
import sys
import threading

import pytest

from ilcm.tasks import Tasks


def test_lines_come_out_in_the_reported_order(monkeypatch):
    stream = io.StringIO()
    monkeypatch.setattr(sys, "stdout", stream)
    first_done = threading.Event()

    # the second task finishes first and prints while the first still runs
    def slow():
        print("slow 1")
        first_done.wait(timeout=10)
        print("slow 2")
        return 1

    def fast():
        print("fast 1")
        first_done.set()
        return 2

    with Tasks(2) as tasks:
        tasks.submit("slow", slow)
        tasks.submit("fast", fast)
        print("main")
        assert tasks.report("slow") == 1
        assert tasks.report("fast") == 2
    assert sys.stdout is stream
    assert stream.getvalue() == "main\nslow 1\nslow 2\nfast 1\n"


def test_a_task_waits_for_the_futures_it_takes(monkeypatch):
    monkeypatch.setattr(sys, "stdout", io.StringIO())
    with Tasks(2) as tasks:
        first = tasks.submit("first", lambda: 3)
        second = tasks.submit("second", lambda value, scale: value * scale, first, 5)
        tasks.submit("third", lambda one, two: two - one, first, second)
        assert tasks.report("third") == 12


def test_no_more_tasks_run_at_once_than_workers(monkeypatch):
    monkeypatch.setattr(sys, "stdout", io.StringIO())
    lock = threading.Lock()
    running, most = [0], [0]
    barrier = threading.Barrier(2, timeout=10)

    def work(index):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        if index < 2:
            barrier.wait()
        with lock:
            running[0] -= 1
        return index

    with Tasks(2) as tasks:
        for index in range(6):
            tasks.submit(f"task {index}", work, index)
        assert [tasks.report(f"task {index}") for index in range(6)] == list(range(6))
    assert most[0] == 2


def test_a_failed_task_prints_its_lines_and_raises(monkeypatch):
    stream = io.StringIO()
    monkeypatch.setattr(sys, "stdout", stream)

    def broken():
        print("before the failure")
        raise RuntimeError("deck failed")

    with pytest.raises(RuntimeError, match="deck failed"):
        with Tasks(2) as tasks:
            failed = tasks.submit("broken", broken)
            tasks.submit("after", lambda value: print("never printed"), failed)
            tasks.report("after")
    assert stream.getvalue() == ""
    assert sys.stdout is stream
    with pytest.raises(RuntimeError, match="deck failed"):
        tasks.report("broken")
    assert stream.getvalue() == "before the failure\n"


def test_a_name_is_submitted_once(monkeypatch):
    monkeypatch.setattr(sys, "stdout", io.StringIO())
    with Tasks(1) as tasks:
        tasks.submit("one", lambda: 1)
        with pytest.raises(ValueError, match="twice"):
            tasks.submit("one", lambda: 1)
