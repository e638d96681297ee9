"""Zero-detuning search of the ring decks."""

import pytest

from benches import ringdeck


def search(frequency, target=800e6):
    """Run the search on a made-up ring instead of ngspice."""
    ring = ringdeck.Ring.__new__(ringdeck.Ring)
    ring.target, ring.measured, ring.cpu, ring.last, ring.misses = target, {}, 0.0, None, {}

    def free_run(coarse, fine, limit=ringdeck.MISS_LIMIT):
        ring.measured.setdefault((coarse, fine), (frequency(coarse, fine), {}))
        ring.misses[coarse, fine] = 0.0
        return ring.measured[coarse, fine]

    ring.free_run = free_run
    return ring.zero_detuning(target)


def linear(coarse, fine):
    return 600e6 + 8e6 * coarse + 0.1e6 * fine


def test_linear_ring_lands_on_target():
    print("searching a linear ring", flush=True)
    coarse, fine, frequency, slope, _ = search(linear)
    assert abs(frequency - 800e6) <= 0.05e6
    assert slope == pytest.approx(0.1e6, rel=0.01)


def test_codes_read_out_of_order_do_not_throw_the_search():
    print("searching a ring whose fine codes 43 and 44 read out of order", flush=True)
    # band 26 as read at tt and N = 16, where the regulator's drift put code 43 above 44
    read = {(26, 41): 799.415e6, (26, 43): 800.388e6, (26, 44): 800.378e6}

    def drifting(coarse, fine):
        return read.get((coarse, fine), 803.273e6 + 11.35e6 * (coarse - 26) + 0.168e6 * (fine - 64))

    coarse, fine, frequency, _, _ = search(drifting)
    assert abs(frequency - 800e6) <= 0.5e6, f"ended at coarse {coarse}, fine {fine}, {frequency / 1e6:.3f} MHz"


def test_target_out_of_range_fails():
    print("searching for a target beyond every band", flush=True)
    with pytest.raises(ringdeck.SimulationError):
        search(linear, target=2e9)


def test_noisy_near_codes_do_not_throw_the_fine_gain():
    print("searching a ring whose near fine codes read with regulator drift", flush=True)
    # band 8 as read at tt and N = 12, where codes 40 and 42 read 66 kHz
    # apart and a second run of code 55 read 71 kHz higher than the first
    reads = {(8, 64): [602.749e6], (8, 42): [600.248e6], (8, 40): [600.182e6], (8, 34): [599.305e6],
             (8, 55): [602.875e6, 602.946e6], (8, 0): [593.881e6], (7, 64): [592.669e6]}

    def drifting(coarse, fine):
        readings = reads.get((coarse, fine))
        if readings:
            return readings.pop(0) if len(readings) > 1 else readings[0]
        return 602.749e6 + 10.08e6 * (coarse - 8) + 0.14e6 * (fine - 64)

    coarse, fine, frequency, slope, _ = search(drifting, target=600e6)
    assert abs(frequency - 600e6) <= 0.5e6, f"ended at coarse {coarse}, fine {fine}, {frequency / 1e6:.3f} MHz"
    assert 80e3 < slope < 250e3, f"fine gain {slope / 1e3:.1f} kHz a code"


def test_stale_first_reading_does_not_bend_the_fine_gain():
    print("searching a ring whose first reading in the band is several steps low", flush=True)
    # band 29 as read at fast and N = 16, where fine 64 read 797.109 MHz
    # right after band 48, while the codes run after it put it near 802.5 MHz
    reads = {(16, 64): 659.054e6, (48, 64): 999.678e6, (29, 64): 797.109e6, (30, 64): 811.619e6,
             (29, 80): 804.537e6, (29, 70): 803.470e6, (29, 62): 802.373e6, (29, 53): 800.977e6}

    def stale(coarse, fine):
        return reads.get((coarse, fine), 802.5e6 + 12e6 * (coarse - 29) + 0.13e6 * (fine - 64))

    coarse, fine, frequency, slope, _ = search(stale)
    assert abs(frequency - 800e6) <= 0.3e6, f"ended at coarse {coarse}, fine {fine}, {frequency / 1e6:.3f} MHz"
    assert 80e3 < slope < 250e3, f"fine gain {slope / 1e3:.1f} kHz a code"


