"""Injection and TDC phase measurements."""

import numpy as np
import pytest

from ilcm import phase

HALF = 625e-12
WIDTH = 200e-12
NULL = 120e-12
BETA = 0.9


def injected_ring(positions, beta=BETA, null=NULL):
    """Crossings of a ring whose crossing nearest each pulse centre sits at the
    given position after the pulse start; each pulse moves every later
    crossing by -beta times the distance from the null."""
    crossings, starts, origin = [], [], 0.0
    for position in positions:
        nearest = origin + 30 * HALF
        starts.append(nearest - position)
        crossings += list(origin + HALF * np.arange(30))
        origin = nearest - beta * (position - null)
    crossings += list(origin + HALF * np.arange(30))
    starts = np.array(starts)
    return np.array(crossings), starts, starts + WIDTH


def test_correction_curve_known_answer():
    positions = np.array([40e-12, 80e-12, 120e-12, 160e-12])
    crossings, starts, stops = injected_ring(positions)
    found, corrections = phase.correction_curve(crossings, starts, stops, 4e-9, 5e-9)
    assert found == pytest.approx(positions[:-1], abs=1e-15)
    assert corrections == pytest.approx(-BETA * (positions[:-1] - NULL), abs=1e-15)


def test_correction_curve_needs_crossings_before_the_pulse():
    crossings, starts, stops = injected_ring([100e-12, 100e-12])
    with pytest.raises(ValueError):
        phase.correction_curve(crossings, starts, stops, 0.5e-9, 5e-9)


def test_correction_curve_refuses_garbled_input():
    crossings, starts, stops = injected_ring([100e-12, 100e-12])
    with pytest.raises(ValueError):
        phase.correction_curve(crossings[::-1], starts, stops, 4e-9, 5e-9)
    with pytest.raises(ValueError):
        phase.correction_curve(crossings, starts, stops[:1], 4e-9, 5e-9)
    with pytest.raises(ValueError):
        phase.correction_curve(crossings, starts, starts - 1e-12, 4e-9, 5e-9)


def test_null_and_beta_known_answer():
    positions = np.linspace(0, 240e-12, 13)
    corrections = -0.9 * (positions - 130e-12)
    null, beta = phase.null_and_beta(positions, corrections, 40e-12)
    assert null == pytest.approx(130e-12, abs=1e-15)
    assert beta == pytest.approx(0.9, abs=1e-9)


def test_null_and_beta_any_order():
    positions = np.array([0, 40, 80, 120, 160, 200]) * 1e-12
    corrections = np.array([70, 40, 10, -25, -60, -90]) * 1e-12
    order = [3, 0, 5, 4, 1, 2]
    assert phase.null_and_beta(positions[order], corrections[order], 80e-12) == pytest.approx(
        phase.null_and_beta(positions, corrections, 80e-12))


def noisy_line(positions, slope, null, seed):
    """Corrections on a line through the null, with 1 ps rms of fixed-seed noise."""
    noise = np.random.default_rng(seed).normal(0, 1e-12, len(positions))
    return -slope * (np.asarray(positions) - null) + noise


SWEEP = np.array([-150, 135, -70, 63, -40, 36, 40, -36, -20, 18, 20, -18, 2, 0]) * 1e-12


def test_line_about_null_noisy_slope_in_both_orders():
    positions = NULL + SWEEP
    corrections = noisy_line(positions, 0.9, NULL, 7)
    null, beta, count = phase.line_about_null(positions, corrections, 40e-12, 3)
    assert beta == pytest.approx(0.9, abs=0.04)
    assert null == pytest.approx(NULL, abs=2e-12)
    assert count >= 9
    assert phase.line_about_null(positions[::-1], corrections[::-1], 40e-12, 3) == pytest.approx(
        (null, beta, count))


def test_line_about_null_keeps_to_the_span_past_a_kink():
    # slope 0.95 within 45 ps of the null and 0.3 beyond it
    x = SWEEP
    corrections = np.where(np.abs(x) <= 45e-12, -0.95 * x, -np.sign(x) * (0.95 * 45e-12 + 0.3 * (np.abs(x) - 45e-12)))
    null, beta, _ = phase.line_about_null(NULL + x, corrections, 40e-12, 3)
    assert beta == pytest.approx(0.95, abs=1e-9)
    assert null == pytest.approx(NULL, abs=1e-15)

    # the same curve swept in the other direction gives the same slope
    null, beta, _ = phase.line_about_null(NULL - x, -corrections, 40e-12, 3)
    assert beta == pytest.approx(0.95, abs=1e-9)


