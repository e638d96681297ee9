"""Closed loop of the logic around the model, in Icarus"""

import shutil

import pytest

from model import Parameters, Ring
from model.cosim import Events, Start, lock_time, run


def need_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def test_reference_step_from_tracking(tmp_path):
    need_icarus()
    print("tracking at 800 MHz, then a 100 ps reference step")
    parameters = Parameters()
    coarse, fine = Ring(parameters).codes_for(800e6)
    writes = [(0x0, 0), (0x7, coarse), (0x8, round(fine)), (0x0, 2 | 0b1111 << 2)]
    rows = run(parameters, 60, Start(writes=writes, deposits={"skip": 0}),
               Events(reference_step=[(40, 100e-12)]), folder=tmp_path)
    assert len(rows) == 60
    before = rows[40]["phase_error"]
    assert abs(before) < 10e-12
    assert rows[41]["phase_error"] - before == pytest.approx(100e-12, abs=1e-12)

    # the default curve removes 70 of the 100 ps in one edge
    assert rows[42]["phase_error"] == pytest.approx(rows[41]["phase_error"] * 0.3, abs=3e-12)
    assert all(row["edges"] == 16 for row in rows[:60])


def test_lock_time_from_reset(tmp_path):
    need_icarus()
    print("reset to lock at ratio 16")
    rows = run(Parameters(), 1200, folder=tmp_path)
    time = lock_time(rows)
    assert time is not None
    assert 5e-6 < time < 20e-6
    assert rows[-1]["edges"] == 16
