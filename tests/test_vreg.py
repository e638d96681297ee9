"""Regulator bench measurement tests"""

import math

import numpy as np
import pytest

from benches import vreg
from ilcm.spice import SimulationError

AT = 150e-9
STOP = 300e-9
CYCLE = 0.2e-9


def report(name, value):
    print(f"{name} = {value!r}", flush=True)


def cycles(response, current=None):
    """Cycle means on a regular grid, vring from a function of time after AT."""
    time = np.arange(100e-9, STOP, CYCLE) + CYCLE / 2
    after = np.clip(time - AT, 0, None)
    means = {"time": time, "vring": 1.2 + response(after) * (time > AT)}
    means["current"] = np.zeros_like(time) if current is None else current(after) * (time > AT)
    means["vctl"] = np.full_like(time, 1.2)
    return means


def first_order(size, tau):
    return lambda t: size * (1 - np.exp(-t / tau))


def second_order(size, damping, natural):
    damped = natural * math.sqrt(1 - damping ** 2)
    phase = math.acos(damping)

    def response(t):
        decay = np.exp(-damping * natural * t) / math.sqrt(1 - damping ** 2)
        return size * (1 - decay * np.sin(damped * t + phase))
    return response


def test_settle_of_first_order_step():
    tau = 4e-9
    settle, overshoot, size = vreg.step_response(cycles(first_order(1e-3, tau)), AT, STOP)
    report("settle_ns", settle * 1e9)
    assert settle == pytest.approx(tau * math.log(10), abs=CYCLE)
    assert overshoot == pytest.approx(0, abs=1e-3)
    assert size == pytest.approx(1e-3, rel=1e-3)


def test_settle_of_falling_step_equals_rising():
    tau = 6e-9
    rising = vreg.step_response(cycles(first_order(1e-3, tau)), AT, STOP)[0]
    falling = vreg.step_response(cycles(first_order(-1e-3, tau)), AT, STOP)[0]
    assert falling == pytest.approx(rising, abs=CYCLE)
    assert falling == pytest.approx(tau * math.log(10), abs=CYCLE)


def test_overshoot_of_second_order_step():
    damping = 0.5
    settle, overshoot, _ = vreg.step_response(cycles(second_order(2e-3, damping, 2 * math.pi * 50e6)), AT, STOP)
    expected = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    report("overshoot", overshoot)
    assert overshoot == pytest.approx(expected, abs=0.01)
    assert 3e-9 < settle < 20e-9


def test_settle_takes_the_last_excursion():
    # a late bump outside the band after an early settling
    def response(t):
        return 1e-3 * (1 - np.exp(-t / 2e-9)) + 0.3e-3 * ((t > 20e-9) & (t < 25e-9))
    settle = vreg.step_response(cycles(response), AT, STOP)[0]
    assert settle == pytest.approx(25e-9, abs=2 * CYCLE)


def test_unsettled_step_fails():
    with pytest.raises(SimulationError):
        vreg.step_response(cycles(lambda t: 1e-3 * t / 80e-9), AT, STOP)


def test_missing_step_fails():
    with pytest.raises(SimulationError):
        vreg.step_response(cycles(lambda t: 0 * t), AT, STOP)


def test_short_window_fails():
    means = cycles(first_order(1e-3, 4e-9))
    keep = means["time"] > AT - 0.3e-9
    with pytest.raises(SimulationError):
        vreg.step_response({key: value[keep] for key, value in means.items()}, AT, STOP)


def test_load_impedance_and_peak():
    ohms, delivered = 5.0, 50e-6

    # a dip to four times the final drop, recovered within 20 ns
    def response(t):
        return -delivered * ohms * (1 + 3 * np.exp(-t / 5e-9))
    low, peak = vreg.load_response(cycles(response, lambda t: delivered + 0 * t), AT, STOP)
    report("z_low", low)
    assert low == pytest.approx(ohms, rel=1e-3)
    assert peak == pytest.approx(4 * ohms, rel=0.02)


def test_load_with_no_current_fails():
    with pytest.raises(SimulationError):
        vreg.load_response(cycles(lambda t: -1e-4 + 0 * t, lambda t: 0 * t), AT, STOP)


def test_reference_run_removes_a_creep():
    tau = 4e-9

    def creep(t):
        return 0.5e-3 * (1 - np.exp(-t / 60e-9))
    stepped = cycles(lambda t: creep(t) + first_order(1e-3, tau)(t))
    reference = cycles(creep)

    # drawn on a shifted grid, as a run without the step has its own cycles
    reference = {key: value for key, value in reference.items()}
    reference["time"] = reference["time"] + CYCLE / 3
    settle, _, size = vreg.step_response(vreg.relative(stepped, reference), AT, STOP)
    assert size == pytest.approx(1e-3, rel=0.02)
    assert settle == pytest.approx(tau * math.log(10), abs=2 * CYCLE)
    assert vreg.step_response(stepped, AT, STOP)[2] > 1.3e-3