def test_free_start_puts_the_compensation_node_at_the_amplifier():
    state = {"vring": 1.1, "xvreg.amp": 1.38, "xvreg.zero": 1.5}
    start = ringdeck.free_start(state)
    assert start["xvreg.zero"] == 1.38 and start["vring"] == 1.1
    assert state["xvreg.zero"] == 1.5
    assert ringdeck.free_start({"vring": 1.1}) == {"vring": 1.1}


class SettlingRing(ringdeck.Ring):
    """A ring whose frequency is convex in the code and whose regulator
    state follows the frequency; a run reads off by `pull` Hz a volt of the
    start's miss on vring, and ends `settle` of the way to its own state."""

    def __init__(self, target, pull=20e6, settle=0.9, drift=0.0):
        super().__init__(target)
        self.pull, self.fraction, self.moving = pull, settle, drift
        self.runs = []

    @staticmethod
    def true_frequency(coarse, fine):
        place = 80 * coarse + fine
        return 480e6 + 0.16e6 * place - 12.0 * place ** 2

    @staticmethod
    def own_state(frequency):
        vring = 0.8 + frequency / 2.1e9
        return {"vring": vring, "idac": vring - 0.008, "xvreg.amp": 2.0 - vring / 2,
                "xvreg.gate": 1.5 - vring / 2, "xvreg.zero": 2.0 - vring / 2}

    def settle(self, coarse, fine, name, start=None):
        start = ringdeck.free_start(self.state) if start is None else start
        self.runs.append(name)
        frequency = self.true_frequency(coarse, fine)
        own = self.own_state(frequency)
        self.state = {net: start.get(net, own[net]) + self.fraction * (own[net] - start.get(net, own[net]))
                      for net in ringdeck.CARRIED}
        self.drift = self.moving
        self.miss = ringdeck.start_miss(start, self.state) if "xvreg.amp" in start else float("inf")
        return frequency + self.pull * (start.get("vring", 0.0) - own["vring"]), dict(self.state)


def nearest_code(target):
    codes = [(coarse, fine) for coarse in range(64) for fine in range(128)]
    return min(codes, key=lambda code: abs(SettlingRing.true_frequency(*code) - target))


def test_settling_ring_lands_on_the_nearest_code_in_few_runs():
    for target in (600e6, 700e6, 800e6):
        print(f"searching a convex ring with a settling regulator for {target / 1e6:.0f} MHz", flush=True)
        ring = SettlingRing(target)
        coarse, fine, frequency, slope, state = ring.zero_detuning(target)
        band_codes = [(c, f) for c in (coarse,) for f in range(128)]
        nearest = min(band_codes, key=lambda code: abs(SettlingRing.true_frequency(*code) - target))
        assert (coarse, fine) == nearest, f"{target / 1e6:.0f} MHz: ended at {coarse}, {fine}, runs {ring.runs}"
        assert abs(SettlingRing.true_frequency(coarse, fine) - target) <= 0.6 * slope
        assert len(ring.runs) <= 12, ring.runs
        assert state == ring.measured[coarse, fine][1]


def test_band_is_the_nearest_of_the_two_that_bracket_the_target():
    target = 650e6
    ring = SettlingRing(target)
    coarse = ring.zero_detuning(target)[0]
    at64 = [SettlingRing.true_frequency(band, 64) for band in range(64)]
    low = max(band for band in range(64) if at64[band] <= target)
    expected = low if target - at64[low] <= at64[low + 1] - target else low + 1
    assert coarse == expected


def test_first_run_and_unsettled_runs_are_run_again():
    ring = SettlingRing(700e6)
    ring.free_run(16, 64)
    assert ring.runs == ["free_16_64", "free_16_64_again"]
    ring.runs.clear()
    ring.free_run(48, 64)
    assert ring.runs[0] == "free_48_64" and len(ring.runs) >= 2, "a jump of 40% must be run again"


def test_a_run_that_keeps_moving_is_never_used():
    ring = SettlingRing(700e6, drift=4e-3)
    with pytest.raises(ringdeck.SimulationError, match="not settled"):
        ring.free_run(16, 64)
    assert len(ring.runs) == ringdeck.MAX_AGAIN + 1


