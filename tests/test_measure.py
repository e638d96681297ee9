"""Measurement code tests"""

import math

import numpy as np
import pytest

from ilcm import measure

F_REF = 50e6
T_REF = 1 / F_REF


def report(name, value):
    print(f"{name} = {value!r}", flush=True)


def bessel_j(order, x, terms=30):
    return sum(
        (-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (x / 2) ** (2 * m + order)
        for m in range(terms)
    )


def square_wave(edges, high, stop, rise=20e-12, step=2e-12):
    """Trapezoid clock from 0 to 1 with rising edges at the given times,
    high for the given time after each, sampled every step."""
    corners = []
    for edge in edges:
        corners += [(edge - rise / 2, 0.0), (edge + rise / 2, 1.0),
                    (edge + high - rise / 2, 1.0), (edge + high + rise / 2, 0.0)]
    corner_time, corner_value = np.array(corners).T
    time = np.arange(0, stop, step)
    return time, np.interp(time, corner_time, corner_value, left=0.0, right=0.0)


def clock_edges(ratio, cycles, phase=0.3e-9, start=0.0):
    period = T_REF / ratio
    return start + phase + period * np.arange(ratio * cycles)


# crossings

@pytest.mark.parametrize("level", [0.0, 0.5, -0.3])
def test_crossings_of_sine(level):
    f, phi = 700e6, 0.7
    period = 1 / f
    time = np.linspace(0, 20 * period, 20 * 400 + 1)
    value = np.sin(2 * np.pi * f * time + phi)
    rise = measure.crossings(time, value, level, "rise")
    fall = measure.crossings(time, value, level, "fall")
    report(f"rising crossings at level {level}", rise.size)

    # rising at phase asin(level), falling at pi - asin(level)
    base = math.asin(level)
    expect_rise = ((base - phi) % (2 * np.pi)) / (2 * np.pi * f) + period * np.arange(20)
    expect_fall = ((np.pi - base - phi) % (2 * np.pi)) / (2 * np.pi * f) + period * np.arange(20)
    expect_rise = expect_rise[expect_rise < time[-1]]
    expect_fall = expect_fall[expect_fall < time[-1]]
    assert rise.size == expect_rise.size
    assert fall.size == expect_fall.size
    assert np.max(np.abs(rise - expect_rise)) < 1e-4 * period
    assert np.max(np.abs(fall - expect_fall)) < 1e-4 * period


def test_crossings_of_ramp_are_exact():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert np.allclose(measure.crossings(time, value, 0.25, "rise"), [0.25, 2.125])
    assert np.allclose(measure.crossings(time, value, 0.25, "fall"), [1.75, 3.875])


def test_crossings_count_a_point_on_the_level_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert np.allclose(measure.crossings(time, value, 0.5, "rise"), [1.0])
    assert np.allclose(measure.crossings(time, value, 0.5, "fall"), [3.0])


@pytest.mark.parametrize(
    "time, value",
    [
        ([], []),
        ([0.0], [1.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
        ([0.0, np.inf, 2.0], [0.0, 1.0, 0.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ],
)
def test_crossings_refuse_garbled_input(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, "rise")


def test_crossings_refuse_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


# frequency

def test_frequency_of_sine():
    f = 733.3e6
    time = np.linspace(0, 50 / f, 50 * 64 + 1)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * f * time + 1.1)
    measured = measure.frequency(time, value, 0.9)
    report("frequency", measured)
    assert measured == pytest.approx(f, rel=1e-6)


def test_frequency_in_a_window():
    # 600 MHz before 10 ns, 800 MHz after
    time = np.linspace(0, 40e-9, 40001)
    phase = np.where(time < 10e-9, 600e6 * time, 6 + 800e6 * (time - 10e-9))
    value = np.sin(2 * np.pi * phase)
    early = measure.frequency(time, value, 0.0, stop=10e-9)
    late = measure.frequency(time, value, 0.0, start=10.5e-9)
    report("frequency before 10 ns", early)
    report("frequency after 10 ns", late)
    assert early == pytest.approx(600e6, rel=1e-4)
    assert late == pytest.approx(800e6, rel=1e-4)


def test_frequency_needs_three_crossings():
    f = 700e6
    time = np.linspace(0, 10 / f, 1001)
    value = np.sin(2 * np.pi * f * time + 0.5)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 0.0, start=0, stop=1.5 / f)
    with pytest.raises(ValueError):
        measure.frequency(time, np.zeros_like(time), 0.5)


def test_frequency_refuses_a_bad_window():
    time = np.linspace(0, 10e-9, 1001)
    value = np.sin(2 * np.pi * 700e6 * time)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 0.0, start=5e-9, stop=2e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 0.0, start=0, stop=20e-9)


# locked cycles

@pytest.mark.parametrize("ratio", [12, 16])
def test_locked_cycles_of_clean_lock(ratio):
    ref = T_REF * np.arange(15)
    out = clock_edges(ratio, 15)
    lsb = T_REF / ratio / 8
    count = measure.locked_cycles(ref, out, ratio, lsb)
    report(f"locked cycles at ratio {ratio}", count)
    assert count == 10
    assert measure.locked_cycles(ref, out, ratio + 1, lsb) == 0
    assert measure.locked_cycles(ref, out, ratio - 1, lsb) == 0


def test_locked_cycles_look_at_the_last_ten_only():
    ratio = 12
    ref = T_REF * np.arange(16)
    out = clock_edges(ratio, 16)
    garbage = np.sort(np.concatenate([out[:40], out[:40] + 0.1e-9]))
    out = np.concatenate([garbage, out[ratio * 5:]])
    assert measure.locked_cycles(ref, out, ratio, T_REF / ratio / 8) == 10


@pytest.mark.parametrize("dither", [5e-12, -5e-12])
def test_locked_cycles_edge_at_the_reference_edge(dither):
    ratio = 12
    period = T_REF / ratio
    ref = T_REF * np.arange(12)
    out = clock_edges(ratio, 12, phase=dither)
    count = measure.locked_cycles(ref, out, ratio, period / 8)
    report(f"locked cycles, edges {dither * 1e12:.0f} ps off the reference edge", count)
    assert count == 10


@pytest.mark.parametrize("first, second", [(5e-12, -5e-12), (-5e-12, 5e-12)])
def test_locked_cycles_edge_crossing_the_reference_edge(first, second):
    # The phase steps across the reference edge after cycle 5: the first edge
    # after the reference edge jumps by almost a period, and only the cycle
    # that gains or loses an edge may fail.
    ratio = 12
    period = T_REF / ratio
    ref = T_REF * np.arange(12)
    out = []
    for cycle in range(12):
        offset = first if cycle <= 5 else second
        out.extend(cycle * T_REF + offset + period * np.arange(ratio))
    count = measure.locked_cycles(ref, np.array(out), ratio, period / 8)
    report(f"locked cycles, phase stepping from {first} to {second}", count)
    assert count == 9


@pytest.mark.parametrize("shift_lsb, expected", [(2.0, 9), (-2.0, 9), (1.5, 9), (-1.5, 9), (0.5, 10), (-0.5, 10)])
def test_locked_cycles_phase_step(shift_lsb, expected):
    ratio = 12
    period = T_REF / ratio
    lsb = period / 8
    ref = T_REF * np.arange(12)
    out = clock_edges(ratio, 12, phase=period / 2)
    # move one cycle's edges (the sixth of the last ten)
    cycle = 6
    out[cycle * ratio:(cycle + 1) * ratio] += shift_lsb * lsb
    count = measure.locked_cycles(ref, out, ratio, lsb)
    report(f"locked cycles, one cycle moved {shift_lsb} LSB", count)
    assert count == expected


@pytest.mark.parametrize("where", ["early", "late"])
def test_locked_cycles_extra_or_missing_edge(where):
    ratio = 16
    lsb = T_REF / ratio / 8
    ref = T_REF * np.arange(12)
    out = clock_edges(ratio, 12)
    cycle = 3 if where == "early" else 9
    extra = np.sort(np.append(out, cycle * T_REF + 5e-9))
    missing = np.delete(out, cycle * ratio + 5)
    assert measure.locked_cycles(ref, extra, ratio, lsb) == 9
    assert measure.locked_cycles(ref, missing, ratio, lsb) == 9


def test_locked_cycles_of_drifting_output():
    # 0.5 % fast: the phase walks by far more than an LSB over ten cycles
    ratio = 12
    ref = T_REF * np.arange(12)
    out = 0.3e-9 + T_REF / ratio / 1.005 * np.arange(ratio * 12 + 2)
    count = measure.locked_cycles(ref, out, ratio, T_REF / ratio / 8)
    report("locked cycles, drifting output", count)
    assert count < 5


def test_locked_cycles_refuse_bad_input():
    ratio = 12
    lsb = T_REF / ratio / 8
    out = clock_edges(ratio, 12)
    with pytest.raises(ValueError):
        measure.locked_cycles(T_REF * np.arange(10), out, ratio, lsb)
    with pytest.raises(ValueError):
        measure.locked_cycles([], out, ratio, lsb)
    with pytest.raises(ValueError):
        measure.locked_cycles(T_REF * np.arange(12)[::-1], out, ratio, lsb)
    with pytest.raises(ValueError):
        measure.locked_cycles(T_REF * np.arange(12), out, ratio, 0.0)
    bad = out.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.locked_cycles(T_REF * np.arange(12), bad, ratio, lsb)


def test_locked_cycles_with_no_output():
    ratio = 12
    assert measure.locked_cycles(T_REF * np.arange(12), [], ratio, T_REF / ratio / 8) == 0


# edge deviation

def sawtooth(count, pp=12e-12, length=7):
    """Zero-mean sawtooth of the given peak-to-peak, one ramp every length edges."""
    return pp * ((np.arange(count) % length) / (length - 1) - 0.5)


def test_edge_deviation_of_sawtooth_on_a_square_wave():
    period = T_REF / 14
    ideal = 1e-9 + period * np.arange(100)
    edges = ideal + sawtooth(ideal.size)
    time, value = square_wave(edges, period / 2, ideal[-1] + period, step=1e-12)
    found = measure.crossings(time, value, 0.5, "rise")
    assert found.size == edges.size
    pp = measure.edge_deviation_pp(found, period)
    report("edge deviation of a 12 ps sawtooth, ps", pp * 1e12)
    assert pp == pytest.approx(12e-12, abs=0.2e-12)


def test_edge_deviation_ignores_a_fixed_offset():
    period = T_REF / 12
    edges = period * np.arange(60) + sawtooth(60)
    for offset in (0.0, 0.37e-9, -0.2e-9):
        assert measure.edge_deviation_pp(edges + offset, period) == pytest.approx(12e-12, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_deviation_of_one_late_or_early_edge(sign):
    period = T_REF / 16
    edges = period * np.arange(50)
    edges[20] += sign * 10e-12
    pp = measure.edge_deviation_pp(edges, period)
    report(f"edge deviation, one edge moved {sign * 10} ps", pp)
    assert pp == pytest.approx(10e-12, rel=1e-9)


def test_edge_deviation_of_a_wrong_period():
    # a 1 ps error per period accumulates over 40 edges
    period = T_REF / 16
    edges = (period + 1e-12) * np.arange(40)
    assert measure.edge_deviation_pp(edges, period) == pytest.approx(39e-12, rel=1e-9)


def test_edge_deviation_refuses_bad_input():
    period = T_REF / 12
    edges = period * np.arange(30)
    with pytest.raises(ValueError):
        measure.edge_deviation_pp([], period)
    with pytest.raises(ValueError):
        measure.edge_deviation_pp(edges[:1], period)
    with pytest.raises(ValueError):
        measure.edge_deviation_pp(np.delete(edges, 10), period)
    with pytest.raises(ValueError):
        measure.edge_deviation_pp(edges[::-1], period)
    with pytest.raises(ValueError):
        measure.edge_deviation_pp(np.append(edges, np.nan), period)
    with pytest.raises(ValueError):
        measure.edge_deviation_pp(edges, -period)


# reference spur

def pm_carrier(ratio, beta, cycles=40, step_per_period=200, extra=()):
    """Carrier at ratio x f_ref, phase-modulated at f_ref by beta radians,
    with extra (offset in f_ref, amplitude) tones; on a non-uniform grid."""
    f_out = ratio * F_REF
    stop = cycles * T_REF
    count = int(cycles * ratio * step_per_period)
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate([[0.0, stop], rng.uniform(0, stop, count)]))
    value = np.cos(2 * np.pi * f_out * time + beta * np.sin(2 * np.pi * F_REF * time))
    for offset, amplitude in extra:
        value += amplitude * np.cos(2 * np.pi * (f_out + offset * F_REF) * time)
    return time, value, f_out, stop


@pytest.mark.parametrize("ratio, beta", [(12, 0.02), (16, 0.05), (14, 0.2)])
def test_spur_of_phase_modulation(ratio, beta):
    time, value, f_out, stop = pm_carrier(ratio, beta)
    expected = 20 * math.log10(bessel_j(1, beta) / bessel_j(0, beta))
    spur = measure.spur_dbc(time, value, F_REF, f_out, 0.0, stop)
    report(f"spur of beta {beta} at ratio {ratio}, dBc", spur)
    report("expected, dBc", expected)
    assert spur == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize(
    "extra, expected",
    [
        (((3, 0.01), (-2, 0.003)), 20 * math.log10(0.01)),
        (((3, 0.003), (-2, 0.01)), 20 * math.log10(0.01)),
        (((-6, 0.02), (1, 0.001)), 20 * math.log10(0.02)),
        (((6, 0.02), (-1, 0.001)), 20 * math.log10(0.02)),
    ],
)
def test_spur_picks_the_largest_sideband(extra, expected):
    time, value, f_out, stop = pm_carrier(12, 0.0, extra=extra)
    spur = measure.spur_dbc(time, value, F_REF, f_out, 0.0, stop)
    report(f"spur with tones {extra}, dBc", spur)
    assert spur == pytest.approx(expected, abs=0.1)


def test_spur_ignores_lines_beyond_half_the_ratio():
    # a line 7 f_ref off a 600 MHz carrier is outside k = 1 to 6
    time, value, f_out, stop = pm_carrier(12, 0.0, extra=((7, 0.1), (2, 0.001)))
    assert measure.spur_dbc(time, value, F_REF, f_out, 0.0, stop) == pytest.approx(-60, abs=0.1)


@pytest.mark.parametrize("ratio", [12, 16])
def test_spur_of_square_wave_with_moving_edges(ratio):
    # edges moved by 2 ps x sin(2 pi f_ref t): the fundamental carries
    # phase modulation of beta = 2 pi f_out x 2 ps
    f_out = ratio * F_REF
    period = 1 / f_out
    cycles = 20
    ideal = 0.5e-9 + period * np.arange(ratio * cycles + 2) - period
    edges = ideal + 2e-12 * np.sin(2 * np.pi * F_REF * ideal)
    time, value = square_wave(edges, period / 2, cycles * T_REF + 1e-9, step=1e-12)
    beta = 2 * np.pi * f_out * 2e-12
    expected = 20 * math.log10(bessel_j(1, beta) / bessel_j(0, beta))
    spur = measure.spur_dbc(time, value, F_REF, f_out, 0.0, cycles * T_REF)
    report(f"spur of a square wave at ratio {ratio}, dBc", spur)
    report("expected, dBc", expected)
    assert spur == pytest.approx(expected, abs=0.15)


def test_spur_in_a_later_window():
    time, value, f_out, stop = pm_carrier(16, 0.05, cycles=30)
    expected = 20 * math.log10(bessel_j(1, 0.05) / bessel_j(0, 0.05))
    spur = measure.spur_dbc(time, value, F_REF, f_out, 10 * T_REF + 3e-12, 30 * T_REF)
    assert spur == pytest.approx(expected, abs=0.2)


def test_spur_refuses_a_window_of_part_cycles():
    time, value, f_out, stop = pm_carrier(12, 0.02)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, F_REF, f_out, 0.0, 20.5 * T_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, F_REF, f_out, 0.3 * T_REF, 10 * T_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, F_REF, f_out, 0.0, 2 * stop)


def test_spur_refuses_a_wrong_carrier():
    time, value, f_out, stop = pm_carrier(12, 0.02)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, F_REF, f_out + F_REF, 0.0, stop)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, F_REF, f_out - 2 * F_REF, 0.0, stop)


