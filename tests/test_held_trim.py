"""Trim held from another run in the loop bench"""

import pytest

from benches import loop
from ilcm.spice import SimulationError


def test_no_trim_runs_cal():
    print("no ILCM_HELD_TRIM: CAL runs")
    assert loop.held_trim(None) is None


@pytest.mark.parametrize("text, code", [("0", 0), ("17", 17), (" 63\n", 63)])
def test_trim_code_read(text, code):
    print(f"held trim {text!r}")
    assert loop.held_trim(text) == code


@pytest.mark.parametrize("text", ["", "64", "-1", "17.5", "0x11", "trim 17"])
def test_garbled_trim_fails(text):
    print(f"held trim {text!r} must fail")
    with pytest.raises(SimulationError):
        loop.held_trim(text)
