"""Zero-detuning search of the model bench"""

import pytest

from benches import model, ringdeck
from ilcm.codes import band_step
from ilcm.spice import SimulationError

BASE = 560e6
STEP = 120e3
BAND = band_step()


def code_frequency(coarse, fine):
    return BASE + STEP * (BAND * coarse + fine)


class LinearRing:
    """Free-running frequency that rises by STEP a fine code and the logic's
    band step a band; errors[k] is added to run k's reading, and moving[k] is how far
    its vring moves over its window."""

    def __init__(self, offset=0.0, errors=(), moving=()):
        self.offset = offset
        self.errors = list(errors)
        self.moving = list(moving)
        self.runs = []
        self.names = []
        self.drift = 0.0

    def settle(self, coarse, fine, name):
        index = len(self.runs)
        self.runs.append((coarse, fine))
        self.names.append(name)
        self.drift = self.moving[index] if index < len(self.moving) else 0.0
        error = self.errors[index] if index < len(self.errors) else 0.0
        return code_frequency(coarse, fine) + self.offset + error, {"run": index}


def test_search_lands_on_the_nearest_code():
    print("searching a linear ring from 50 codes away", flush=True)
    ring = LinearRing()
    target = BASE + STEP * (BAND * 5 + 70.4)
    coarse, fine, frequency, state = model.zero_detuning(ring, target, 5, 20, STEP)
    assert (coarse, fine) == (5, 70)
    assert frequency == pytest.approx(target - 0.4 * STEP)
    assert ring.runs == [(5, 20), (5, 20), (5, 70)]
    assert ring.names == ["free_5_20", "free_5_20_again", "free_5_70"]
    assert state == {"run": 2}


def test_first_run_is_never_kept():
    print("searching from a first run that reads 5% fast on the target code", flush=True)
    ring = LinearRing(errors=[0.05 * BASE])
    target = code_frequency(5, 60)
    coarse, fine, frequency, state = model.zero_detuning(ring, target, 5, 60, STEP)
    assert (coarse, fine, frequency) == (5, 60, target)
    # The second run is 5% from the first, a jump, so the code runs a third time.
    assert ring.runs == [(5, 60)] * 3
    assert ring.names[-1] == "free_5_60_again2"
    assert state == {"run": 2}


def test_fine_code_past_a_rail_moves_the_band_both_ways():
    print("searching three bands up and three down", flush=True)
    for start, target_band in ((2, 5), (8, 5)):
        ring = LinearRing()
        target = BASE + STEP * (BAND * target_band + 64)
        coarse, fine, _, _ = model.zero_detuning(ring, target, start, 64, STEP)
        assert (coarse, fine) == (target_band, 64)
        # The band move is a jump of over 3%, so the code found runs once more.
        assert ring.runs == [(start, 64), (start, 64), (target_band, 64), (target_band, 64)]


def test_steps_from_the_local_gain():
    print("searching with a nominal gain half the true one", flush=True)
    ring = LinearRing()
    target = BASE + STEP * (BAND * 5 + 60)
    coarse, fine, _, _ = model.zero_detuning(ring, target, 5, 20, STEP / 2)
    assert (coarse, fine) == (5, 60)
    # first code twice, a step twice as far as needed, then the secant lands
    assert ring.runs == [(5, 20), (5, 20), (5, 100), (5, 60)]


def test_code_reruns_while_vring_moves():
    print("searching from runs whose vring still moves", flush=True)
    ring = LinearRing(errors=[0.05 * BASE, 0.02 * BASE, 0.0], moving=[-10e-3, -4e-3, 0.0])
    target = BASE + STEP * (BAND * 5 + 60)
    coarse, fine, _, _ = model.zero_detuning(ring, target, 5, 20, STEP)
    assert (coarse, fine) == (5, 60)
    assert ring.runs == [(5, 20), (5, 20), (5, 20), (5, 60)]


def test_closest_run_is_kept_when_none_is_close():
    print("searching a ring whose readings scatter by 0.25%", flush=True)
    errors = [(-1) ** index * 0.0025 * 620e6 * (1 + index / 10) for index in range(model.SEARCH_RUNS)]
    ring = LinearRing(errors=errors)
    target = BASE + STEP * (BAND * 5 + 60)
    coarse, fine, frequency, _ = model.zero_detuning(ring, target, 5, 20, STEP)
    assert len(ring.runs) == model.SEARCH_RUNS
    # the first run is never kept
    misses = [abs(code_frequency(c, f) + e - target) for (c, f), e in zip(ring.runs[1:], errors[1:])]
    assert abs(frequency - target) == pytest.approx(min(misses))
    assert (coarse, fine) == ring.runs[1 + misses.index(min(misses))]


def test_only_settled_runs_are_kept():
    print("searching a ring whose vring never stops moving", flush=True)
    ring = LinearRing(moving=[-10e-3] * model.SEARCH_RUNS)
    with pytest.raises(SimulationError, match="still moved"):
        model.zero_detuning(ring, code_frequency(5, 60), 5, 20, STEP)
    assert len(ring.runs) == model.SEARCH_RUNS


def test_target_out_of_reach_fails():
    print("searching for a target 40% below every code", flush=True)
    ring = LinearRing(offset=0.4 * BASE)
    with pytest.raises(SimulationError, match="not reached"):
        model.zero_detuning(ring, BASE + STEP * 64, 0, 64, STEP)


@pytest.mark.parametrize("steps", [[(100, 600e6), (110, 601.5e6)], [(110, 601.5e6), (100, 600e6)]])
def test_secant_gain_from_two_readings_in_either_order(steps):
    assert model.secant_gain(steps, 120e3) == pytest.approx(150e3)


def test_secant_gain_skips_near_codes_and_takes_an_earlier_one():
    steps = [(100, 600e6), (110, 601.5e6), (112, 601.0e6)]
    # 112 lies 2 codes from 110, so the slope runs from 100
    assert model.secant_gain(steps, 120e3) == pytest.approx(1.0e6 / 12)


@pytest.mark.parametrize("steps", [[], [(100, 600e6)], [(100, 600e6), (102, 601e6)],
                                   [(100, 600e6), (110, 599e6)], [(100, 600e6), (110, 610e6)]])
def test_secant_gain_falls_back_on_the_nominal_gain(steps):
    assert model.secant_gain(steps, 120e3) == 120e3


def test_limits_are_the_ring_decks():
    assert ringdeck.DRIFT_LIMIT == pytest.approx(3e-3)
    assert ringdeck.JUMP == pytest.approx(0.03)
