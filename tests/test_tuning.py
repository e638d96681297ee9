"""Tuning bench solver tests"""

import numpy as np
import pytest

from benches import tuning
from ilcm.spice import SimulationError

HELD = np.linspace(0.9, 1.5, 25)
UNIT = 1e-7                  # fine LSB current
SLOPE = 12.0                 # replica log-current per volt
KNEE = 1.2                   # replica voltage at 500 uA


def dac(base_units, droop=0.0):
    """Base and bit currents at the held voltages, a fine unit of UNIT and
    a coarse unit of 70 fine units; droop is the fractional loss per volt."""
    scale = 1 - droop * (HELD - HELD[0])
    weights = [70 * 2 ** bit for bit in range(5, -1, -1)] + [2 ** bit for bit in range(6, -1, -1)]
    bits = np.array([[w * UNIT * s for w in weights] for s in scale])
    return base_units * UNIT * scale, bits


def replica_fit():
    return np.polyfit(HELD, np.log(500e-6) + SLOPE * (HELD - KNEE), 4)


def expected(current):
    return KNEE + np.log(current / 500e-6) / SLOPE


def test_operating_point_of_known_replica():
    base, bits = dac(2000)
    current, vctl = tuning.code_vctl(HELD, base, bits, replica_fit())
    total = (2000 + 70 * np.arange(64)[:, None] + np.arange(128)[None, :]) * UNIT
    assert np.allclose(current, total, rtol=1e-9)
    assert np.allclose(vctl, expected(total), atol=1e-7)

    # one fine step moves vctl by ln(1 + 1/units) / SLOPE, largest at the bottom
    steps = np.diff(vctl, axis=1)
    assert steps[0, 0] == pytest.approx(np.log1p(1 / 2000) / SLOPE, rel=1e-3)
    assert steps[0, 0] > steps[63, 0]


def test_drooping_dac_settles_lower():
    base, bits = dac(2000, droop=0.05)
    _, vctl = tuning.code_vctl(HELD, base, bits, replica_fit())
    _, ideal = tuning.code_vctl(HELD, *dac(2000), replica_fit())
    assert np.all(vctl < ideal)


def test_operating_point_outside_held_range_fails():
    base, bits = dac(200000)
    with pytest.raises(SimulationError):
        tuning.code_vctl(HELD, base, bits, replica_fit())


def curve(freqs, vring=None):
    vring = np.linspace(1.0, 1.4, len(tuning.CURVE_CODES)) if vring is None else vring
    return {code: (f, v, v - 0.004, 1e-3 * v) for code, f, v in zip(tuning.CURVE_CODES, freqs, vring)}


def test_ring_curve_sorted_by_vring():
    # codes listed from the highest vring down
    freqs = np.linspace(1200e6, 500e6, len(tuning.CURVE_CODES))
    vrings = np.linspace(1.4, 1.0, len(tuning.CURVE_CODES))
    freq, vring, vctl, current = tuning.ring_curve(curve(freqs, vrings))
    assert np.all(np.diff(vring) > 0)
    assert freq[0] == pytest.approx(500e6)
    assert vctl[0] == pytest.approx(0.996)


def test_ring_curve_not_rising_fails():
    freqs = np.linspace(500e6, 1200e6, len(tuning.CURVE_CODES))
    freqs[3], freqs[4] = freqs[4], freqs[3]
    with pytest.raises(SimulationError):
        tuning.ring_curve(curve(freqs))
