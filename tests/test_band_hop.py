"""Band hop study: windows and drifts against a reference whose period moves"""

import numpy as np
import pytest

from benches import band_hop

RATIO = band_hop.RATIO


def chirped(cycles=30, period=20e-9, chirp=-2e-13):
    """Reference edges whose period shortens by chirp a cycle."""
    periods = period + chirp * np.arange(cycles)
    return np.concatenate([[10e-9], 10e-9 + np.cumsum(periods)])


def locked_output(reference, offsets=None):
    """Output edges on each cycle's own grid, the first at the reference
    edge plus an offset that is constant through the cycle."""
    edges = []
    for cycle, (start, stop) in enumerate(zip(reference[:-1], reference[1:])):
        offset = 0.0 if offsets is None else offsets[cycle]
        edges.extend(start + offset + (stop - start) / RATIO * np.arange(RATIO))
    return np.array(edges)


def test_locked_edges_on_a_chirped_reference_deviate_nothing():
    reference = chirped()
    deviations = band_hop.window_deviations(reference, locked_output(reference))
    assert max(deviations.values()) == pytest.approx(0.0, abs=0.05e-12)


def test_known_step_in_one_window():
    reference = chirped()
    offsets = np.zeros(30)
    offsets[15] = 12e-12
    deviations = band_hop.window_deviations(reference, locked_output(reference, offsets))
    assert deviations[6] == pytest.approx(12e-12, abs=0.1e-12)
    assert deviations[16] == pytest.approx(0.0, abs=0.1e-12)
    assert deviations[5] == pytest.approx(0.0, abs=0.1e-12)


def test_drift_of_a_slow_ring_reads_negative_in_every_cycle():
    reference = chirped()
    output = []
    for start, stop in zip(reference[:-1], reference[1:]):
        slow = (stop - start) / RATIO * (1 + 1e-4)
        output.extend(start + slow * np.arange(RATIO))
    drifts = band_hop.cycle_drifts(reference, np.array(output))
    assert drifts.size == 30
    assert np.all(drifts < 0)
    assert np.max(np.abs(drifts + 2e-12)) < 0.05e-12


def test_missing_edge_fails():
    reference = chirped()
    output = np.delete(locked_output(reference), 100)
    with pytest.raises(ValueError):
        band_hop.window_deviations(reference, output)
