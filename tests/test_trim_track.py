"""Trim tracking over temperature: the figures of the model run"""

import pytest

from benches import trim_track
from model import Ring
from model.cosim import LoopError, edge_deviation

PS = 1e-12


def row(cycle, before=0.0, after=0.0, trim=32, null=32.0, state=8, out_en=1, edges=12, temperature=25.0):
    return {"cycle": cycle, "phase_error": before * PS, "phase_error_after": after * PS, "trim": trim,
            "null_trim": null, "state": state, "out_en": out_en, "edges": edges, "temperature": temperature}


def sawtooth(cycles, drift, offset=0.0):
    """Each pulse takes the drift back: after at offset, before at offset + drift."""
    return [row(cycle, before=offset + drift, after=offset) for cycle in range(cycles)]


def test_edge_deviation_of_a_sawtooth():
    print("a 4 ps sawtooth reads 4 ps, either sign")
    assert edge_deviation(sawtooth(20, 4.0)) == pytest.approx(4 * PS)
    assert edge_deviation(sawtooth(20, -4.0, offset=3.0)) == pytest.approx(4 * PS)


def test_edge_deviation_takes_the_extremes_of_either_value():
    rows = sawtooth(20, 2.0)
    rows[5]["phase_error"] = 9 * PS
    rows[11]["phase_error_after"] = -3 * PS
    assert edge_deviation(rows) == pytest.approx(12 * PS)
    rows[5]["phase_error"], rows[11]["phase_error_after"] = -3 * PS, 9 * PS
    assert edge_deviation(rows) == pytest.approx(12 * PS)


@pytest.mark.parametrize("name", ["phase_error", "phase_error_after"])
def test_edge_deviation_without_a_value_fails(name):
    rows = sawtooth(5, 2.0)
    del rows[3][name]
    with pytest.raises(LoopError):
        edge_deviation(rows)
    rows[3][name] = float("nan")
    with pytest.raises(LoopError):
        edge_deviation(rows)


def test_edge_deviation_of_nothing_fails():
    with pytest.raises(LoopError):
        edge_deviation([])


def test_mean_drift_and_its_sign():
    print("drift from the value after one pulse to the value before the next")
    assert trim_track.mean_drift(sawtooth(30, 3.0)) == pytest.approx(3 * PS)
    assert trim_track.mean_drift(sawtooth(30, -3.0, offset=1.0)) == pytest.approx(-3 * PS)
    with pytest.raises(LoopError):
        trim_track.mean_drift(sawtooth(1, 3.0))


def test_short_deviation_averages_ten_cycle_windows():
    rows = sawtooth(20, 2.0)
    rows[3]["phase_error"] = 6 * PS
    assert trim_track.short_deviation(rows) == pytest.approx((6 + 2) / 2 * PS)
    with pytest.raises(LoopError):
        trim_track.short_deviation(rows[:9])


def test_largest_trim_error_either_order():
    rows = [row(0, trim=30, null=31.5), row(1, trim=36, null=32.5)]
    assert trim_track.largest_trim_error(rows) == pytest.approx(3.5)
    assert trim_track.largest_trim_error(rows[::-1]) == pytest.approx(3.5)
    with pytest.raises(LoopError):
        trim_track.largest_trim_error([])


def test_lock_read_from_the_first_locked_cycle():
    rows = [row(cycle, state=7, out_en=0, edges=0) for cycle in range(5)] + [row(cycle) for cycle in range(5, 20)]
    assert trim_track.locked_from(rows, 12) == 5


@pytest.mark.parametrize("change", [{"state": 3}, {"out_en": 0}, {"edges": 11}])
def test_broken_lock_fails(change):
    rows = [row(cycle) for cycle in range(20)]
    rows[12].update(change)
    with pytest.raises(LoopError):
        trim_track.locked_from(rows, 12)


def test_no_lock_fails():
    with pytest.raises(LoopError):
        trim_track.locked_from([row(cycle, state=6) for cycle in range(20)], 12)


def test_table_pairs_the_windows():
    size = trim_track.WINDOW
    tracked = [row(cycle, before=1.0, trim=35) for cycle in range(2 * size + 7)]
    held = [row(cycle, before=4.0, trim=39) for cycle in range(2 * size + 7)]
    lines = trim_track.table(tracked, held, 0)
    assert [line[0] for line in lines] == [size - 1, 2 * size - 1]
    assert lines[0][3]["trim"] == 35 and lines[0][4]["trim"] == 39
    assert lines[0][3]["drift"] == pytest.approx(1.0)
    assert lines[0][4]["whole"] == pytest.approx(4.0)


def test_table_fails_out_of_step_or_short():
    size = trim_track.WINDOW
    tracked = [row(cycle) for cycle in range(size)]
    held = [row(cycle + 1) for cycle in range(size)]
    with pytest.raises(LoopError):
        trim_track.table(tracked, held, 0)
    with pytest.raises(LoopError):
        trim_track.table(tracked[:size - 1], tracked[:size - 1], 0)


def test_null_moves_as_measured():
    print("the model's null at trim 39 at -40 C and 35 at 125 C")
    ring = Ring(trim_track.parameters())
    ring.temperature = trim_track.COLD
    assert ring.null_trim() == pytest.approx(39)
    ring.temperature = trim_track.HOT
    assert ring.null_trim() == pytest.approx(35)
    assert ring.parameters.trim_step == pytest.approx(1.224 * PS)