def test_spur_refuses_a_coarse_waveform():
    f_out = 12 * F_REF
    time = np.linspace(0, 10 * T_REF, 10 * 12 * 4 + 1)
    value = np.cos(2 * np.pi * f_out * time)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, F_REF, f_out, 0.0, 10 * T_REF)


def test_spur_refuses_garbled_input():
    time, value, f_out, stop = pm_carrier(12, 0.02)
    value[100] = np.nan
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, F_REF, f_out, 0.0, stop)
    with pytest.raises(ValueError):
        measure.spur_dbc([], [], F_REF, f_out, 0.0, stop)


# window mean

def test_window_mean_of_ramp_and_sine():
    time = np.sort(np.random.default_rng(5).uniform(0, 1e-6, 5001))
    time = np.concatenate([[0.0], time, [1e-6]])
    ramp = 2.0 * time / 1e-6
    assert measure.window_mean(time, ramp, 0.25e-6, 0.75e-6) == pytest.approx(1.0, rel=1e-9)
    sine = 0.4 + np.sin(2 * np.pi * 20e6 * time)
    assert measure.window_mean(time, sine, 0.1e-6, 0.9e-6) == pytest.approx(0.4, abs=1e-4)


def test_window_mean_refuses_bad_input():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.window_mean(time, np.ones(time.size), 0.6e-6, 0.6e-6)
    with pytest.raises(ValueError):
        measure.window_mean(time, np.ones(time.size), -1e-9, 0.5e-6)
    with pytest.raises(ValueError):
        measure.window_mean(time[::-1], np.ones(time.size), 0, 0.5e-6)


