"""Flow bench: reading OpenSTA's sessions and the router's reports"""

from pathlib import Path

import pytest

from benches.flow import (FlowError, check_corner_order, parse_lvs, parse_power, parse_sta, route_violations,
                          run_sta)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def metrics_with(count):
    """The metrics case with its final DRC count replaced."""
    return case("flow_route_metrics.json").replace('"detailedroute__route__drc_errors": 2',
                                                   f'"detailedroute__route__drc_errors": {count}')


def test_slack_known_answer():
    slow = parse_sta(case("flow_sta_slow.log"), "slow")
    fast = parse_sta(case("flow_sta_fast.log"), "fast")
    print(f"slow {slow}, fast {fast}")
    assert slow == {"setup": 1.25, "hold": 0.62}
    assert fast == {"setup": 3.7, "hold": 0.21}


def test_swapped_libraries_fail():
    with pytest.raises(FlowError, match="not sky130_fd_sc_hd__ff_n40C_1v95"):
        parse_sta(case("flow_sta_slow.log"), "fast")
    with pytest.raises(FlowError, match="not sky130_fd_sc_hd__ss_100C_1v60"):
        parse_sta(case("flow_sta_fast.log"), "slow")


def test_swapped_slack_fails():
    slow = parse_sta(case("flow_sta_slow.log"), "slow")
    fast = parse_sta(case("flow_sta_fast.log"), "fast")
    check_corner_order(slow, fast)
    with pytest.raises(FlowError, match="swapped"):
        check_corner_order(fast, slow)


def test_truncated_session_fails():
    text = case("flow_sta_slow.log")
    for line in ("worst slack min", "worst slack max", "check_setup clean", "unannotated_loaded_drivers",
                 "library"):
        cut = "\n".join(row for row in text.splitlines() if not row.startswith(line))
        with pytest.raises(FlowError):
            parse_sta(cut, "slow")


def test_garbled_slack_fails():
    text = case("flow_sta_slow.log")
    for old, new in (("worst slack max 1.2500", "worst slack max INF"),
                     ("worst slack max 1.2500", "worst slack max 1e+30"),
                     ("worst slack min 0.6200", "worst slack min 0.62.0"),
                     ("worst slack min 0.6200", "worst slack min 0.6200\nworst slack min 0.1000"),
                     ("check_setup clean", "Warning: There are 3 unconstrained endpoints.\ncheck_setup issues"),
                     ("unannotated_loaded_drivers 0", "unannotated_loaded_drivers 3")):
        with pytest.raises(FlowError):
            parse_sta(text.replace(old, new), "slow")


def test_power_known_answer():
    total = parse_power(case("flow_power_typical.log"))
    print(f"total {total * 1e3:.5f} mW")
    assert total == pytest.approx(1.25003e-3, rel=1e-6)


def test_garbled_power_fails():
    text = case("flow_power_typical.log")
    with pytest.raises(FlowError, match="sum of its parts"):
        parse_power(text.replace("1.250030e-03 100.0%", "2.500060e-03 100.0%"))
    with pytest.raises(FlowError, match="one Total line"):
        parse_power("\n".join(row for row in text.splitlines() if not row.startswith("Total")))
    with pytest.raises(FlowError):
        parse_power(text.replace("8.500000e-04", "n/a"))


def test_route_known_answer():
    count = route_violations(case("flow_route_metrics.json"), case("flow_route_drc.rpt"))
    print(f"{count} violations after the second route")
    assert count == 2


def test_clean_route():
    assert route_violations(metrics_with(0), "") == 0


def test_route_disagreement_fails():
    first = case("flow_route_drc.rpt").split("violation type: Metal")[0]
    with pytest.raises(FlowError, match="lists 1 violations and the metrics count 2"):
        route_violations(case("flow_route_metrics.json"), first)
    with pytest.raises(FlowError, match="lists 2 violations and the metrics count 0"):
        route_violations(metrics_with(0), case("flow_route_drc.rpt"))


def test_garbled_route_fails():
    with pytest.raises(FlowError, match="unparsed line"):
        route_violations(case("flow_route_metrics.json"),
                         case("flow_route_drc.rpt") + "[ERROR DRT-0001] crash\n")
    with pytest.raises(FlowError, match="unreadable metrics"):
        route_violations(case("flow_route_metrics.json")[:80], case("flow_route_drc.rpt"))
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        route_violations('{"detailedroute__route__drc_errors__iter:0": 2}', case("flow_route_drc.rpt"))
    with pytest.raises(FlowError, match="unreadable DRC count"):
        route_violations(metrics_with('"N/A"'), case("flow_route_drc.rpt"))


def test_missing_design_fails(tmp_path, monkeypatch):
    with pytest.raises(FlowError):
        run_sta(tmp_path, tmp_path / "results", "slow")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FlowError, match="missing Liberty"):
        run_sta(tmp_path, tmp_path / "results", "slow")


def test_lvs_known_answer():
    assert parse_lvs(case("flow_lvs_match.rpt")) == 1
    assert parse_lvs(case("flow_lvs_pins.rpt")) == 0


def test_lvs_other_results():
    match = case("flow_lvs_match.rpt")
    assert parse_lvs(match.replace("Circuits match uniquely.", "Netlists do not match.")) == 0
    assert parse_lvs(match.replace("Circuits match uniquely.", "Circuits match uniquely with port errors.")) == 0
    assert parse_lvs(match + "Property errors were found.\n") == 0
    assert parse_lvs(match.replace("Final result: Circuits match uniquely.",
                                   "Final result:\nCircuits match uniquely.")) == 1


def test_garbled_lvs_fails():
    with pytest.raises(FlowError, match="no final result"):
        parse_lvs(case("flow_lvs_match.rpt").split("Final result")[0])
    with pytest.raises(FlowError, match="no final result"):
        parse_lvs("")
