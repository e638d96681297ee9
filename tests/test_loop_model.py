"""Model step of the loop bench, started from a loop trace"""

import shutil

import numpy as np
import pytest

from benches import loop


def trace(coarse, fine):
    """Forty cycles settled at one code, bb toggling every cycle."""
    return [{"cycle": index + 1, "coarse": coarse, "fine": fine, "integrator": 64 * fine,
             "trim": 32, "bb": index % 2, "slot": 1} for index in range(40)]


CURVE = tuple((x * 1e-12, -0.9 * x * 1e-12) for x in (-300, -200, -100, -50, 0, 50, 100, 200, 300))


@pytest.mark.parametrize("coarse, fine", [(8, 30), (7, 78)])
def test_step_from_either_band(tmp_path, monkeypatch, coarse, fine):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    print(f"model step from a loop settled at coarse {coarse}, fine {fine}, search band 8")
    response = loop.model_response(12, 8, 150e3, 32, CURVE, trace(coarse, fine), 0.0)

    # one injection takes back most of the step, and the output then stays on it
    assert 0.85 < response[0] < 1.0, response
    assert np.all(np.abs(response - 1) < 0.1), response


def cal_row(cycle, state, trim, error=0):
    return {"cycle": cycle, "state": state, "trim": trim, "bb": 0, "calibration_error": error}


def test_cal_outcome_ended_and_failed():
    print("CAL that ends in TRACK, one that leaves for ACQUIRE, one with the error set")
    done = [cal_row(1, 6, 30), cal_row(2, 6, 31), cal_row(3, 7, 31)]
    assert loop.cal_outcome(done) == (31, 0, 3)
    first_failure = [cal_row(1, 6, 1), cal_row(2, 6, 0), cal_row(3, 4, 32)]
    assert loop.cal_outcome(first_failure) == (0, 4, 3)
    second = [cal_row(1, 6, 5), cal_row(2, 9, 5, error=1)]
    assert loop.cal_outcome(second) == (5, 9, 2)
    with pytest.raises(Exception):
        loop.cal_outcome([cal_row(1, 6, 30)])
