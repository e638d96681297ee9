"""Phase noise and jitter estimate tests"""

import math

import numpy as np
import pytest

from ilcm import phasenoise

F_OSC = 800e6
F_REF = 50e6


def report(name, value):
    print(f"{name} = {value!r}", flush=True)


def flat_grid():
    return np.geomspace(1e4, 25e6, 40)


# integration

def test_flat_phase_noise_gives_known_jitter():
    # -100 dBc/Hz over 10 kHz to 25 MHz: 2e-10 rad^2/Hz x 24.99 MHz at 800 MHz
    freq = flat_grid()
    jitter = phasenoise.jitter_from_phase_noise(freq, np.full(freq.size, -100.0), F_OSC, 1e4, 25e6)
    expected = math.sqrt(2e-10 * (25e6 - 1e4)) / (2 * math.pi * F_OSC)
    report("flat_jitter_ps", jitter * 1e12)
    assert jitter == pytest.approx(expected, rel=1e-4)
    assert jitter * 1e12 == pytest.approx(14.06, abs=0.01)


def test_power_law_integrates_exactly():
    # 1/f^2 from 10 kHz to 25 MHz: integral of A/f^2 is A (1/f1 - 1/f2)
    freq = np.geomspace(1e4, 25e6, 7)
    area = phasenoise.integrate(freq, 1e-10 / freq ** 2, 1e4, 25e6)
    assert area == pytest.approx(1e-10 * (1 / 1e4 - 1 / 25e6), rel=1e-4)


def test_three_db_more_is_caught():
    freq = flat_grid()
    low = phasenoise.jitter_from_phase_noise(freq, np.full(freq.size, -100.0), F_OSC, 1e4, 25e6)
    high = phasenoise.jitter_from_phase_noise(freq, np.full(freq.size, -100.0 + 10 * math.log10(2)), F_OSC, 1e4, 25e6)
    assert high / low == pytest.approx(math.sqrt(2), rel=1e-6)


def test_timing_and_phase_noise_agree():
    freq = flat_grid()
    timing = np.full(freq.size, 1e-30)
    l_dbc = phasenoise.phase_noise_dbc(timing, F_OSC)
    assert phasenoise.rms_jitter(freq, timing, 1e4, 25e6) == pytest.approx(
        phasenoise.jitter_from_phase_noise(freq, l_dbc, F_OSC, 1e4, 25e6), rel=1e-9)


def test_band_outside_spectrum_fails():
    freq = np.geomspace(1e5, 25e6, 10)
    with pytest.raises(ValueError, match="outside"):
        phasenoise.integrate(freq, np.ones(freq.size), 1e4, 25e6)


