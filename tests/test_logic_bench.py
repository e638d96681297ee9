"""Logic bench: reading the cocotb results"""

import xml.etree.ElementTree as ElementTree

import pytest

from benches.logic.__main__ import expected_cases, read_results

RESULTS = """<testsuites>
  <testsuite name="all">
    <testcase name="reset_outputs_known" classname="benches.logic.cases"/>
    <testcase name="lock_from_reset/ratio=12" classname="benches.logic.cases">
      <failure message="never LOCKED with out_en (ended in FAIL)"/>
    </testcase>
    <testcase name="register_map" classname="benches.logic.cases"><error message="crash"/></testcase>
  </testsuite>
</testsuites>
"""


def test_results_known_answer(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    results = read_results(path)
    assert results == [
        ("reset_outputs_known", None),
        ("lock_from_reset/ratio=12", "never LOCKED with out_en (ended in FAIL)"),
        ("register_map", "crash"),
    ]


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:120])
    with pytest.raises(ElementTree.ParseError):
        read_results(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(OSError):
        read_results(tmp_path / "absent.xml")


def test_every_case_is_listed():
    names = expected_cases()
    assert "reset_outputs_known" in names
    assert "lock_from_reset" in names
    assert "crossing_wrong" in names
    assert len(names) == len(set(names)) >= 20
