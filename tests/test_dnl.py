"""TDC sampling plan and zero-detuning search of the dnl bench"""

import numpy as np
import pytest

from benches import dnl
from benches.ringdeck import T_REF
from ilcm.spice import SimulationError

PERIOD = 1.25e-9


def test_samples_walk_once_through_the_cycle():
    first = 50e-9
    times = dnl.sample_times(first, 16, 16, PERIOD)
    assert times.size == 16 * 6

    # every slot walks 1/count of a cycle a period through its own share
    cycles = (times - first - (np.arange(times.size) // 6) * T_REF) / PERIOD
    phases = np.mod(cycles - dnl.FIRST_SLOT, 1)
    assert np.sort(phases) == pytest.approx(np.arange(times.size) / times.size, abs=1e-9)
    by_slot = phases.reshape(16, 6)
    assert by_slot[:, 2] == pytest.approx((2 * 16 + np.arange(16)) / times.size, abs=1e-9)
    assert by_slot[3] == pytest.approx((np.arange(6) * 16 + 3) / times.size, abs=1e-9)

    # two ring cycles between clock edges, for the flops to reset
    assert np.min(np.diff(times)) >= 2 * PERIOD


def test_samples_stay_clear_of_the_pulses():
    first = 50e-9
    for ratio, slots in ((16, 6), (12, 4)):
        period = T_REF / ratio
        times = dnl.sample_times(first, 16, ratio, period)
        within = np.mod(times - first, T_REF) / period
        assert within.min() >= dnl.FIRST_SLOT
        # the sample's ring cycle ends before the next pulse
        assert within.max() + 1 <= ratio - 0.4
        counts = np.bincount(((times - first) // T_REF).astype(int))
        assert np.all(counts == slots)


def test_sampling_plan_refuses_no_slots():
    with pytest.raises(SimulationError):
        dnl.sample_times(50e-9, 16, 5, PERIOD)
    with pytest.raises(SimulationError):
        dnl.sample_times(50e-9, 0, 16, PERIOD)


class LinearRing:
    """Free-running frequency that rises `band` a band and `step` a fine code."""

    def __init__(self, offset=0.0, step=0.1e6, band=6.7e6, drifts=()):
        self.offset, self.step, self.band = offset, step, band
        self.state = {"vring": 1.0}
        self.runs = []
        self.names = []
        self.starts = []
        self.drifts = list(drifts)
        self.drift = 0.0

    def frequency(self, coarse, fine):
        return 800e6 + self.band * (coarse - dnl.GUESS_BAND) + self.step * (fine - 64) + self.offset

    def settle(self, coarse, fine, name):
        self.runs.append((coarse, fine))
        self.names.append(name)
        self.starts.append(dict(self.state))
        self.drift = self.drifts.pop(0) if self.drifts else 0.0
        self.state = {"vring": 1.0 + fine * 1e-4, "xvreg.amp": 1.4 + fine * 1e-4, "xvreg.zero": 1.5}
        return self.frequency(coarse, fine), dict(self.state)


def test_search_lands_near_the_target():
    print("searching linear rings", flush=True)
    # fine gains and band steps that span the corners
    for step, band in ((0.1e6, 6.7e6), (0.07e6, 5e6), (0.14e6, 9.5e6)):
        for offset in (0.0, 5e6, -7e6, 20e6, -20e6, 60e6, -60e6):
            ring = LinearRing(offset, step, band)
            coarse, fine, frequency, gain, state, name = dnl.zero_detuning(ring, 800e6)
            assert abs(frequency - 800e6) <= dnl.ZERO_CODES * max(step, dnl.FINE_STEP * 800e6)
            assert abs(frequency - 800e6) <= 3 * step
            assert 0.5 * step < gain < 2 * step
            assert fine + dnl.FINE_OFFSET <= dnl.FINE_TOP
            assert state["vring"] == pytest.approx(1.0 + fine * 1e-4)
            assert name == ring.names[ring.runs.index((coarse, fine))]
            assert len(ring.runs) <= dnl.SEARCH_RUNS + 1


def test_search_moves_up_a_band_when_the_offset_code_passes_the_top():
    # 800 MHz lies at fine code 123 of the guessed band less one and code 8 of the guessed band
    ring = LinearRing(11.5e6 - 0.1e6 * (123 - 64), step=0.1e6, band=11.5e6)
    coarse, fine, frequency, _, _, _ = dnl.zero_detuning(ring, 800e6)
    assert coarse == dnl.GUESS_BAND and abs(fine - 8) <= dnl.ZERO_CODES
    assert frequency == pytest.approx(800e6, abs=dnl.ZERO_CODES * 0.1e6)


def test_search_fails_when_no_band_reaches():
    ring = LinearRing()
    ring.frequency = lambda coarse, fine: 700e6 + 0.1e6 * fine
    with pytest.raises(SimulationError):
        dnl.zero_detuning(ring, 800e6)


def test_slot_window_spans_the_slots():
    start, stop = dnl.slot_window(16, 1.25e-9)
    assert start == pytest.approx(3.6 * 1.25e-9)
    assert stop == pytest.approx(14.6 * 1.25e-9)
    assert dnl.slot_window(12, 1.25e-9)[1] < stop


def test_slot_window_needs_room():
    with pytest.raises(SimulationError):
        dnl.slot_window(4, 1.25e-9)
    with pytest.raises(SimulationError):
        dnl.slot_window(16, 0.0)


class StartingRing(LinearRing):
    """Linear ring whose first run reads `error` off while its regulator
    still moves by `drift`."""

    def __init__(self, drift, error, offset=0.0):
        super().__init__(offset, drifts=(drift,))
        self.error = error

    def settle(self, coarse, fine, name):
        frequency, state = super().settle(coarse, fine, name)
        return frequency + (self.error if len(self.runs) == 1 else 0.0), state


def test_first_code_starts_from_the_operating_point():
    print("first run with a settled regulator", flush=True)
    ring = StartingRing(drift=0.1e-3, error=0.0, offset=6.1e6)
    coarse, fine, frequency, _, _, name = dnl.zero_detuning(ring, 800e6)
    assert ring.starts[0] == {}
    guess = dnl.GUESS_BAND
    assert ring.runs[0] == (guess, 64) and ring.runs.count((guess, 64)) == 1
    assert ring.names[0] == f"free_{guess}_64"
    assert coarse == guess and fine < 64 and name == f"free_{guess}_{fine}"
    assert frequency == pytest.approx(800e6, abs=0.2e6)


def test_first_code_runs_again_while_the_regulator_moves():
    print("first run with a moving regulator, both signs", flush=True)
    for drift, error in ((2e-3, 25e6), (-2e-3, -25e6)):
        ring = StartingRing(drift=drift, error=error)
        coarse, fine, frequency, _, _, name = dnl.zero_detuning(ring, 800e6)
        guess = dnl.GUESS_BAND
        assert ring.runs[:2] == [(guess, 64), (guess, 64)]
        assert ring.names[:2] == [f"free_{guess}_64", f"free_{guess}_64_again"]
        # the second run starts from where the first ended
        assert ring.starts[1]["vring"] == pytest.approx(1.0064)
        assert (coarse, fine) == (guess, 64) and name == f"free_{guess}_64_again"
        assert frequency == pytest.approx(800e6)


def test_first_run_read_wrong_is_not_kept():
    # a first run that reads 3% high while vring still falls would send the
    # search two bands down
    ring = StartingRing(drift=-0.3e-3, error=25e6)
    dnl.zero_detuning(ring, 800e6)
    assert ring.runs[1] == (dnl.GUESS_BAND, 64)


class FirstRing:
    """A ring whose runs record the start they were given."""

    def __init__(self, failure=None):
        self.state = {"vring": 1.116}
        self.starts = []
        self.failure = failure

    def settle(self, coarse, fine, name):
        self.starts.append((name, dict(self.state)))
        if self.failure and len(self.starts) == 1:
            raise SimulationError(f"{name}: '{self.failure}' in {name}.log")
        return 8e8, {"vring": 1.2}


def test_first_run_starts_from_the_operating_point():
    ring = FirstRing()
    assert dnl.first_run(ring, 41, 64, "free_41_64") == (8e8, {"vring": 1.2})
    assert ring.starts == [("free_41_64", {})]


@pytest.mark.parametrize("failure", ["Warning: singular matrix:  check node xvreg.czero",
                                     "Error: 3.20071e+179, 2 out of range for ^"])
def test_first_run_again_from_guessed_supplies(failure):
    ring = FirstRing(failure)
    assert dnl.first_run(ring, 41, 64, "free_41_64") == (8e8, {"vring": 1.2})
    assert ring.starts == [("free_41_64", {}), ("free_41_64_guessed", {"vring": 1.116})]


def test_first_run_keeps_other_failures():
    ring = FirstRing("timestep too small")
    with pytest.raises(SimulationError, match="timestep"):
        dnl.first_run(ring, 41, 64, "free_41_64")
    assert len(ring.starts) == 1
