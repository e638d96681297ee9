"""Injection and TDC phase measurements."""

import numpy as np
import pytest

from ilcm import phase

HALF = 625e-12
WIDTH = 200e-12
NULL = 120e-12
BETA = 0.9


def injected_ring(positions, beta=BETA, null=NULL):
    """Crossings of a ring whose crossing nearest each pulse centre sits at the
    given position after the pulse start; each pulse moves every later
    crossing by -beta times the distance from the null."""
    crossings, starts, origin = [], [], 0.0
    for position in positions:
        nearest = origin + 30 * HALF
        starts.append(nearest - position)
        crossings += list(origin + HALF * np.arange(30))
        origin = nearest - beta * (position - null)
    crossings += list(origin + HALF * np.arange(30))
    starts = np.array(starts)
    return np.array(crossings), starts, starts + WIDTH


def test_correction_curve_known_answer():
    positions = np.array([40e-12, 80e-12, 120e-12, 160e-12])
    crossings, starts, stops = injected_ring(positions)
    found, corrections = phase.correction_curve(crossings, starts, stops, 4e-9, 5e-9)
    assert found == pytest.approx(positions[:-1], abs=1e-15)
    assert corrections == pytest.approx(-BETA * (positions[:-1] - NULL), abs=1e-15)


def test_correction_curve_needs_crossings_before_the_pulse():
    crossings, starts, stops = injected_ring([100e-12, 100e-12])
    with pytest.raises(ValueError):
        phase.correction_curve(crossings, starts, stops, 0.5e-9, 5e-9)


def test_correction_curve_refuses_garbled_input():
    crossings, starts, stops = injected_ring([100e-12, 100e-12])
    with pytest.raises(ValueError):
        phase.correction_curve(crossings[::-1], starts, stops, 4e-9, 5e-9)
    with pytest.raises(ValueError):
        phase.correction_curve(crossings, starts, stops[:1], 4e-9, 5e-9)
    with pytest.raises(ValueError):
        phase.correction_curve(crossings, starts, starts - 1e-12, 4e-9, 5e-9)


def test_null_and_beta_known_answer():
    positions = np.linspace(0, 240e-12, 13)
    corrections = -0.9 * (positions - 130e-12)
    null, beta = phase.null_and_beta(positions, corrections, 40e-12)
    assert null == pytest.approx(130e-12, abs=1e-15)
    assert beta == pytest.approx(0.9, abs=1e-9)


def test_null_and_beta_any_order():
    positions = np.array([0, 50, 100, 150, 200]) * 1e-12
    corrections = np.array([60, 40, 5, -30, -70]) * 1e-12
    order = [3, 0, 4, 1, 2]
    assert phase.null_and_beta(positions[order], corrections[order], 60e-12) == pytest.approx(
        phase.null_and_beta(positions, corrections, 60e-12))


def test_null_and_beta_catches_a_swapped_sign():
    positions = np.linspace(0, 240e-12, 13)
    with pytest.raises(ValueError):
        phase.null_and_beta(positions, 0.9 * (positions - 130e-12), 40e-12)


def test_null_and_beta_refuses_two_nulls_and_bad_input():
    positions = np.linspace(0, 400e-12, 9)
    corrections = np.array([1, -1, 1, -1, -1, -1, -1, -1, -1]) * 1e-12
    with pytest.raises(ValueError):
        phase.null_and_beta(positions, corrections, 40e-12)
    with pytest.raises(ValueError):
        phase.null_and_beta(positions[:4], corrections, 40e-12)
    with pytest.raises(ValueError):
        phase.null_and_beta([0.0, np.nan, 1.0], [1.0, 0.0, -1.0], 1.0)


def test_flip_code_both_polarities_and_orders():
    assert phase.flip_code([0, 8, 16, 24], [1, 1, 0, 0]) == 16
    assert phase.flip_code([24, 0, 16, 8], [0, 1, 0, 1]) == 16
    assert phase.flip_code([0, 8, 9, 10], [0, 0, 1, 1]) == 9