def test_line_about_null_refuses_a_chord():
    # The curve of a ring that slipped: one point near the null, the rest far
    # on either side, so only a chord could be drawn (0.697 in that run).
    positions = np.array([-290.1, -202.0, -191.5, 155.2, 219.7, 395.6, 422.2, 457.9]) * 1e-12
    corrections = np.array([48.1, 242.2, 235.9, -5.7, -67.8, -135.6, -135.5, -132.8]) * 1e-12
    with pytest.raises(ValueError):
        phase.line_about_null(positions, corrections, 40e-12, 3)


def test_line_about_null_needs_enough_points_on_each_side():
    positions = NULL + np.array([-150, -30, -10, 10, 150]) * 1e-12
    corrections = noisy_line(positions, 0.9, NULL, 3)
    for least in (3, 2):
        with pytest.raises(ValueError):
            phase.line_about_null(positions, corrections, 40e-12, least)
    assert phase.line_about_null(positions, corrections, 40e-12, 1)[2] == 3
    with pytest.raises(ValueError):
        phase.line_about_null(positions, corrections, 40e-12, 0)


def test_fine_gain_known_slope_in_both_orders():
    codes = np.array([64, 42, 40, 34, 55, 0])
    frequencies = 594e6 + 140e3 * codes + np.array([0.05, -0.08, 0.06, -0.02, 0.07, -0.03]) * 1e6
    gain = phase.fine_gain(codes, frequencies, 24)
    assert gain == pytest.approx(140e3, rel=0.05)
    assert phase.fine_gain(codes[::-1], frequencies[::-1], 24) == pytest.approx(gain)


def test_fine_gain_refuses_a_short_span_and_a_falling_line():
    with pytest.raises(ValueError):
        phase.fine_gain([40, 42, 44], [600.0e6, 600.2e6, 600.5e6], 24)
    with pytest.raises(ValueError):
        phase.fine_gain([0, 32, 64], [605e6, 600e6, 595e6], 24)
    with pytest.raises(ValueError):
        phase.fine_gain([0, 64], [595e6, 605e6], 24)
    with pytest.raises(ValueError):
        phase.fine_gain([0, 32, 64], [595e6, np.nan, 605e6], 24)


def test_mean_frequency_over_whole_cycles():
    # 600 MHz with a faster stretch inside each 20 ns; over whole reference
    # cycles the mean is 600 MHz, but a window inside a cycle reads more
    period = 1 / 600e6
    times, time = [], 0.0
    while time < 100e-9:
        times.append(time)
        fast = (time % 20e-9) < 5e-9
        time += period * (0.996 if fast else 1 + 0.004 / 3)
    rising = np.array(times)
    assert phase.mean_frequency(rising, 20e-9, 60e-9) == pytest.approx(600e6, rel=2e-5)
    assert phase.mean_frequency(rising, 21e-9, 25e-9) > 601e6
    with pytest.raises(ValueError):
        phase.mean_frequency(rising, 60e-9, 20e-9)
    with pytest.raises(ValueError):
        phase.mean_frequency(rising, 20e-9, 200e-9)


