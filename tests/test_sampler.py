"""Sampler bench ring run tests"""

import numpy as np
import pytest

from benches import sampler


def write_ring(folder, stop, period, vring=1.04):
    time = np.arange(0, stop, period / 100)
    diff = np.sin(2 * np.pi * time / period)
    lines = ["time diff v(vring)"]
    lines += [f"{t:.12e} {d:.12e} {vring:.12e}" for t, d in zip(time, diff)]
    (folder / "ring.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sampler, "ring_deck", lambda stop: "")
    return tmp_path


def test_ring_vring_over_its_window(monkeypatch, folder):
    stops = []
    monkeypatch.setattr(sampler, "run", lambda deck, name: write_ring(folder, stops[-1], 2.2e-9, 1.05))
    monkeypatch.setattr(sampler, "ring_deck", lambda stop: stops.append(stop) or "")
    print("ring of 2.2 ns cycles stopped for 400 MHz", flush=True)
    assert sampler.lowest_vring() == pytest.approx(1.05)
    assert stops == [pytest.approx(sampler.START + 25.2 / 400e6)]


def test_slow_ring_runs_again_to_the_longer_stop(monkeypatch, folder, capsys):
    stops = []
    monkeypatch.setattr(sampler, "run", lambda deck, name: write_ring(folder, stops[-1], 3.0e-9))
    monkeypatch.setattr(sampler, "ring_deck", lambda stop: stops.append(stop) or "")
    assert sampler.lowest_vring() == pytest.approx(1.04)
    assert stops == [pytest.approx(sampler.START + 25.2 / 400e6), pytest.approx(sampler.START + 26 / 300e6)]
    assert "running it again" in capsys.readouterr().out


def test_ring_slower_than_the_floor_fails(monkeypatch, folder):
    stops = []
    monkeypatch.setattr(sampler, "run", lambda deck, name: write_ring(folder, stops[-1], 3.6e-9))
    monkeypatch.setattr(sampler, "ring_deck", lambda stop: stops.append(stop) or "")
    with pytest.raises(sampler.SimulationError, match="edges needed"):
        sampler.lowest_vring()
    assert len(stops) == 2


def test_missing_ring_output_fails(monkeypatch, folder):
    monkeypatch.setattr(sampler, "run", lambda deck, name: None)
    with pytest.raises(sampler.SimulationError, match="missing"):
        sampler.lowest_vring()