def test_flip_code_refuses_noise_and_garbage():
    with pytest.raises(ValueError):
        phase.flip_code([0, 8, 16, 24], [1, 0, 1, 0])
    with pytest.raises(ValueError):
        phase.flip_code([0, 8, 16], [1, 1, 1])
    with pytest.raises(ValueError):
        phase.flip_code([0, 8], [1, 2])
    with pytest.raises(ValueError):
        phase.flip_code([0, 0], [1, 0])
    with pytest.raises(ValueError):
        phase.flip_code([], [])


def test_ring_phase_known_answer():
    rising = np.array([0.0, 1.0, 3.0])
    assert phase.ring_phase([0.25, 1.5, 2.5], rising) == pytest.approx([0.25, 0.25, 0.75])
    with pytest.raises(ValueError):
        phase.ring_phase([3.5], rising)


def johnson(state):
    return sum(int((state - stage) % 8 < 4) << (3 - stage) for stage in range(4))


def tdc_samples(widths, count=400, offset=0.03, first=0.5):
    """Samples evenly spread over the cycle of a TDC whose states have the
    given widths in LSB, the first state starting at the offset."""
    edges = offset + np.concatenate([[0], np.cumsum(widths)]) / 8
    phases = (np.arange(count) + first) / count
    states = np.searchsorted(edges, np.where(phases < offset, phases + 1, phases), side="right") - 1
    words = np.array([johnson(state % 8) for state in states], dtype=float)
    return phases, words


def test_tdc_dnl_known_answer():
    widths = np.array([1.2, 0.8, 1.0, 1.0, 1.1, 0.9, 1.0, 1.0])
    phases, words = tdc_samples(widths)
    states, dnl = phase.tdc_dnl(phases, words)
    by_state = dict(zip(states, dnl))
    expected = {johnson(state): widths[state] - 1 for state in range(8)}
    for state, value in expected.items():
        assert by_state[state] == pytest.approx(value, abs=0.03)
    assert phase.worst(dnl) == pytest.approx(0.2, abs=0.03)


def test_tdc_dnl_boundary_across_the_cycle_end():
    widths = np.array([1.2, 0.8, 1.0, 1.0, 1.1, 0.9, 1.0, 1.0])
    phases, words = tdc_samples(widths, offset=0.0006, first=0.9)
    states, dnl = phase.tdc_dnl(phases, words)
    assert phase.worst(dnl) == pytest.approx(0.2, abs=0.03)


def test_tdc_dnl_any_order():
    phases, words = tdc_samples(np.array([1.2, 0.8, 1.0, 1.0, 1.1, 0.9, 1.0, 1.0]))
    order = np.random.default_rng(7).permutation(phases.size)
    assert sorted(phase.tdc_dnl(phases[order], words[order])[1]) == pytest.approx(
        sorted(phase.tdc_dnl(phases, words)[1]))


def test_tdc_dnl_refuses_broken_arcs_and_missing_states():
    phases, words = tdc_samples(np.ones(8))
    broken = words.copy()
    broken[10] = words[200]
    with pytest.raises(ValueError):
        phase.tdc_dnl(phases, broken)
    with pytest.raises(ValueError):
        phase.tdc_dnl(phases[:150], words[:150])
    with pytest.raises(ValueError):
        phase.tdc_dnl(phases + 1, words)


def test_worst_in_both_orders():
    assert phase.worst([0.1, -0.3]) == pytest.approx(0.3)
    assert phase.worst([-0.3, 0.1]) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        phase.worst([])


def test_codes_from_ratio():
    assert phase.codes_from_ratio(0.001, 0.0002) == pytest.approx(5)
    assert phase.codes_from_ratio(-0.001, 0.0002) == pytest.approx(-5)
    with pytest.raises(ValueError):
        phase.codes_from_ratio(0.001, 0)
