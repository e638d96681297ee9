"""Timing of the held crossing and placement of the reference"""

import numpy as np
import pytest

from benches import loop, ringdeck

STEP = 1e-12
PERIOD = 1.25e-9
PROBE = 16e-9


def timing_table(phase=0.0, pulse_delay=1.0e-9, width=200e-12, source_delay=60e-12):
    """Stage 1 of a free ring whose p1 - n1 rises through zero at phase plus
    whole periods, one reference edge after PROBE and one pulse after it."""
    time = np.arange(0, PROBE + 2.5e-9, STEP)
    difference = 0.5 * np.sin(2 * np.pi * (time - phase) / PERIOD)
    reference = np.clip((time - PROBE - source_delay) / 200e-12 + 0.5, 0, 1) * 1.8
    centre = PROBE + source_delay + pulse_delay
    pulse = np.where(np.abs(time - centre) < width / 2, 1.8, 0.0)
    return time, reference, pulse, difference


def test_timing_reads_the_rising_crossing_and_the_pulse_centre(monkeypatch):
    monkeypatch.setattr(ringdeck, "supply", lambda: 1.8)
    print("ring rising through zero at 0.3 ns plus whole periods, pulse 1 ns after ref_in")
    time, reference, pulse, difference = timing_table(phase=0.3e-9)
    crossing, period, pulse_delay, source_delay, width = ringdeck.timing_of(time, reference, pulse, difference, PROBE)
    assert ringdeck.HELD_CROSSING == "rise"
    assert (crossing - 0.3e-9) / PERIOD == pytest.approx(round((crossing - 0.3e-9) / PERIOD), abs=0.005)
    assert PROBE - PERIOD < crossing < PROBE
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert pulse_delay == pytest.approx(1.0e-9, abs=3e-12)
    assert source_delay == pytest.approx(60e-12, abs=3e-12)
    assert width == pytest.approx(200e-12, abs=3e-12)

    # the falling crossing lies half a period away, and is not the one taken
    flipped = ringdeck.timing_of(time, reference, pulse, -difference, PROBE)[0]
    assert abs(abs(flipped - crossing) - PERIOD / 2) < 3e-12


def test_timing_refuses_a_missing_pulse_or_a_still_ring(monkeypatch):
    monkeypatch.setattr(ringdeck, "supply", lambda: 1.8)
    time, reference, pulse, difference = timing_table()
    with pytest.raises(ringdeck.SimulationError):
        ringdeck.timing_of(time, reference, np.zeros_like(pulse), difference, PROBE)
    with pytest.raises(ringdeck.SimulationError):
        ringdeck.timing_of(time, reference, pulse, np.full_like(difference, 0.3), PROBE)
    with pytest.raises(ringdeck.SimulationError):
        ringdeck.timing_of(time, np.zeros_like(reference), pulse, difference, PROBE)


def test_first_edge_puts_the_pulse_centre_error_after_the_crossing():
    print("crossing at 10 ns every 1.25 ns, pulse centre 1 ns after ref_in, ref_in 50 ps after the source")
    timing = (10e-9, PERIOD, 1.0e-9, 50e-12)
    for error in (0.0, 100e-12, -100e-12):
        edge = ringdeck.first_edge_time(timing, error, 12e-9)
        assert 12e-9 <= edge < 12e-9 + PERIOD
        crossing = edge + 50e-12 + 1.0e-9 - error
        assert (crossing - 10e-9) / PERIOD == pytest.approx(round((crossing - 10e-9) / PERIOD), abs=1e-6)
    # a later error makes a later edge, not an earlier one, within the period
    assert ringdeck.first_edge_time(timing, 100e-12, 12e-9) - ringdeck.first_edge_time(timing, 0.0, 12e-9) \
        == pytest.approx(100e-12, abs=1e-15)


def test_crossing_in_pulses_reads_the_side_of_stage_one():
    time = np.arange(0, 10e-9, STEP)
    difference = 0.5 * np.sin(2 * np.pi * (time - 0.15e-9) / PERIOD)
    table = {"time": time, "v(xring.p1)": 0.9 + difference / 2, "v(xring.n1)": 0.9 - difference / 2}
    print("pulses starting 150 ps before a rising and before a falling crossing")
    assert ringdeck.crossings_in_pulses(table, [5 * PERIOD]) == ["rise"]
    assert ringdeck.crossings_in_pulses(table, [5.5 * PERIOD]) == ["fall"]
    assert ringdeck.crossings_in_pulses(table, [5 * PERIOD, 6.5 * PERIOD]) == ["rise", "fall"]
    with pytest.raises(ringdeck.SimulationError):
        ringdeck.crossings_in_pulses(table, [20e-9])
    with pytest.raises(ringdeck.SimulationError):
        ringdeck.crossings_in_pulses(table, [])


def test_crossing_check_of_the_logic():
    assert loop.crossing_accepted(1, 0) and loop.crossing_accepted(7, 0) and loop.crossing_accepted(2, 0)
    assert loop.crossing_accepted(6, 0) and loop.crossing_accepted(7, 5) and loop.crossing_accepted(3, 5)
    assert not loop.crossing_accepted(5, 0) and not loop.crossing_accepted(3, 0)
    assert not loop.crossing_accepted(0, 5) and not loop.crossing_accepted(5, 1)
    with pytest.raises(ValueError):
        loop.crossing_accepted(8, 0)
    with pytest.raises(ValueError):
        loop.crossing_accepted(1, -1)
