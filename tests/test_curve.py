"""Correction curve for the model"""

import numpy as np
import pytest

from ilcm.curve import model_curve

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

