"""DAC bench: the current's move at each band hop"""

import math

import pytest

from benches.dac import hop_codes, hop_pairs, hop_steps, worst_hop
from ilcm.spice import SimulationError

LSB = 35e-9


def linear(unit, base=150e-6):
    """A DAC whose coarse step is unit fine steps."""
    return lambda coarse, fine: base + LSB * (unit * coarse + fine)


def currents(dac, pairs):
    return {code: dac(*code) for code in hop_codes(pairs)}


def test_pairs_move_the_fine_code_by_the_step():
    pairs = hop_pairs(66)
    assert len(pairs) == 126
    assert ("up", 40, (40, 112), (41, 46)) in pairs
    assert ("down", 40, (41, 15), (40, 81)) in pairs


def test_known_moves_of_a_coarse_unit_off_the_step():
    pairs = hop_pairs(80)
    steps = hop_steps(currents(linear(66.2), pairs), pairs, LSB)
    for direction, _, move in steps:
        assert move == pytest.approx(-13.8 if direction == "up" else 13.8, abs=1e-6)


def test_matched_step_moves_nothing():
    pairs = hop_pairs(66)
    steps = hop_steps(currents(linear(66.0), pairs), pairs, LSB)
    assert max(abs(move) for _, _, move in steps) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_hop_either_order(first, second):
    steps = [("up", 3, first), ("down", 9, second)]
    assert worst_hop(steps)[2] == -0.7
    assert worst_hop(list(reversed(steps)))[2] == -0.7


def test_missing_or_garbled_current_fails():
    pairs = hop_pairs(66)
    values = currents(linear(66.0), pairs)
    del values[(41, 46)]
    with pytest.raises(SimulationError):
        hop_steps(values, pairs, LSB)
    values = currents(linear(66.0), pairs)
    values[(41, 46)] = math.nan
    with pytest.raises(SimulationError):
        hop_steps(values, pairs, LSB)
    with pytest.raises(SimulationError):
        hop_steps(currents(linear(66.0), pairs), pairs, 0.0)


def test_step_beyond_the_fine_range_fails():
    with pytest.raises(SimulationError):
        hop_pairs(113)
    with pytest.raises(SimulationError):
        worst_hop([])