# average power

def test_average_power_of_known_current():
    # 2 mA drawn with a 1 mA ripple over whole cycles, non-uniform steps
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([[0.0, 120e-9], rng.uniform(0, 120e-9, 200000)]))
    current = -(2e-3 + 1e-3 * np.sin(2 * np.pi * 700e6 * time))
    power = measure.average_power(time, current, 1.8, 10e-9, 10e-9 + 70 / 700e6)
    report("average power, mW", power * 1e3)
    assert power == pytest.approx(3.6e-3, rel=1e-4)


def test_average_power_of_piecewise_current_is_exact():
    time = np.array([0.0, 1.0, 1.5, 4.0, 6.0])
    current = np.array([-1.0, -3.0, -3.0, -1.0, -1.0])
    # integrate by hand from 0.5 to 5, the current being -2 at 0.5
    energy = (2.0 + 3.0) / 2 * 0.5 + 3.0 * 0.5 + (3.0 + 1.0) / 2 * 2.5 + 1.0 * 1.0
    power = measure.average_power(time, current, 2.0, 0.5, 5.0)
    assert power == pytest.approx(2.0 * energy / 4.5, rel=1e-12)


def test_average_power_sign_and_voltage_waveform():
    time = np.linspace(0, 1e-6, 1001)
    voltage = 1.0 + time / 1e-6
    assert measure.average_power(time, np.full(time.size, -1e-3), voltage, 0, 1e-6) == pytest.approx(1.5e-3)
    assert measure.average_power(time, np.full(time.size, 1e-3), voltage, 0, 1e-6) == pytest.approx(-1.5e-3)


