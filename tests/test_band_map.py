"""Band map of the model bench"""

from unittest import mock

import numpy as np
import pytest

from benches import model
from ilcm.spice import SimulationError

HELD = 1.10
OFFSET = 0.012
SAMPLED = list(range(0, 64, model.BAND_SAMPLE)) + [63]


def vctl_of(coarse, fine):
    return 1.03 + 0.005 * coarse + 0.00004 * fine


def band_log(vctl=vctl_of, pinned=HELD - 0.004, skip=None):
    """Operating points where vring follows vctl by OFFSET above the held
    vring and stops at `pinned` below it."""
    lines = []
    for coarse in SAMPLED:
        for fine in (0, model.FINE_MID, model.FINE_TOP):
            if (coarse, fine) == skip:
                continue
            control = vctl(coarse, fine)
            vring = control + OFFSET if control >= HELD else max(pinned, control + OFFSET)
            lines += [f"vring_c{coarse}_f{fine} = {vring:.10e}", f"vctl_c{coarse}_f{fine} = {control:.10e}"]
    return "\n".join(lines)


def band_map(log):
    with mock.patch.object(model, "run", lambda deck, name: log), \
            mock.patch.object(model, "supply_deck", lambda *args, **kwargs: ""):
        return model.band_vrings({}, HELD)


def test_codes_below_the_held_vring_follow_vctl():
    print("band map with vring pinned below the held vring")
    bands = band_map(band_log())
    assert bands.shape == (64, 3)
    assert bands[0, 0] == pytest.approx(vctl_of(0, 0) + OFFSET, abs=1e-9)
    assert bands[63, 2] == pytest.approx(vctl_of(63, 127) + OFFSET, abs=1e-9)
    assert bands[4, 1] == pytest.approx(vctl_of(4, 64) + OFFSET, abs=1e-9)
    assert np.all(np.diff(bands[:, 1]) > 0)


def test_codes_above_keep_their_own_vring():
    # a regulator whose offset shrinks to zero at the top code
    def measured_log():
        text = band_log()
        lines = []
        for line in text.splitlines():
            name, value = line.split(" = ")
            if name.startswith("vring_c63"):
                value = f"{float(value) - OFFSET:.10e}"
            lines.append(f"{name} = {value}")
        return "\n".join(lines)
    bands = band_map(measured_log())
    assert bands[63, 2] == pytest.approx(vctl_of(63, 127), abs=1e-9)
    assert bands[0, 0] == pytest.approx(vctl_of(0, 0) + OFFSET, abs=1e-9)


def test_falling_vctl_fails():
    with pytest.raises(SimulationError, match="does not rise"):
        band_map(band_log(vctl=lambda coarse, fine: 1.4 - 0.005 * coarse + 0.00004 * fine))


def test_missing_operating_point_fails():
    with pytest.raises(SimulationError, match="missing"):
        band_map(band_log(skip=(30, model.FINE_MID)))
