"""Correction curve for the model"""

import numpy as np
import pytest

from ilcm.curve import model_curve, zero_drift_period

NULL = 60e-12
SPAN = 40e-12
NEAR = [-30e-12, -10e-12, 5e-12, 20e-12]


def measured(outer, beta=0.8):
    """Points on a line of slope -beta near the null, and the given points beyond."""
    x = np.array(NEAR + [point[0] for point in outer])
    y = np.array([-beta * value for value in NEAR] + [point[1] for point in outer])
    return NULL + x, y


def test_known_curve_is_moved_to_the_null():
    positions, corrections = measured([(-150e-12, 90e-12), (150e-12, -70e-12)])
    curve = model_curve(positions, corrections, NULL, 0.8, SPAN)
    x = [point[0] for point in curve]
    y = [point[1] for point in curve]
    assert x == pytest.approx([-150e-12, -40e-12, 0.0, 40e-12, 150e-12], abs=1e-16)
    assert y == pytest.approx([90e-12, 32e-12, 0.0, -32e-12, -70e-12], abs=1e-16)


def test_slope_at_the_null_is_minus_beta():
    positions, corrections = measured([(-100e-12, 80e-12), (100e-12, -80e-12)])
    for beta in (0.5, 1.0):
        curve = model_curve(positions, corrections, NULL, beta, SPAN)
        (x1, y1), (x2, y2) = curve[1], curve[3]
        assert -(y2 - y1) / (x2 - x1) == pytest.approx(beta)


def test_points_at_one_position_are_averaged():
    positions, corrections = measured([(-100e-12, 70e-12), (-100e-12, 90e-12), (100e-12, -60e-12)])
    curve = model_curve(positions, corrections, NULL, 0.9, SPAN)
    assert curve[0] == pytest.approx((-100e-12, 80e-12))
    assert len(curve) == 5


def test_points_on_one_side_only_fail():
    positions = NULL + np.array([-100e-12, 10e-12, 20e-12, 100e-12])
    with pytest.raises(ValueError):
        model_curve(positions, [80e-12, -8e-12, -16e-12, -80e-12], NULL, 0.8, SPAN)
    with pytest.raises(ValueError):
        model_curve(2 * NULL - positions, [-80e-12, 8e-12, 16e-12, 80e-12], NULL, 0.8, SPAN)


def test_nothing_beyond_the_span_fails():
    positions, corrections = measured([(-100e-12, 80e-12)])
    with pytest.raises(ValueError):
        model_curve(positions, corrections, NULL, 0.8, SPAN)


@pytest.mark.parametrize("positions, corrections, null, beta", [
    ([], [], NULL, 0.9),
    ([0.0, 1e-10], [1e-11], NULL, 0.9),
    ([0.0, float("nan")], [1e-11, -1e-11], NULL, 0.9),
    ([-1e-10, 2e-10], [1e-11, -1e-11], float("nan"), 0.9),
    ([-1e-10, 2e-10], [1e-11, -1e-11], NULL, -0.9),
    ([[-1e-10], [2e-10]], [1e-11, -1e-11], NULL, 0.9),
])
def test_garbled_input_fails(positions, corrections, null, beta):
    with pytest.raises(ValueError):
        model_curve(positions, corrections, null, beta, SPAN)


T_REF = 20e-9
HALF = 833e-12


def injected_ring(advance, moves=(), cycles=10, beta=0.9, reach=140e-12, start=100e-12):
    """Pulse starts, positions and corrections of a ring whose crossing
    advances by `advance` a reference cycle, injected at T_REF with the
    reference moved by `moves` (ps, one a cycle) and a correction that
    saturates at `reach`."""
    moves = list(moves) + [0] * (cycles - len(moves))
    starts, positions, corrections = [], [], []
    shift, position = 0.0, start
    for index in range(cycles):
        shift -= moves[index] * 1e-12
        starts.append(index * T_REF + shift)
        positions.append(position)
        correction = float(np.clip(-beta * (position - NULL), -reach, reach))
        corrections.append(correction)
        step = T_REF + moves[index + 1] * -1e-12 if index + 1 < cycles else T_REF
        position = position + correction + advance - step
        # keep the crossing nearest the pulse centre
        position = (position - NULL + HALF / 2) % HALF + NULL - HALF / 2
    return np.array(starts), np.array(positions[:-1]), np.array(corrections[:-1])


def test_locked_ring_gives_its_advance():
    for drift in (-35e-12, 18e-12):
        starts, positions, corrections = injected_ring(T_REF + drift, cycles=12)
        assert zero_drift_period(starts, positions, corrections, T_REF, HALF) == pytest.approx(T_REF + drift,
                                                                                                abs=1e-16)


def test_slipping_ring_gives_its_advance():
    # 180 ps a cycle is beyond the pulse's reach, so the crossing slips past the centre
    starts, positions, corrections = injected_ring(T_REF + 180e-12, cycles=12)
    assert np.ptp(positions) > HALF / 2
    assert zero_drift_period(starts, positions, corrections, T_REF, HALF) == pytest.approx(T_REF + 180e-12,
                                                                                            abs=1e-16)
    starts, positions, corrections = injected_ring(T_REF - 180e-12, cycles=12)
    assert zero_drift_period(starts, positions, corrections, T_REF, HALF) == pytest.approx(T_REF - 180e-12,
                                                                                            abs=1e-16)


def test_swept_reference_gives_the_advance():
    # Moves mostly one way, so a median that ignored them would be off.
    moves = [0, 0, 0, -150, -60, -60, -40, -20, -20, -20, 20, -20, 0]
    starts, positions, corrections = injected_ring(T_REF + 25e-12, moves, cycles=len(moves))
    assert zero_drift_period(starts, positions, corrections, T_REF, HALF) == pytest.approx(T_REF + 25e-12,
                                                                                            abs=1e-16)


def test_correction_sign_matters():
    starts, positions, corrections = injected_ring(T_REF + 40e-12, cycles=12)
    wrong = zero_drift_period(starts, positions, -corrections, T_REF, HALF)
    assert abs(wrong - (T_REF + 40e-12)) > 20e-12


def test_first_cycles_are_skipped():
    starts, positions, corrections = injected_ring(T_REF + 30e-12, cycles=6)
    corrections[0] += 300e-12
    corrections[1] += 300e-12
    assert zero_drift_period(starts, positions, corrections, T_REF, HALF, skip=2) == pytest.approx(
        T_REF + 30e-12, abs=1e-16)


@pytest.mark.parametrize("starts, positions, corrections, skip", [
    ([0.0, T_REF, 2 * T_REF], [1e-10, 1e-10], [0.0, 0.0], 1),
    ([0.0, T_REF, 2 * T_REF, 3 * T_REF], [1e-10, 1e-10, 1e-10], [0.0, 0.0], 1),
    ([0.0, T_REF, 2 * T_REF, 3 * T_REF], [1e-10, float("nan"), 1e-10], [0.0, 0.0, 0.0], 1),
    ([0.0, T_REF, T_REF, 3 * T_REF], [1e-10, 1e-10, 1e-10], [0.0, 0.0, 0.0], 1),
    ([0.0, T_REF], [1e-10, 1e-10, 1e-10], [0.0, 0.0, 0.0], 0),
    ([0.0, T_REF, 2 * T_REF, 3 * T_REF], [1e-10, 1e-10, 1e-10], [0.0, 0.0, 0.0], 0.5),
])
def test_garbled_drift_input_fails(starts, positions, corrections, skip):
    with pytest.raises(ValueError):
        zero_drift_period(starts, positions, corrections, T_REF, HALF, skip=skip)