def test_a_code_is_run_again_from_its_end_when_a_nearer_start_is_asked():
    ring = SettlingRing(700e6)
    ring.free_run(20, 64)
    frequency, state = SettlingRing.true_frequency(20, 64), SettlingRing.own_state(700e6)
    ring.measured[20, 64], ring.misses[20, 64] = (frequency, state), 1e-3
    ring.runs.clear()
    ring.free_run(20, 64)
    assert ring.runs == [], "1 mV from its start is settled enough for the search"
    ring.free_run(20, 64, ringdeck.FINAL_MISS)
    assert ring.runs[0] == "free_20_64_near"
    assert ring.misses[20, 64] <= ringdeck.FINAL_MISS


def test_bracket_bands_and_final_code_are_settled():
    for target in (600e6, 760e6):
        ring = SettlingRing(target, settle=0.8)
        coarse, fine, *_ = ring.zero_detuning(target)
        assert ring.misses[coarse, fine] <= ringdeck.FINAL_MISS
        assert ring.misses[coarse, 64] <= ringdeck.MISS_LIMIT
        neighbour = coarse + 1 if ring.measured[coarse, 64][0] <= target else coarse - 1
        assert ring.misses[neighbour, 64] <= ringdeck.MISS_LIMIT


def test_bands_read_out_of_order_fail():
    with pytest.raises(ringdeck.SimulationError, match="faster than band"):
        search(lambda coarse, fine: 900e6 - 5e6 * coarse if coarse in (16, 48) else 600e6 + 8e6 * coarse)


def test_line_through_interpolates_and_extrapolates():
    points = [(1.0, 10.0), (2.0, 20.0), (4.0, 10.0)]
    assert ringdeck.line_through(points, 1.5) == pytest.approx(15.0)
    assert ringdeck.line_through(points, 3.0) == pytest.approx(15.0)
    assert ringdeck.line_through(points, 5.0) == pytest.approx(5.0)
    assert ringdeck.line_through(list(reversed(points)), 0.0) == pytest.approx(0.0)
    state = ringdeck.line_through([(1.0, {"a": 1.0}), (3.0, {"a": 3.0})], 2.5)
    assert state == {"a": pytest.approx(2.5)}


def test_line_through_needs_points_far_enough_apart():
    assert ringdeck.line_through([(1.0, 5.0), (1.001, 9.0)], 2.0) == 9.0
    assert ringdeck.line_through([(1.0, 5.0)], 0.0) == 5.0
    with pytest.raises(ValueError):
        ringdeck.line_through([], 1.0)


def test_predicted_start_follows_the_band_and_the_frequency():
    assert ringdeck.predicted_start({}, 8, 64) == (None, None)
    runs = {}
    for coarse, fine in ((8, 20), (8, 60), (16, 64)):
        frequency = SettlingRing.true_frequency(coarse, fine)
        runs[coarse, fine] = (frequency, SettlingRing.own_state(frequency))
    expected, start = ringdeck.predicted_start(runs, 8, 40)
    line = (SettlingRing.true_frequency(8, 20) + SettlingRing.true_frequency(8, 60)) / 2
    assert expected == pytest.approx(line)
    own = SettlingRing.own_state(expected)
    assert start["vring"] == pytest.approx(own["vring"], abs=1e-9)
    assert start["xvreg.zero"] == start["xvreg.amp"] == pytest.approx(own["xvreg.amp"], abs=1e-9)


def test_start_miss_takes_the_largest_and_fails_a_missing_net():
    start = {"vring": 1.10, "xvreg.amp": 1.40, "xvreg.gate": 0.90, "idac": 5.0}
    end = {"vring": 1.101, "xvreg.amp": 1.397, "xvreg.gate": 0.902, "idac": 1.0}
    assert ringdeck.start_miss(start, end) == pytest.approx(3e-3)
    assert ringdeck.start_miss(end, start) == pytest.approx(3e-3)
    assert ringdeck.start_miss({"vring": 1.1, "idac": 1.1}, end) == float("inf")
