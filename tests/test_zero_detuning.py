"""Zero-detuning search of the model bench"""

import pytest

from benches import model
from ilcm.spice import SimulationError

BASE = 560e6
STEP = 120e3


class LinearRing:
    """Free-running frequency that rises by STEP a fine code and 80 fine codes a band."""

    def __init__(self, offset=0.0):
        self.offset = offset
        self.runs = []

    def free_run(self, coarse, fine):
        self.runs.append((coarse, fine))
        return BASE + STEP * (80 * coarse + fine) + self.offset, {"vring": 1.0}


def test_search_lands_on_the_nearest_code():
    ring = LinearRing()
    target = BASE + STEP * (80 * 5 + 70.4)
    coarse, fine, frequency, _ = model.zero_detuning(ring, target, 5, 20, STEP)
    assert (coarse, fine) == (5, 70)
    assert frequency == pytest.approx(target - 0.4 * STEP)


def test_fine_code_past_a_rail_moves_the_band_both_ways():
    for start, target_band in ((3, 5), (7, 5)):
        ring = LinearRing()
        target = BASE + STEP * (80 * target_band + 64)
        coarse, fine, _, _ = model.zero_detuning(ring, target, start, 64, STEP)
        assert (coarse, fine) == (target_band, 64)
        assert len(ring.runs) == 2


def test_closest_run_is_kept_when_none_is_close():
    # The first code misses by 0.8%, within reach, and the step given is a third of the true one.
    ring = LinearRing()
    target = BASE + STEP * (80 * 5 + 60)
    coarse, fine, frequency, _ = model.zero_detuning(ring, target, 5, 20, STEP / 3)
    assert len(ring.runs) == model.SEARCH_RUNS
    misses = [abs(BASE + STEP * (80 * c + f) - target) for c, f in ring.runs]
    assert abs(frequency - target) == pytest.approx(min(misses))
    assert (coarse, fine) == ring.runs[misses.index(min(misses))]


def test_target_out_of_reach_fails():
    # every code runs 40% fast, as with a bias current far too high
    ring = LinearRing(offset=0.4 * BASE)
    with pytest.raises(SimulationError, match="not reached"):
        model.zero_detuning(ring, BASE + STEP * 64, 0, 64, STEP)
