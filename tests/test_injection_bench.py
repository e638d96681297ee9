"""Reading of the injection bench's runs"""

import numpy as np
import pytest

from benches import injection
from ilcm import phase

PERIOD = 20e-9
FREE = 600e6
STEP_TIME = 1e-12


def ring_table(held, slower, drift=0.0, pulses=6, free=FREE):
    """Stage 1 of a ring whose frequency rises by 0.3% for 5 ns in every
    reference cycle and drifts by `drift` a second; each pulse holds it back
    by `held` seconds (one value, or one a pulse), and between pulses with
    injection on it runs `slower` Hz slower."""
    starts = 12.7e-9 + PERIOD * np.arange(pulses)
    virtual = starts[-1] + PERIOD * np.arange(1, injection.FREE_CYCLES + 1)
    off = starts[-1] + PERIOD / 2
    time = np.arange(0, virtual[-1] + 3e-9, STEP_TIME)

    # frequency, then phase by summing it, with a step at each pulse
    within = (time - starts[0]) % PERIOD
    frequency = free * (1 + np.where((within >= 8e-9) & (within < 13e-9), 3e-3, 0.0)) + drift * time
    frequency -= np.where(time < off, slower, 0.0)
    turns = np.cumsum(frequency) * STEP_TIME
    for start, back in zip(starts, np.broadcast_to(held, starts.shape)):
        turns -= np.where(time >= start + 100e-12, back * free, 0.0)
    difference = 0.5 * np.sin(2 * np.pi * turns)
    table = {"time": time, "v(xring.p1)": 0.9 + difference, "v(xring.n1)": 0.9 - difference}
    return table, starts, starts + 190e-12, virtual


def test_read_tail_takes_the_bias_off_and_reads_no_shift():
    print("ring held back 30 ps a pulse, the same frequency with injection on and off")
    table, starts, stops, virtual = ring_table(30e-12, 0.0)
    _, corrections, bias, free, step, _ = injection.read_tail(table, starts, stops, virtual)
    assert bias == pytest.approx(-9.8e-12, abs=1e-12)
    assert corrections - bias == pytest.approx(np.full(corrections.size, 30e-12), abs=0.3e-12)
    assert free == pytest.approx(FREE * (1 + 3e-3 / 4), rel=2e-6)
    assert step == pytest.approx(0.0, abs=2e3)


def test_read_tail_step_has_the_sign_of_a_slower_injected_ring():
    for drift in (0.0, 2e12, -2e12):
        print(f"ring 60 kHz slower between pulses with injection on, drifting {drift:g} Hz/s")
        table, starts, stops, virtual = ring_table(10e-12, 60e3, drift)
        step = injection.read_tail(table, starts, stops, virtual)[4]
        assert step == pytest.approx(60e3, abs=3e3)


def test_read_tail_needs_the_free_cycles():
    table, starts, stops, virtual = ring_table(10e-12, 0.0)
    cut = table["time"] < virtual[-1] - 5e-9
    short = {name: values[cut] for name, values in table.items()}
    with pytest.raises(ValueError):
        injection.read_tail(short, starts, stops, virtual)


def test_held_correction_reads_pairs_of_pulses():
    print("corrections alternating about 15 ps, then settling from below")
    held, moved, spread = injection.held_correction([40e-12, 9e-12, 21e-12, 10e-12, 20e-12])
    assert held == pytest.approx(15e-12) and moved == pytest.approx(0.0, abs=1e-18) and spread == pytest.approx(12e-12)
    held, moved, spread = injection.held_correction([5e-12, 8e-12, 11e-12, 14e-12, 17e-12])
    assert held == pytest.approx(12.5e-12) and moved == pytest.approx(6e-12) and spread == pytest.approx(9e-12)
    # the order of the pairs does not change the difference
    assert injection.held_correction([0, 30e-12, 10e-12, 10e-12, 10e-12])[1] == pytest.approx(10e-12)
    assert injection.held_correction([0, 10e-12, 10e-12, 10e-12, 30e-12])[1] == pytest.approx(10e-12)


def test_held_correction_needs_four_finite_pulses():
    with pytest.raises(ValueError):
        injection.held_correction([1e-12, 2e-12, 3e-12])
    with pytest.raises(ValueError):
        injection.held_correction([1e-12, 2e-12, float("nan"), 3e-12])


def test_read_tail_positions_show_the_held_ring_alternating():
    print("ring held back 25 and 5 ps by turns, gaining 15 ps a cycle between pulses")
    held = np.array([25, 5, 25, 5, 25, 5, 25]) * 1e-12
    table, starts, stops, virtual = ring_table(held, 0.0, pulses=held.size)
    positions, corrections = injection.read_tail(table, starts, stops, virtual)[:2]
    assert positions.size == starts.size and corrections.size == starts.size - 1
    moves = np.diff(positions)
    assert moves == pytest.approx(held[:-1] - 15e-12, abs=0.3e-12)
    last = positions[-(injection.HELD_PULSES + 1):]
    assert phase.largest_move(last) == pytest.approx(10e-12, abs=0.3e-12)

    # a ring held back as much as it gains stands still in the pulse
    table, starts, stops, virtual = ring_table(15e-12, 0.0)
    positions = injection.read_tail(table, starts, stops, virtual)[0]
    assert phase.largest_move(positions[-(injection.HELD_PULSES + 1):]) == pytest.approx(0.0, abs=0.3e-12)


class BandRuns:
    """Free runs of a linear band, 0.1 MHz a fine code."""

    def __init__(self, runs):
        self.measured = {code: (600e6 + 0.1e6 * (code[1] - 64), {}) for code in runs}
        self.ran = []

    def free_run(self, coarse, fine):
        self.ran.append((coarse, fine))
        self.measured[coarse, fine] = (600e6 + 0.1e6 * (fine - 64), {})
        return self.measured[coarse, fine]


def test_two_wide_codes_get_a_third_for_the_fine_gain():
    print("band 43 ran at fine 64 and 95 only: one more code for the line")
    ring = BandRuns([(43, 64), (43, 95), (44, 64)])
    fine, _, gain, _ = injection.free_running_code(ring, 43, 95, 603.1e6 - 0.1e6 * 0, {}, 603.1e6)
    assert ring.ran == [(43, 127)]
    assert gain == pytest.approx(0.1e6)
    assert fine == 95


def test_narrow_runs_are_widened_on_the_side_with_room():
    print("band 20 ran at fine 120 and 124: the far code lies below")
    ring = BandRuns([(20, 120), (20, 124)])
    _, _, gain, _ = injection.free_running_code(ring, 20, 124, 606.0e6, {}, 606.0e6)
    assert ring.ran == [(20, 92)]
    assert gain == pytest.approx(0.1e6)