def test_average_power_refuses_bad_input():
    time = np.linspace(0, 1e-6, 101)
    current = np.full(time.size, -1e-3)
    with pytest.raises(ValueError):
        measure.average_power([], [], 1.8, 0, 1e-6)
    with pytest.raises(ValueError):
        measure.average_power(time, current[:-1], 1.8, 0, 1e-6)
    with pytest.raises(ValueError):
        measure.average_power(time, current, 1.8, 0.5e-6, 0.2e-6)
    with pytest.raises(ValueError):
        measure.average_power(time, current, 1.8, 0, 2e-6)
    with pytest.raises(ValueError):
        measure.average_power(time, current, np.full(time.size - 1, 1.8), 0, 1e-6)
    with pytest.raises(ValueError):
        measure.average_power(time, current, float("nan"), 0, 1e-6)


# phase step response

def stepped_loop(ratio, beta, step=100e-12, before=4, after=12, lead=0.2e-9):
    """Output edges of a loop whose output removes a share beta of its phase
    error at each reference edge, the reference stepping late after `before`
    edges. Returns reference edges, shifts and output edges."""
    period = T_REF / ratio
    shifts = np.where(np.arange(before + after) >= before, step, 0.0)
    references = 1e-6 + T_REF * np.arange(before + after) + shifts
    output_phase = 0.0
    out = []
    for index, edge in enumerate(references):
        # the output holds its phase through the cycle before this edge
        grid = edge - shifts[index]
        out += list(grid - lead + output_phase - period * np.arange(ratio)[::-1])
        output_phase += beta * (shifts[index] - output_phase)
    return references, shifts, np.array(out)