def test_garbled_spectrum_fails():
    freq = flat_grid()
    density = np.ones(freq.size)
    density[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        phasenoise.integrate(freq, density, 1e4, 25e6)
    with pytest.raises(ValueError, match="increasing"):
        phasenoise.integrate(freq[::-1], np.ones(freq.size), 1e4, 25e6)
    with pytest.raises(ValueError, match="negative"):
        phasenoise.integrate(freq, -np.ones(freq.size), 1e4, 25e6)
    with pytest.raises(ValueError, match="points"):
        phasenoise.integrate(freq, np.ones(freq.size - 1), 1e4, 25e6)


# kicks and sensitivity

def kicked_ring(period, kick_phases, shift_of, cycles_between=10, start_cycles=12):
    """Noiseless crossings of a ring whose phase steps after each kick, and
    the kick times."""
    crossings, kicks = [], []
    offset, time, cycle = 0.0, 0.0, 0
    for phase in kick_phases:
        for _ in range(start_cycles if cycle == 0 else cycles_between):
            crossings.append(time + offset)
            time += period
            cycle += 1
        kick = time - period + phase * period + offset
        kicks.append(kick)
        offset += shift_of(phase)
    for _ in range(cycles_between):
        crossings.append(time + offset)
        time += period
    return np.array(crossings), np.array(kicks)


def test_isf_of_a_sine_is_recovered():
    period = 1.25e-9
    charge = 1e-16
    phases = (np.arange(32) + 0.5) / 32
    rng = np.random.default_rng(7)
    rng.shuffle(phases)
    peak = 2e-12

    def shift(phase):
        return peak * math.sin(2 * math.pi * phase)

    crossings, kicks = kicked_ring(period, phases, shift)
    shifts = phasenoise.kick_shifts(crossings, kicks)
    measured = phasenoise.kick_phases(kicks, crossings, period)
    grid, h = phasenoise.sensitivity(measured, shifts, charge)
    expected = peak * np.sin(2 * np.pi * grid) / charge
    report("isf_peak_s_per_c", float(np.max(h)))
    assert np.allclose(h, expected, rtol=1e-6, atol=1e-6 * peak / charge)
    assert grid[np.argmax(h)] == pytest.approx(0.25, abs=1 / 32)


def test_delay_has_positive_shift():
    period = 1e-9
    phases = np.linspace(0.05, 0.95, 8)
    crossings, kicks = kicked_ring(period, phases, lambda phase: 3e-12)
    shifts = phasenoise.kick_shifts(crossings, kicks)
    assert np.allclose(shifts, 3e-12, rtol=1e-6)
    crossings, kicks = kicked_ring(period, phases, lambda phase: -3e-12)
    assert np.allclose(phasenoise.kick_shifts(crossings, kicks), -3e-12, rtol=1e-6)


def test_kicks_too_close_fail():
    period = 1e-9
    crossings = np.arange(100) * period
    kicks = np.array([20.3, 22.3]) * period
    with pytest.raises(ValueError, match="settled crossings"):
        phasenoise.kick_shifts(crossings, kicks)


def test_garbled_kicks_fail():
    with pytest.raises(ValueError, match="not finite"):
        phasenoise.kick_shifts(np.array([0.0, 1.0, np.nan]), np.array([0.5]))
    with pytest.raises(ValueError, match="at least 8"):
        phasenoise.sensitivity(np.linspace(0, 0.9, 4), np.zeros(4), 1e-16)
    with pytest.raises(ValueError, match="charge"):
        phasenoise.sensitivity(np.linspace(0, 0.9, 8), np.zeros(8), 0.0)


# noise through the sensitivity

def test_white_ring_noise_follows_hajimiri_lee():
    # h = h0 sin: the cycle mean of h^2 is h0^2/2
    points = 64
    grid = np.arange(points) / points
    h0 = 1e4
    h = h0 * np.sin(2 * np.pi * grid)
    freq = np.array([1e5, 1e6])
    white = np.full((1, points), 4e-24)
    flicker = np.zeros((1, points, freq.size))
    psd = phasenoise.ring_timing_psd(freq, h, white, flicker, nodes=8)
    expected = 8 * h0 ** 2 / 2 * 4e-24 / (2 * np.pi * freq) ** 2
    assert np.allclose(psd, expected, rtol=1e-9)


def test_flicker_cancels_on_a_symmetric_isf_and_not_on_one_edge():
    points = 64
    grid = np.arange(points) / points
    h = 1e4 * np.sin(2 * np.pi * grid)
    freq = np.array([1e5])
    white = np.zeros((1, points))
    steady = np.full((1, points, 1), 1e-22)
    assert phasenoise.ring_timing_psd(freq, h, white, steady, 1)[0] == pytest.approx(0, abs=1e-40)

    # a device that conducts only on the rising half keeps its flicker
    half = steady * (grid < 0.5)[None, :, None]
    psd = phasenoise.ring_timing_psd(freq, h, white, half, 1)[0]
    mean = np.mean(h * np.sqrt(half[0, :, 0]))
    assert psd == pytest.approx(mean ** 2 / (2 * np.pi * 1e5) ** 2, rel=1e-9)
    assert psd > 0


def test_shape_mismatch_fails():
    h = np.ones(16)
    with pytest.raises(ValueError, match="devices"):
        phasenoise.ring_timing_psd([1e5], h, np.ones((2, 15)), np.ones((2, 15, 1)), 1)


def test_injection_filters():
    freq = np.array([1e4, 1e6, 25e6])
    high = phasenoise.injection_highpass(freq, 1.0, F_REF)
    assert high[-1] == pytest.approx(4.0, rel=1e-9)
    assert high[0] == pytest.approx((2 * math.pi * 1e4 / F_REF) ** 2, rel=1e-3)

    # a weaker injection lets more of the ring through and passes the reference
    weak = phasenoise.injection_highpass(freq, 0.5, F_REF)
    assert weak[0] == pytest.approx(high[0] / 0.25, rel=1e-2)
    assert phasenoise.injection_lowpass(freq[:1], 0.5, F_REF)[0] == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(ValueError, match="beta"):
        phasenoise.injection_highpass(freq, 0.0, F_REF)


def test_overcorrecting_injection():
    # beta 1.5 leaves -0.5 of an error, so an error at f_ref / 2 grows to 2 / (2 - beta)
    freq = np.array([1e4, 25e6])
    over = phasenoise.injection_highpass(freq, 1.5, F_REF)
    assert over[-1] == pytest.approx(16.0, rel=1e-9)
    assert over[0] == pytest.approx((2 * math.pi * 1e4 / F_REF / 1.5) ** 2, rel=1e-3)
    for beta, gain in ((2.0, 0.0), (2.5, 0.0), (0.5, 0.6), (0.1, 0.2)):
        with pytest.raises(ValueError):
            phasenoise.injection_highpass(freq, beta, F_REF, gain)


def test_tracking_loop_suppresses_slow_wander_and_passes_the_reference():
    freq = np.array([1e4, 1e5, 25e6])
    plain = phasenoise.injection_highpass(freq, 0.85, F_REF)
    tracked = phasenoise.injection_highpass(freq, 0.85, F_REF, loop_gain=0.05)
    assert np.allclose(phasenoise.injection_highpass(freq, 0.85, F_REF, 0.0), plain)

    # below the loop's bandwidth the ring falls as f^4, not f^2
    assert tracked[0] < plain[0] / 100
    assert tracked[0] / tracked[1] == pytest.approx(1e-4, rel=0.05)
    assert phasenoise.injection_lowpass(freq[:1], 0.85, F_REF, 0.05)[0] == pytest.approx(1.0, rel=1e-3)


def test_bang_bang_gain():
    gain = phasenoise.bang_bang_gain(4e-12, 0.25, 5e-12)
    assert gain == pytest.approx(4e-12 * 0.25 * math.sqrt(2 / math.pi) / 5e-12, rel=1e-12)
    assert phasenoise.bang_bang_gain(4e-12, 0.25, 10e-12) == pytest.approx(gain / 2, rel=1e-12)
    with pytest.raises(ValueError, match="error rms"):
        phasenoise.bang_bang_gain(4e-12, 0.25, 0.0)


def test_edge_noise_scales_with_window_over_current():
    freq = np.array([1e5, 1e6])
    flicker = np.array([1e-22, 1e-23])
    base = phasenoise.edge_timing_psd(freq, 1e-24, flicker, 20e-12, 100e-6, F_REF)
    doubled = phasenoise.edge_timing_psd(freq, 1e-24, flicker, 20e-12, 50e-6, F_REF)
    assert np.allclose(doubled, 4 * base, rtol=1e-12)
    white_only = phasenoise.edge_timing_psd(freq, 1e-24, np.zeros(2), 20e-12, 100e-6, F_REF)
    assert white_only[0] == pytest.approx(1e-24 * 20e-12 / (100e-6) ** 2 / F_REF, rel=1e-12)


def test_supply_noise_through_gain():
    freq = np.array([1e5, 1e6])
    psd = phasenoise.supply_timing_psd(freq, np.full(2, 1e-16), 1e9, F_OSC)
    assert psd[0] / psd[1] == pytest.approx(100, rel=1e-9)
    assert psd[1] == pytest.approx((1e9 / F_OSC) ** 2 * 1e-16 / (2 * math.pi * 1e6) ** 2, rel=1e-12)


# ngspice noise tables

def noise_table():
    return {
        "frequency": np.array([1e4, 1e6]),
        "onoise_spectrum": np.array([5e-12, 3e-12]),
        "onoise.m.xa.msky130_fd_pr__nfet_01v8": np.array([5e-12, 3e-12]),
        "onoise.m.xa.msky130_fd_pr__nfet_01v8.1overf": np.array([4e-12, 0.0]),
        "onoise.m.xa.msky130_fd_pr__nfet_01v8.id": np.array([3e-12, 3e-12]),
        "onoise_r.xb.xr1.rbody": np.array([2e-12, 2e-12]),
        "onoise_r.xb.xr1.rbody_1overf": np.array([0.0, 0.0]),
        "onoise_r.xb.xr1.rbody_thermal": np.array([2e-12, 2e-12]),
    }


def test_device_noise_splits_white_and_flicker():
    white, flicker = phasenoise.device_noise(noise_table())
    key = "onoise.m.xa.msky130_fd_pr__nfet_01v8"
    assert sorted(white) == [key, "onoise_r.xb.xr1.rbody"]
    assert np.allclose(white[key], [9e-24, 9e-24])
    assert np.allclose(flicker[key], [16e-24, 0.0])
    assert np.allclose(white["onoise_r.xb.xr1.rbody"], [4e-24, 4e-24])


def test_device_noise_refuses_nan_and_empty():
    table = noise_table()
    table["onoise.m.xa.msky130_fd_pr__nfet_01v8"] = np.array([np.nan, 3e-12])
    with pytest.raises(ValueError, match="not finite"):
        phasenoise.device_noise(table)
    with pytest.raises(ValueError, match="no device noise"):
        phasenoise.device_noise({"frequency": np.array([1e4]), "onoise_spectrum": np.array([1e-12])})


# settling

def exponential(rise, tau=1e-6, stop=20e-6, start=1e-6, step=5e-9):
    time = np.arange(0, stop, step)
    value = np.where(time < start, 0.0, rise * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settling_of_an_exponential():
    # within 1e-3 of a unit step after ln(1000) time constants
    time, value = exponential(1.0)
    settle, final = phasenoise.settling_time(time, value, 1e-3, 1e-6, 2e-6, 5e-9)
    assert final == pytest.approx(1.0, abs=1e-6)
    assert settle == pytest.approx(math.log(1000) * 1e-6, abs=10e-9)

    # a falling step settles the same, and twice the time constant twice as long
    time, value = exponential(-1.0)
    assert phasenoise.settling_time(time, value, 1e-3, 1e-6, 2e-6, 5e-9)[0] == pytest.approx(settle, abs=10e-9)
    time, value = exponential(1.0, tau=2e-6, stop=40e-6)
    assert phasenoise.settling_time(time, value, 1e-3, 1e-6, 2e-6, 5e-9)[0] == pytest.approx(2 * settle, abs=20e-9)


def test_settling_that_never_ends_fails():
    time, value = exponential(1.0, tau=10e-6)
    with pytest.raises(ValueError, match="still moving"):
        phasenoise.settling_time(time, value, 1e-3, 1e-6, 2e-6, 5e-9)
    with pytest.raises(ValueError, match="never left"):
        phasenoise.settling_time(time, np.zeros(time.size), 1e-3, 1e-6, 2e-6, 5e-9)
