"""The loop bench's fallback: its plan, the behavioural fit and the settled state"""

import pytest

from benches import loop
from ilcm.codes import band_step
from ilcm.spice import SimulationError


def test_plan_is_the_whole_run_unless_asked():
    print("unset or 0: the whole settling run; 1: the fallback; anything else fails")
    assert loop.loop_plan(None) is loop.WHOLE
    assert loop.loop_plan("0") is loop.WHOLE
    assert loop.loop_plan("1") is loop.FALLBACK
    for text in ("", "yes", "2", "1.0"):
        with pytest.raises(SimulationError):
            loop.loop_plan(text)


def test_plans_judge_ten_cycles_before_the_step():
    print("both plans judge ten reference cycles, the whole run from cycle 31")
    for plan in (loop.WHOLE, loop.FALLBACK):
        assert plan.cycles - plan.first_judged + 1 == 10
    assert (loop.WHOLE.first_judged, loop.WHOLE.cycles) == (31, 40)


def test_fit_from_fine_gain_and_beta():
    print("800 MHz, 160 kHz a code, beta 0.9: 0.02% a code and a band of the logic's band step")
    fit = loop.settle_fit(800e6, 160e3, 0.9)
    assert fit["fine_gain"] == pytest.approx(2e-4)
    assert fit["band_gain"] == pytest.approx(band_step() * 2e-4)
    assert fit["beta"] == pytest.approx(0.9)
    for bad in ((800e6, 0.0, 0.9), (800e6, 160e3, 0.0), (800e6, -160e3, 0.9)):
        with pytest.raises(SimulationError):
            loop.settle_fit(*bad)


def test_settled_code_is_the_mean_in_the_last_band():
    print("integrators of codes 35, 36, 36 and 36 in band 21: mean 35.75, code 36")
    rows = [{"coarse": 21, "integrator": 2240}, {"coarse": 21, "integrator": 2304},
            {"coarse": 21, "integrator": 2304}, {"coarse": 21, "integrator": 2304}]
    assert loop.settled_code(rows) == (21, 36)
    print("rows in an earlier band are left out of the mean")
    rows = [{"coarse": 20, "integrator": 64 * 120}, {"coarse": 21, "integrator": 64 * 10},
            {"coarse": 21, "integrator": 64 * 12}]
    assert loop.settled_code(rows) == (21, 11)
    with pytest.raises(SimulationError):
        loop.settled_code([])