@pytest.mark.parametrize("ratio", [12, 16])
def test_ring_leads_of_a_steady_output(ratio):
    references, shifts, out = stepped_loop(ratio, 0.5, step=0.0)
    leads = measure.ring_leads(references, out, T_REF / ratio)
    report("leads in ps", leads[:3] * 1e12)
    assert np.allclose(leads, 0.2e-9, atol=1e-15)


def test_ring_leads_refuse_missing_edges():
    with pytest.raises(ValueError):
        measure.ring_leads([1e-9, 2e-9], [1.5e-9], 1e-9)
    with pytest.raises(ValueError):
        measure.ring_leads([10e-9], [1e-9, 2e-9], 1e-9)
    with pytest.raises(ValueError):
        measure.ring_leads([1e-9, np.nan], [0.5e-9], 1e-9)
    with pytest.raises(ValueError):
        measure.ring_leads([2e-9, 1e-9], [0.5e-9], 1e-9)


@pytest.mark.parametrize("beta", [0.5, 0.88])
def test_step_response_of_a_first_order_loop(beta):
    ratio = 16
    period = T_REF / ratio
    references, shifts, out = stepped_loop(ratio, beta)
    leads = measure.ring_leads(references, out, period)
    response = measure.step_response(leads, shifts, 100e-12, 0.2e-9, period)
    report(f"response at beta {beta}", np.round(response, 3))

    # nothing moves before the step or at the first late edge, then (1 - beta)^k remains
    expected = np.concatenate([np.zeros(5), 1 - (1 - beta) ** np.arange(1, 12)])
    assert np.allclose(response, expected, atol=1e-6)


