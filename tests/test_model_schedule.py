"""Model bench: the order of its printed lines with the decks on two workers"""

import io
import random
import sys
import time
from types import SimpleNamespace

import numpy as np
import pytest

from benches import model

OFFSETS = np.logspace(4, 7.5, 20)


def stage(name, result, delay):
    """A stand-in for a group of decks that prints as it runs."""
    def work(*args):
        print(f"{name} begins")
        time.sleep(delay)
        print(f"{name} ends")
        return result(*args) if callable(result) else result
    return work


def estimate(tuning, *args):
    ratio = tuning["ratio"]
    print(f"estimate {ratio}")
    flat = np.full(OFFSETS.size, 1e-30 * ratio)
    return {"ratio": ratio, "offsets": OFFSETS, "sources": {"ring": flat, "supply": 2 * flat},
            "ring_free": flat, "fine_gain": 1e-4, "gain": 2e9, "loop_gain": 0.1, "beta": 0.9 + ratio / 1000,
            "cycle_noise": 1e-11, "correction": f"curve {ratio}", "null": 200e-12 + ratio * 1e-12}


@pytest.fixture
def stand_ins(monkeypatch):
    delays = random.Random(7)

    def patch(name, result):
        monkeypatch.setattr(model, name, stage(name, result, delays.uniform(0, 0.02)))

    patch("reference_noise", (OFFSETS, OFFSETS * 0))
    patch("ring_tuning", lambda ratio, earlier: {"ratio": ratio, "points": {ratio / 10: ratio * 5e7}})
    patch("ring_kicks", lambda tuning: {"ratio": tuning["ratio"]})
    patch("band_map", lambda tuning, kicks: np.array([[1.0, 1.1, 1.2], [1.2, 1.3, 1.4]]))
    patch("operating_point", lambda tuning, kicks, bands: {"coarse": tuning["ratio"], "lsb": 1e-8})
    patch("injection_block", None)
    patch("ring_device_noise", None)
    patch("supply_and_output", None)
    patch("settling", (5e-6, 1e-4))
    patch("bypass", (0.1, -40.0))
    patch("range_ends", lambda tuning, bands: tuning["points"])
    monkeypatch.setattr(model, "ring_estimate", estimate)
    monkeypatch.setattr(model, "write_spectra", lambda estimate: None)
    monkeypatch.setattr(model, "model_parameters", lambda points, bands, rms, correction:
                        SimpleNamespace(f_min_hz=5e8, f_max_hz=1.1e9, beta=0.9))
    monkeypatch.setattr(model, "lock_time", lambda parameters, ratio, settle: (10e-6 + ratio * 1e-7, 64))


def printed(monkeypatch, workers):
    stream = io.StringIO()
    monkeypatch.setattr(sys, "stdout", stream)
    monkeypatch.setattr(model, "WORKERS", workers)
    model.main()
    monkeypatch.setattr(sys, "stdout", sys.__stdout__)
    return [line for line in stream.getvalue().splitlines() if not line.startswith(("cpu ", "cpu_minutes"))]


def test_lines_follow_the_sequential_order(stand_ins, monkeypatch):
    lines = printed(monkeypatch, 2)
    print("\n".join(lines))
    groups = ["reference_noise"]
    for ratio in model.RATIOS:
        groups += ["ring_tuning", "ring_kicks", "ring_device_noise"]
        groups += ["band_map"] if ratio == model.RATIOS[0] else []
        groups += ["operating_point", "injection_block", "supply_and_output", "estimate"]
    groups += ["settling", "bypass", "range_ends"]
    marks = [line.split()[0] for line in lines if line.endswith((" begins", " ends")) or line.startswith("estimate")]
    expected = []
    for group in groups:
        expected += ["estimate"] if group == "estimate" else [group, group]
    assert marks == expected
    assert lines[-1] == f"lock_time_us = {(10e-6 + 16 * 1e-7) * 1e6:.4f}"
    assert lines.index("settling begins") > lines.index(next(line for line in lines if line.startswith("rj_ps")))


def test_one_worker_prints_the_same(stand_ins, monkeypatch):
    assert printed(monkeypatch, 1) == printed(monkeypatch, 2)