def test_zero_shift_codes_signs():
    # injection changes nothing: the true correction cancels the free lag
    assert phase.zero_shift_codes(-10e-12, 2e-12, 12e-12, 4e-12) == pytest.approx(0.0, abs=1e-9)
    # injection makes the ring run 8 ps a cycle slower: a zero two codes higher
    assert phase.zero_shift_codes(-18e-12, 2e-12, 12e-12, 4e-12) == pytest.approx(2.0)
    # and 8 ps faster: two codes lower
    assert phase.zero_shift_codes(-2e-12, 2e-12, 12e-12, 4e-12) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        phase.zero_shift_codes(0.0, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        phase.zero_shift_codes(np.nan, 0.0, 0.0, 4e-12)


def test_null_and_beta_catches_a_swapped_sign():
    positions = np.linspace(0, 240e-12, 13)
    with pytest.raises(ValueError):
        phase.null_and_beta(positions, 0.9 * (positions - 130e-12), 40e-12)


def test_null_and_beta_refuses_two_nulls_and_bad_input():
    positions = np.linspace(0, 400e-12, 9)
    corrections = np.array([1, -1, 1, -1, -1, -1, -1, -1, -1]) * 1e-12
    with pytest.raises(ValueError):
        phase.null_and_beta(positions, corrections, 40e-12)
    with pytest.raises(ValueError):
        phase.null_and_beta(positions[:4], corrections, 40e-12)
    with pytest.raises(ValueError):
        phase.null_and_beta([0.0, np.nan, 1.0], [1.0, 0.0, -1.0], 1.0)


def test_flip_code_both_polarities_and_orders():
    assert phase.flip_code([0, 8, 16, 24], [1, 1, 0, 0]) == 16
    assert phase.flip_code([24, 0, 16, 8], [0, 1, 0, 1]) == 16
    assert phase.flip_code([0, 8, 9, 10], [0, 0, 1, 1]) == 9


def test_flip_code_refuses_noise_and_garbage():
    with pytest.raises(ValueError):
        phase.flip_code([0, 8, 16, 24], [1, 0, 1, 0])
    with pytest.raises(ValueError):
        phase.flip_code([0, 8, 16], [1, 1, 1])
    with pytest.raises(ValueError):
        phase.flip_code([0, 8], [1, 2])
    with pytest.raises(ValueError):
        phase.flip_code([0, 0], [1, 0])
    with pytest.raises(ValueError):
        phase.flip_code([], [])


def test_ring_phase_known_answer():
    rising = np.array([0.0, 1.0, 3.0])
    assert phase.ring_phase([0.25, 1.5, 2.5], rising) == pytest.approx([0.25, 0.25, 0.75])
    with pytest.raises(ValueError):
        phase.ring_phase([3.5], rising)


def johnson(state):
    return sum(int((state - stage) % 8 < 4) << (3 - stage) for stage in range(4))


def tdc_samples(widths, count=400, offset=0.03, first=0.5):
    """Samples evenly spread over the cycle of a TDC whose states have the
    given widths in LSB, the first state starting at the offset."""
    edges = offset + np.concatenate([[0], np.cumsum(widths)]) / 8
    phases = (np.arange(count) + first) / count
    states = np.searchsorted(edges, np.where(phases < offset, phases + 1, phases), side="right") - 1
    words = np.array([johnson(state % 8) for state in states], dtype=float)
    return phases, words


def test_tdc_dnl_known_answer():
    widths = np.array([1.2, 0.8, 1.0, 1.0, 1.1, 0.9, 1.0, 1.0])
    phases, words = tdc_samples(widths)
    states, dnl = phase.tdc_dnl(phases, words)
    by_state = dict(zip(states, dnl))
    expected = {johnson(state): widths[state] - 1 for state in range(8)}
    for state, value in expected.items():
        assert by_state[state] == pytest.approx(value, abs=0.03)
    assert phase.worst(dnl) == pytest.approx(0.2, abs=0.03)


def test_tdc_dnl_boundary_across_the_cycle_end():
    widths = np.array([1.2, 0.8, 1.0, 1.0, 1.1, 0.9, 1.0, 1.0])
    phases, words = tdc_samples(widths, offset=0.0006, first=0.9)
    states, dnl = phase.tdc_dnl(phases, words)
    assert phase.worst(dnl) == pytest.approx(0.2, abs=0.03)


def test_tdc_dnl_any_order():
    phases, words = tdc_samples(np.array([1.2, 0.8, 1.0, 1.0, 1.1, 0.9, 1.0, 1.0]))
    order = np.random.default_rng(7).permutation(phases.size)
    assert sorted(phase.tdc_dnl(phases[order], words[order])[1]) == pytest.approx(
        sorted(phase.tdc_dnl(phases, words)[1]))


def test_tdc_dnl_refuses_broken_arcs_and_missing_states():
    phases, words = tdc_samples(np.ones(8))
    broken = words.copy()
    broken[10] = words[200]
    with pytest.raises(ValueError):
        phase.tdc_dnl(phases, broken)
    with pytest.raises(ValueError):
        phase.tdc_dnl(phases[:150], words[:150])
    with pytest.raises(ValueError):
        phase.tdc_dnl(phases + 1, words)


def test_worst_in_both_orders():
    assert phase.worst([0.1, -0.3]) == pytest.approx(0.3)
    assert phase.worst([-0.3, 0.1]) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        phase.worst([])


def test_codes_from_ratio():
    assert phase.codes_from_ratio(0.001, 0.0002) == pytest.approx(5)
    assert phase.codes_from_ratio(-0.001, 0.0002) == pytest.approx(-5)
    with pytest.raises(ValueError):
        phase.codes_from_ratio(0.001, 0)


def test_step_under_drift_known_answer_in_any_order():
    times = np.array([0, 20, 40, 60, 80]) * 1e-9
    later = np.array([False, False, False, True, True])
    values = 600e6 + 0.4e6 * times / 100e-9 + np.where(later, -0.3e6, 0.0)
    assert phase.step_under_drift(times, values, later) == pytest.approx(-0.3e6, abs=1.0)
    order = [4, 1, 3, 0, 2]
    assert phase.step_under_drift(times[order], values[order], later[order]) == pytest.approx(-0.3e6, abs=1.0)
    # a plain difference of the group means would read the drift as well
    assert np.mean(values[later]) - np.mean(values[~later]) == pytest.approx(-0.1e6, rel=1e-6)


def test_step_under_drift_refuses_short_groups_and_bad_marks():
    times = np.array([0, 20, 40]) * 1e-9
    with pytest.raises(ValueError):
        phase.step_under_drift(times, [1.0, 2.0, 3.0], [False, False, True])
    with pytest.raises(ValueError):
        phase.step_under_drift(times, [1.0, 2.0, 3.0], [0, 1, 1])
    with pytest.raises(ValueError):
        phase.step_under_drift(times[:2], [1.0, 2.0, 3.0], [False, True, True])


def crossing_train(widths, cycles=6, period=1.25e-9):
    """Crossings of four input pairs whose gaps, in eighths of a period, are
    the given widths, named 0 to 7 in the order that they end the gaps."""
    widths = np.asarray(widths, dtype=float)
    steps = widths / widths.sum() * period
    times = np.cumsum(np.tile(steps, cycles))
    labels = np.tile(np.arange(8), cycles)
    return times, labels


def test_crossing_dnl_known_answer():
    widths = [1.2, 0.9, 0.95, 0.95, 1.2, 0.9, 1.0, 0.9]
    times, labels = crossing_train(widths)
    names, dnl = phase.crossing_dnl(times, labels, [(0, 1)])
    assert list(names) == list(range(8))
    assert dnl == pytest.approx(np.array(widths) / np.mean(widths) - 1, abs=1e-9)


def test_crossing_dnl_names_the_gap_by_its_end_in_any_order():
    times, labels = crossing_train([1.3, 0.9, 0.9, 0.9, 1.0, 1.0, 1.0, 1.0])
    order = np.random.default_rng(3).permutation(times.size)
    names, dnl = phase.crossing_dnl(times[order], labels[order], [(0, 1)])
    assert dnl[0] == pytest.approx(0.3, abs=1e-9)
    assert dnl[1] == pytest.approx(-0.1, abs=1e-9)


def test_crossing_dnl_leaves_out_gaps_across_windows():
    times, labels = crossing_train(np.ones(8), cycles=8)
    # a disturbed stretch between two windows
    times[times > 5e-9] += 0.4e-9
    names, dnl = phase.crossing_dnl(times, labels, [(0, 5e-9), (5.3e-9, 1)])
    assert phase.worst(dnl) == pytest.approx(0.0, abs=1e-9)
    names, dnl = phase.crossing_dnl(times, labels, [(0, 1)])
    assert phase.worst(dnl) > 0.1


def test_crossing_dnl_refuses_garbled_input():
    times, labels = crossing_train(np.ones(8))
    with pytest.raises(ValueError):
        phase.crossing_dnl(times[:-1], labels, [(0, 1)])
    with pytest.raises(ValueError):
        phase.crossing_dnl(np.where(labels == 3, np.nan, times), labels, [(0, 1)])
    with pytest.raises(ValueError):
        phase.crossing_dnl(times[labels != 5], labels[labels != 5], [(0, 1)])
    repeated = labels.copy()
    repeated[9] = repeated[8]
    with pytest.raises(ValueError):
        phase.crossing_dnl(times, repeated, [(0, 1)])
    with pytest.raises(ValueError):
        phase.crossing_dnl(times, labels, [(1, 0)])
    with pytest.raises(ValueError):
        phase.crossing_dnl(times, labels, [])


# injection bench at tt, N = 16 (position ps, correction ps), whose points at
# either end of the 40 ps span drop in and out as the null moves
EDGE_OF_SPAN = [(10.6, 135.6), (118.2, 36.4), (126.0, 30.8), (128.6, 27.8), (135.3, 21.0), (137.7, 18.7),
                (157.3, 1.6), (158.6, 0.3), (158.9, -0.1), (177.5, -18.3), (178.5, -19.2), (198.1, -39.5),
                (199.7, -41.3), (229.0, -64.1), (297.0, -99.7)]


def test_null_fit_settles_when_the_span_cycles():
    print("null fit whose selection cycles, in both orders of the points")
    positions = np.array([point[0] for point in EDGE_OF_SPAN]) * 1e-12
    corrections = np.array([point[1] for point in EDGE_OF_SPAN]) * 1e-12
    null, beta, count = phase.line_about_null(positions, corrections, 40e-12)
    assert 157e-12 < null < 159e-12
    assert beta == pytest.approx(0.95, abs=0.03)
    assert 10 <= count <= 12
    backwards = phase.line_about_null(positions[::-1], corrections[::-1], 40e-12)
    assert backwards == pytest.approx((null, beta, count))


def test_largest_move_known_answer():
    print("held crossing alternating 6 ps either side of its place")
    positions = np.array([170, 182, 170, 182, 170]) * 1e-12
    assert phase.largest_move(positions) == pytest.approx(12e-12, abs=1e-15)
    # a steady creep moves 3 ps a pulse, whatever its whole span
    assert phase.largest_move(np.array([160, 163, 166, 169]) * 1e-12) == pytest.approx(3e-12, abs=1e-15)


def test_largest_move_in_both_orders():
    positions = np.array([170, 175, 163, 165]) * 1e-12
    assert phase.largest_move(positions) == pytest.approx(12e-12, abs=1e-15)
    assert phase.largest_move(positions[::-1]) == pytest.approx(12e-12, abs=1e-15)
    assert phase.largest_move(np.array([175, 163, 170]) * 1e-12) == pytest.approx(12e-12, abs=1e-15)


def test_largest_move_refuses_short_and_garbled_input():
    with pytest.raises(ValueError):
        phase.largest_move([170e-12])
    with pytest.raises(ValueError):
        phase.largest_move([170e-12, np.nan, 172e-12])
    with pytest.raises(ValueError):
        phase.largest_move([[170e-12, 172e-12]])


def stepped_curve():
    """A curve of slope -0.9 through a null at 150 ps, with a 20 ps step
    between 158 and 160 ps and a larger one beyond the span."""
    positions = np.array([60, 105, 130, 140, 150, 158, 160, 170, 185, 230]) * 1e-12
    corrections = -0.9 * (positions - NULL - 30e-12)
    corrections[positions >= 160e-12] -= 20e-12
    corrections[positions >= 230e-12] -= 60e-12
    return positions, corrections


def test_largest_step_near_null_known_answer():
    print("curve with a 20 ps step near the null")
    positions, corrections = stepped_curve()
    step = phase.largest_step_near_null(positions, corrections, 150e-12, 40e-12)
    assert step == pytest.approx(20e-12 + 0.9 * 2e-12, abs=1e-15)
    # a plain line steps by its slope times the widest spacing (170 to 185 ps)
    line = -0.9 * (positions - 150e-12)
    assert phase.largest_step_near_null(positions, line, 150e-12, 40e-12) == pytest.approx(0.9 * 15e-12, abs=1e-15)


def test_largest_step_near_null_in_any_order_and_sign():
    positions, corrections = stepped_curve()
    expected = 20e-12 + 0.9 * 2e-12
    order = np.random.default_rng(5).permutation(positions.size)
    assert phase.largest_step_near_null(positions[order], corrections[order], 150e-12, 40e-12) == pytest.approx(
        expected, abs=1e-15)
    assert phase.largest_step_near_null(positions[::-1], corrections[::-1], 150e-12, 40e-12) == pytest.approx(
        expected, abs=1e-15)
    # a step up reads the same size
    assert phase.largest_step_near_null(positions, -corrections, 150e-12, 40e-12) == pytest.approx(
        expected, abs=1e-15)


def test_largest_step_near_null_refuses_short_and_garbled_input():
    positions, corrections = stepped_curve()
    with pytest.raises(ValueError):
        phase.largest_step_near_null(positions, corrections, 400e-12, 40e-12)
    with pytest.raises(ValueError):
        phase.largest_step_near_null(positions, corrections[:-1], 150e-12, 40e-12)
    with pytest.raises(ValueError):
        phase.largest_step_near_null(positions, np.where(positions == 150e-12, np.nan, corrections), 150e-12, 40e-12)
    with pytest.raises(ValueError):
        phase.largest_step_near_null(positions, corrections, np.nan, 40e-12)
    with pytest.raises(ValueError):
        phase.largest_step_near_null(positions, corrections, 150e-12, 0.0)
    shared = positions.copy()
    shared[5] = shared[4]
    with pytest.raises(ValueError):
        phase.largest_step_near_null(shared, corrections, 150e-12, 40e-12)
