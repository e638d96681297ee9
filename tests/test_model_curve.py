"""Injection curve of the model bench"""

from unittest import mock

import numpy as np
import pytest

from benches import injection, model
from ilcm import phase
from ilcm.spice import SimulationError
from model.parameters import Parameters

NULL = 245e-12
BETA = 0.9
NEAR_PS = [-36, -22, -9, -3, 4, 11, 25, 38]
FAR_PS = [-150, -70, 70, 150]
FREE = 600.12e6
RATIO = 12


def corrections_at(offsets, beta=BETA):
    """A line of slope -beta within the span of the null, half as steep beyond."""
    offsets = np.asarray(offsets)
    inner = np.clip(offsets, -injection.BETA_SPAN, injection.BETA_SPAN)
    return -beta * inner - 0.5 * beta * (offsets - inner)


def sweep(near=NEAR_PS, beta=BETA):
    offsets = np.array(near + FAR_PS) * 1e-12
    return NULL + offsets, corrections_at(offsets, beta)


@pytest.mark.parametrize("beta", [0.9, 0.45])
def test_fit_reads_the_known_null_and_beta(beta):
    null, fitted, count = injection.null_line(*sweep(beta=beta))
    assert fitted == pytest.approx(beta, rel=1e-9)
    assert null == pytest.approx(NULL, abs=1e-16)
    assert count == len(NEAR_PS)


def test_model_takes_the_injection_bench_fit():
    positions, corrections = sweep()
    null, beta, count, shape = model.curve_shape(positions, corrections)
    assert (null, beta, count) == injection.null_line(positions, corrections)
    assert Parameters(correction=shape).beta == pytest.approx(BETA, rel=1e-9)

    # the far points are kept, moved to the null
    kept = dict((round(x * 1e15), y) for x, y in shape)
    for offset in FAR_PS:
        assert kept[offset * 1000] == pytest.approx(float(corrections_at(offset * 1e-12)), abs=1e-18)


def test_swapped_sign_fails():
    positions, corrections = sweep()
    with pytest.raises(ValueError):
        model.curve_shape(positions, -corrections)


def test_two_points_on_a_side_fail():
    # The model's own fit needed two points a side, the injection bench's three.
    positions, corrections = sweep(near=[-30, -10, 5, 12, 25, 38])
    assert phase.null_and_beta(positions, corrections, injection.BETA_SPAN)[1] == pytest.approx(BETA)
    with pytest.raises(ValueError):
        model.curve_shape(positions, corrections)


@pytest.mark.parametrize("positions, corrections", [
    ([], []),
    (NULL + np.array(NEAR_PS) * 1e-12, corrections_at(np.array(NEAR_PS[:-1]) * 1e-12)),
    (NULL + np.array(NEAR_PS[:-1] + [float("nan")]) * 1e-12, corrections_at(np.array(NEAR_PS) * 1e-12)),
])
def test_missing_or_garbled_points_fail(positions, corrections):
    with pytest.raises(ValueError):
        model.curve_shape(positions, corrections)


def curve_run(held_frequency, near=NEAR_PS):
    """What the injection bench's sweep returns: points, the injected and
    free ring's frequencies, the pulse width and the CPU seconds."""
    positions, corrections = sweep(near=near)
    return positions, corrections, held_frequency, FREE, 280e-12, 1.0


def measured(sweeps):
    """injection_curve at N = 12 with the search, the timing run and the
    sweeps replaced; returns its result and the sweep's calls."""
    dc = {"vring_f0": 1.10, f"vring_f{model.FINE_TOP}": 1.12}
    with mock.patch.object(model, "zero_detuning", return_value=(16, 70, FREE, {"vring": 1.1})), \
            mock.patch.object(injection, "timing", return_value=None), \
            mock.patch.object(model.ringdeck, "first_edge_time", return_value=13e-9), \
            mock.patch.object(injection, "correction_curve", side_effect=sweeps) as sweep_run:
        result = model.injection_curve(RATIO, 16, dc, 1.11, 2e-4)
    return result, sweep_run.call_args_list


def test_first_sweep_follows_the_free_ring():
    print("sweep at the free ring's period")
    (beta, shape, null), calls = measured([curve_run(FREE)])
    assert len(calls) == 1
    assert calls[0].args[5] == pytest.approx(RATIO / FREE, rel=1e-12)
    assert beta == pytest.approx(BETA, rel=1e-9)
    assert null == pytest.approx(NULL, abs=1e-16)


def test_one_sided_sweep_runs_again_at_the_injected_period():
    print("a sweep with every near point after the null, then one at the injected ring's period")
    held = FREE * (1 - 4e-4)
    (beta, _, _), calls = measured([curve_run(held, near=[5, 12, 20, 30, 38]), curve_run(FREE)])
    assert len(calls) == 2
    assert calls[1].args[5] == pytest.approx(RATIO / held, rel=1e-12)
    assert calls[1].args[6] != calls[0].args[6]
    assert beta == pytest.approx(BETA, rel=1e-9)


def test_sweeps_that_never_straddle_the_null_fail():
    print(f"{model.CURVE_ATTEMPTS} one-sided sweeps")
    one_sided = [curve_run(FREE, near=[5, 12, 20, 30, 38]) for _ in range(model.CURVE_ATTEMPTS)]
    with pytest.raises(SimulationError):
        measured(one_sided)
