"""Edge deviation after a band hop in LOCKED"""

import pytest

from model.cosim import LOCKED, LoopError, edge_deviation_after_hops, hops_in_locked


def rows_with(errors, hop=None, state=LOCKED, out_en=1):
    """One row a cycle, each with its error before and after the pulse; the
    band moves up by one at index hop."""
    rows = []
    for index, (before, after) in enumerate(errors):
        coarse = 40 if hop is None or index < hop else 41
        rows.append({"cycle": index, "state": state, "out_en": out_en, "coarse": coarse,
                     "phase_error": before, "phase_error_after": after})
    return rows


def quiet(count):
    return [(1e-12, -1e-12)] * count


def test_hop_found_where_the_band_moves():
    assert hops_in_locked(rows_with(quiet(20), hop=7)) == [7]


def test_no_hop_outside_locked():
    assert hops_in_locked(rows_with(quiet(20), hop=7, state=7)) == []
    assert hops_in_locked(rows_with(quiet(20), hop=7, out_en=0)) == []


def test_known_deviation_after_a_hop():
    errors = quiet(80)
    errors[20] = (30e-12, 2e-12)
    worst, hop = edge_deviation_after_hops(rows_with(errors, hop=10), span=50, window=10)
    assert hop == 10
    assert worst == pytest.approx(31e-12, rel=1e-9)


def test_deviation_outside_the_span_is_not_counted():
    errors = quiet(80)
    errors[65] = (30e-12, 2e-12)
    errors[5] = (-40e-12, 0.0)
    worst, _ = edge_deviation_after_hops(rows_with(errors, hop=10), span=50, window=10)
    assert worst == pytest.approx(2e-12, rel=1e-9)


@pytest.mark.parametrize("first, second", [(20e-12, 35e-12), (35e-12, 20e-12)])
def test_worst_of_two_hops_in_either_order(first, second):
    errors = quiet(200)
    errors[30] = (first, 0.0)
    errors[130] = (second, 0.0)
    rows = rows_with(errors, hop=10)
    for row in rows[110:]:
        row["coarse"] = 42
    worst, hop = edge_deviation_after_hops(rows, span=50, window=10)
    assert worst == pytest.approx(max(first, second) + 1e-12, rel=1e-9)
    assert hop == (10 if first > second else 110)


def test_a_hop_too_near_the_end_fails():
    with pytest.raises(LoopError):
        edge_deviation_after_hops(rows_with(quiet(40), hop=10), span=50, window=10)


def test_a_run_without_a_hop_fails():
    with pytest.raises(LoopError):
        edge_deviation_after_hops(rows_with(quiet(80)), span=50, window=10)


def test_garbled_rows_fail():
    rows = rows_with(quiet(80), hop=10)
    del rows[30]["phase_error_after"]
    with pytest.raises(LoopError):
        edge_deviation_after_hops(rows)
    rows = rows_with(quiet(80), hop=10)
    del rows[5]["coarse"]
    with pytest.raises(LoopError):
        hops_in_locked(rows)