def test_step_response_sign_follows_the_step():
    ratio = 12
    period = T_REF / ratio
    references, shifts, out = stepped_loop(ratio, 0.7, step=-100e-12)
    leads = measure.ring_leads(references, out, period)
    late = measure.step_response(leads, shifts, 100e-12, 0.2e-9, period)
    early = measure.step_response(leads, shifts, -100e-12, 0.2e-9, period)
    report("final response to an early step, read as late and as early", (late[-1], early[-1]))
    assert late[-1] == pytest.approx(-1, abs=0.01)
    assert early[-1] == pytest.approx(1, abs=0.01)


def test_step_response_wraps_about_the_baseline():
    # A lead of 1.2 ns in a 1.25 ns period: once the reference is 100 ps
    # late, the next output edge falls before it and the lead reads 50 ps.
    period = 1.25e-9
    response = measure.step_response([1.2e-9, 0.05e-9], [0.0, 0.1e-9], 0.1e-9, 1.2e-9, period)
    report("response across the period boundary", response)
    assert response == pytest.approx([0.0, 0.0], abs=1e-6)


def test_step_response_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.step_response([1e-10], [0.0, 1e-10], 1e-10, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.step_response([1e-10], [0.0], 0.0, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.step_response([np.nan], [0.0], 1e-10, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.step_response([], [], 1e-10, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.step_response([1e-10], [0.0], 1e-10, 0.0, -1e-9)


def test_agreement_of_equal_responses_is_zero():
    response = 1 - 0.2 ** np.arange(12)
    assert measure.agreement_pct(response, response) == 0


@pytest.mark.parametrize("where", [0, 11])
def test_agreement_picks_the_worst_cycle_in_either_order(where):
    measured = 1 - 0.2 ** np.arange(12)
    modelled = measured.copy()
    modelled[where] += 0.15
    modelled[5] -= 0.05
    report(f"worst cycle {where}", measure.agreement_pct(measured, modelled))
    assert measure.agreement_pct(measured, modelled) == pytest.approx(15)
    assert measure.agreement_pct(modelled, measured) == pytest.approx(15)


def test_agreement_catches_a_factor_of_two_in_beta():
    cycles = np.arange(12)
    assert measure.agreement_pct(1 - 0.5 ** cycles, 1 - 0.75 ** cycles) > 20


def test_agreement_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.agreement_pct([0.1, 0.2], [0.1])
    with pytest.raises(ValueError):
        measure.agreement_pct([], [])
    with pytest.raises(ValueError):
        measure.agreement_pct([0.1, np.inf], [0.1, 0.2])


def pulsed_ring(ratio, drifts, lead=1.37e-9, kick=0.0):
    """Reference edges and the output edges of a ring that gains drifts[k]
    over reference cycle k between pulses, each pulse taking it back to
    lead after its reference edge. Edges within 3 ns of a reference edge
    are moved by kick, as a pulse that is still settling would move them."""
    period = T_REF / ratio
    ref_edges = 20e-9 + T_REF * np.arange(len(drifts) + 1)
    out_edges = []
    for edge, drift in zip(ref_edges[:-1], drifts):
        times = edge + lead + np.arange(ratio) * (period - drift / ratio)
        times[times < edge + 3e-9] += kick
        out_edges += list(times)
    return ref_edges, np.array(out_edges), period


@pytest.mark.parametrize("ratio", [12, 16])
def test_drift_between_pulses_of_a_fast_ring(ratio):
    print(f"ring 11.2 ps a cycle fast between pulses, N = {ratio}")
    ref_edges, out_edges, period = pulsed_ring(ratio, [11.2e-12] * 10, kick=-6e-12)
    drifts = measure.drift_between_pulses(ref_edges, out_edges, ratio, period, 7e-9, 2e-9)
    report("drifts", drifts)
    assert drifts.size == 10
    assert drifts == pytest.approx(np.full(10, 11.2e-12), abs=0.01e-12)


def test_drift_between_pulses_sign_of_a_slow_ring():
    ref_edges, out_edges, period = pulsed_ring(12, [-7e-12] * 4)
    drifts = measure.drift_between_pulses(ref_edges, out_edges, 12, period, 7e-9, 2e-9)
    assert drifts == pytest.approx(np.full(4, -7e-12), abs=0.01e-12)


def test_drift_between_pulses_one_value_a_cycle_in_order():
    values = np.array([11.2, 4.0, -3.0, 11.2]) * 1e-12
    ref_edges, out_edges, period = pulsed_ring(16, values)
    drifts = measure.drift_between_pulses(ref_edges, out_edges, 16, period, 7e-9, 2e-9)
    assert drifts == pytest.approx(values, abs=0.01e-12)
    ref_edges, out_edges, period = pulsed_ring(16, values[::-1])
    drifts = measure.drift_between_pulses(ref_edges, out_edges, 16, period, 7e-9, 2e-9)
    assert drifts == pytest.approx(values[::-1], abs=0.01e-12)


def test_drift_between_pulses_keeps_the_pulse_out():
    print("edges moved by a settling pulse, inside and outside the guard")
    ref_edges, out_edges, period = pulsed_ring(12, [11.2e-12] * 3, kick=-20e-12)
    guarded = measure.drift_between_pulses(ref_edges, out_edges, 12, period, 7e-9, 2e-9)
    assert guarded == pytest.approx(np.full(3, 11.2e-12), abs=0.01e-12)
    # with no room after the reference edge, the kicked edges bend the fit
    unguarded = measure.drift_between_pulses(ref_edges, out_edges, 12, period, 1e-12, 2e-9)
    assert np.all(np.abs(unguarded - 11.2e-12) > 2e-12)


def test_drift_between_pulses_refuses_missing_and_garbled_input():
    ref_edges, out_edges, period = pulsed_ring(12, [11.2e-12] * 3)
    with pytest.raises(ValueError):
        measure.drift_between_pulses(ref_edges[:1], out_edges, 12, period, 7e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.drift_between_pulses(ref_edges, np.delete(out_edges, 8), 12, period, 7e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.drift_between_pulses(ref_edges, out_edges[out_edges < ref_edges[1] + 8e-9], 12, period, 7e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.drift_between_pulses(ref_edges, np.where(out_edges > 30e-9, np.nan, out_edges), 12, period, 7e-9,
                                     2e-9)
    with pytest.raises(ValueError):
        measure.drift_between_pulses(ref_edges, out_edges, 12, period, 12e-9, 9e-9)
    with pytest.raises(ValueError):
        measure.drift_between_pulses(ref_edges, out_edges, 12.5, period, 7e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.drift_between_pulses(ref_edges, out_edges, 12, period, -7e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.drift_between_pulses(ref_edges[::-1], out_edges, 12, period, 7e-9, 2e-9)
