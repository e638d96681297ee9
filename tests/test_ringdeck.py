"""Zero-detuning search of the ring decks."""

import numpy as np
import pytest

from benches import ringdeck


def search(frequency, target=800e6):
    """Run the search on a made-up ring instead of ngspice."""
    ring = ringdeck.Ring.__new__(ringdeck.Ring)
    ring.target, ring.measured, ring.cpu, ring.last = target, {}, 0.0, None

    def free_run(coarse, fine):
        ring.measured.setdefault((coarse, fine), (frequency(coarse, fine), {}))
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


def test_swing_between_two_codes_ends_on_the_nearer():
    print("searching a ring whose zero detuning lies between codes 31 and 32", flush=True)
    # band 21 as read at fast and N = 12: code 31 is 144 kHz below the
    # target and code 32 103 kHz above it, so the estimate swings between them
    reads = {(16, 64): 557.273e6, (48, 64): 834.988e6, (20, 64): 595.185e6, (21, 64): 604.472e6,
             (21, 32): 600.103e6, (21, 31): 599.856e6}

    def between(coarse, fine):
        return reads.get((coarse, fine), 604.472e6 + 9.29e6 * (coarse - 21) + 0.1383e6 * (fine - 64))

    coarse, fine, frequency, _, _ = search(between, target=600e6)
    assert (coarse, fine) == (21, 32), f"ended at coarse {coarse}, fine {fine}"
    assert frequency == pytest.approx(600.103e6)


def test_free_start_puts_the_compensation_node_at_the_amplifier():
    state = {"vring": 1.1, "xvreg.amp": 1.38, "xvreg.zero": 1.5}
    start = ringdeck.free_start(state)
    assert start["xvreg.zero"] == 1.38 and start["vring"] == 1.1
    assert state["xvreg.zero"] == 1.5
    assert ringdeck.free_start({"vring": 1.1}) == {"vring": 1.1}


def test_free_start_puts_the_chain_compensation_node_at_its_amplifier():
    state = {"vring": 1.1, "xvreg.amp": 1.38, "xvreg.zero": 1.5, "vchain": 1.09, "xvreg.camp": 0.92,
             "xvreg.czero": 1.2}
    start = ringdeck.free_start(state)
    assert start["xvreg.czero"] == 0.92 and start["xvreg.zero"] == 1.38
    assert start["vchain"] == 1.09 and state["xvreg.czero"] == 1.2


def test_carried_nets_hold_both_supply_loops():
    for net in ["vring", "xvreg.zero", "vchain", "xvreg.camp", "xvreg.czero"]:
        assert net in ringdeck.CARRIED, net


def drifting_table(vring_move, vchain_move):
    time = np.linspace(0, ringdeck.FREE_STOP, 2001)
    ramp = np.clip((time - ringdeck.FREE_SETTLE) / (ringdeck.FREE_STOP - ringdeck.FREE_SETTLE), 0, 1)
    return {"time": time, "v(vring)": 1.2 + vring_move * ramp, "v(vchain)": 1.19 + vchain_move * ramp}


def test_supply_drift_takes_the_supply_that_moved_most():
    for vring_move, vchain_move, expected in [(-5e-3, 2e-3, -5e-3), (2e-3, -5e-3, -5e-3), (1e-3, 8e-3, 8e-3)]:
        table = drifting_table(vring_move, vchain_move)
        state = {"vring": 1.2 + vring_move, "vchain": 1.19 + vchain_move}
        # the window's mean sits half a window up the ramp
        share = 1 - ringdeck.FINAL_WINDOW / 2 / (ringdeck.FREE_STOP - ringdeck.FREE_SETTLE)
        assert ringdeck.supply_drift(table, state) == pytest.approx(expected * share, rel=1e-3)


def test_supply_drift_fails_without_the_chain_supply():
    table = drifting_table(1e-3, 0.0)
    del table["v(vchain)"]
    with pytest.raises(KeyError):
        ringdeck.supply_drift(table, {"vring": 1.201, "vchain": 1.19})
