"""Transient lines of the loop bench's decks"""

import pytest

from benches import loop


def test_whole_deck_writes_what_it_saves():
    print("whole deck: three vectors saved and written, no stop condition")
    text = loop.transient(1.05e-6, 3.333e-11, ["v(ref_in)", "v(clk_out)", "i(vsupply)"], "loop")
    lines = text.splitlines()
    assert ".save v(ref_in) v(clk_out) i(vsupply)" in lines
    assert "wrdata loop.txt v(ref_in) v(clk_out) i(vsupply)" in lines
    assert "tran 1p 1.050000e-06 0 3.333e-11" in lines
    assert "set xtrtol=7" in lines
    assert not any(line.startswith("stop when") for line in lines)


def test_cal_deck_saves_only_its_stop_vectors():
    print("CAL: read from its log, saves the two watched vectors and writes no table")
    text = loop.transient(9e-7, 4.167e-11, [], "cal", ["v(drive_fine0) > 0.9", "v(drive_inj_en) < 0.9"],
                          ["v(drive_fine0)", "v(drive_inj_en)"])
    lines = text.splitlines()
    assert ".save v(drive_fine0) v(drive_inj_en)" in lines
    assert not any(line.startswith("wrdata") for line in lines)
    assert lines.index("stop when v(drive_fine0) > 0.9") < lines.index("tran 1p 9.000000e-07 0 4.167e-11")
    assert "stop when v(drive_inj_en) < 0.9" in lines


def test_a_deck_that_saves_nothing_fails():
    print("a transient without any vector must fail")
    with pytest.raises(ValueError):
        loop.transient(1e-6, 3e-11, [], "empty")
