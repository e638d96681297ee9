"""Second run of a deck whose step collapsed."""

import pytest

from ilcm import spice


DECK = "* title\n.control\ntran 1p 2.737291e-07 0 3.329e-11\nwrdata out.txt v(a)\n.endc\n.end\n"


def test_smaller_step_scales_the_largest_step_only():
    smaller = spice.smaller_step(DECK)
    assert "tran 1p 2.737291e-07 0 2.6632e-11\n" in smaller
    assert smaller.replace("2.6632e-11", "3.329e-11") == DECK


def test_smaller_step_needs_a_largest_step():
    assert spice.smaller_step("* title\ntran 1p 10n\n.end\n") is None
    assert spice.smaller_step("* title\n.end\n") is None

    # the tstart argument alone is no largest step, and the next line is not one
    assert spice.smaller_step("* title\n.control\ntran 1p 2e-7 0\nrusage all\n.endc\n.end\n") is None


def test_collapsed_step_runs_once_more(monkeypatch):
    decks = []

    def once(deck, name, folder, timeout):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SimulationError(f"{name}: ngspice exited 1, see x.log Timestep too small")
        return "log"

    monkeypatch.setattr(spice, "_run_once", once)
    assert spice.run(DECK, "curve") == "log"
    assert len(decks) == 2 and "2.6632e-11" in decks[1]


def test_collapsed_step_twice_fails(monkeypatch):
    def once(deck, name, folder, timeout):
        raise spice.SimulationError(f"{name}: 'doAnalyses: TRAN:  Timestep too small' in x.log")

    monkeypatch.setattr(spice, "_run_once", once)
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, "curve")


def test_failure_of_a_deck_without_largest_step_is_kept(monkeypatch):
    def once(deck, name, folder, timeout):
        raise spice.SimulationError(f"{name}: 'failed to load' in x.log")

    monkeypatch.setattr(spice, "_run_once", once)
    with pytest.raises(spice.SimulationError, match="failed to load"):
        spice.run("* title\n.control\ntran 1p 2e-7 0\n.endc\n.end\n", "cal")


def test_other_failures_are_not_run_again(monkeypatch):
    calls = []

    def once(deck, name, folder, timeout):
        calls.append(deck)
        raise spice.SimulationError(f"{name}: 'unknown subckt' in x.log")

    monkeypatch.setattr(spice, "_run_once", once)
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, "curve")
    assert len(calls) == 1
