"""DAC current as the bias filter's bypass opens"""

import numpy as np
import pytest

from benches import model
from ilcm.spice import SimulationError

LSB = 34e-9


def current(step, spike=0.0):
    times = np.linspace(0, model.BYPASS_STOP, 3001)
    values = np.full(times.size, 180e-6)
    after = times > model.BYPASS_EDGE
    values[after] += step * LSB
    values[np.argmax(after) + 2] += spike * LSB
    return times, values


@pytest.mark.parametrize("step", [2.0, -0.5])
def test_step_in_fine_steps(step):
    moved, largest = model.bypass_figures(*current(step), LSB)
    assert moved == pytest.approx(step, abs=0.01)
    assert largest == pytest.approx(step, abs=0.01)


@pytest.mark.parametrize("spike", [-40.0, 25.0])
def test_largest_move_keeps_its_sign(spike):
    moved, largest = model.bypass_figures(*current(0.3, spike), LSB)
    assert moved == pytest.approx(0.3, abs=0.01)
    assert largest == pytest.approx(0.3 + spike, abs=0.01)


def test_step_before_the_edge_counts_nothing():
    times, values = current(0.0)
    values[times < model.BYPASS_EDGE - model.BYPASS_WINDOW] += 5 * LSB
    moved, _ = model.bypass_figures(times, values, LSB)
    assert moved == pytest.approx(0.0, abs=0.01)


def test_short_run_fails():
    times, values = current(1.0)
    kept = times < model.BYPASS_STOP / 2
    with pytest.raises(SimulationError, match="short of"):
        model.bypass_figures(times[kept], values[kept], LSB)
