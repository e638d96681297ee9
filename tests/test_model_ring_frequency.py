"""Held-ring frequency of the model bench"""

import numpy as np
import pytest

from benches import model
from ilcm.spice import SimulationError


def ring_table(frequency, stop, late_start=0.0, steps=100):
    """Stage 3 of a ring at the frequency, whose first cycle runs late_start longer."""
    time = np.linspace(0.0, stop, int(stop * frequency * steps) + 1)
    phase = np.where(time < 1 / frequency + late_start, time * frequency / (1 + late_start * frequency),
                     (time - late_start) * frequency)
    wave = np.sin(2 * np.pi * phase - np.pi / 2)
    return {"time": time, "v(xring.p3)": 0.6 + wave / 2, "v(xring.n3)": 0.6 - wave / 2}


@pytest.fixture
def held_ring(monkeypatch):
    calls = []

    def fake(frequency, late_start=0.0):
        def transient(name, vring, cycles, period, body=(), steps=model.STEPS_PER_CYCLE, extra=()):
            calls.append((name, cycles, steps))
            return ring_table(frequency, cycles * period, late_start)
        monkeypatch.setattr(model, "ring_transient", transient)
        return calls
    return fake


def test_frequency_of_a_steady_ring(held_ring):
    print("reading a 600 MHz ring", flush=True)
    calls = held_ring(600e6)
    assert model.ring_frequency("ring_test", 1.1, 1 / 600e6) == pytest.approx(600e6, rel=1e-6)
    assert calls == [("ring_test", model.FREQUENCY_CYCLES, model.FREQUENCY_STEPS)]


def test_slow_first_cycle_is_skipped(held_ring):
    print("reading a ring whose first cycle runs 300 ps long", flush=True)
    held_ring(800e6, late_start=300e-12)
    assert model.ring_frequency("ring_test", 1.2, 1 / 800e6) == pytest.approx(800e6, rel=1e-6)


def test_guess_runs_take_their_own_length(held_ring):
    print("reading a ring 36% below its guess with the guesses' length", flush=True)
    calls = held_ring(386e6)
    assert model.ring_frequency("ring_test", 1.0, 1 / 600e6, model.GUESS_CYCLES) == pytest.approx(386e6, rel=1e-6)
    assert calls[0][1] == model.GUESS_CYCLES


def test_ring_30_percent_slow_still_reads(held_ring):
    print("reading a ring 30% below its guess", flush=True)
    held_ring(420e6)
    assert model.ring_frequency("ring_test", 1.05, 1 / 600e6) == pytest.approx(420e6, rel=1e-6)


def test_too_few_cycles_fail(held_ring):
    print("reading a ring half its guess in a short run", flush=True)
    held_ring(300e6)
    with pytest.raises(SimulationError, match="settled cycles"):
        model.ring_frequency("ring_test", 1.0, 1 / 600e6)
