"""Decks that two benches run alike, simulated once"""

import pytest

from ilcm import deckcache, spice

NETLIST = """* divider
.subckt half top out
r1 top out {r_top}
r2 out 0 1k
.ends
.subckt unused a b
r1 a b 1k
.ends
"""

DECK = """{title}
* comment {comment}
.include {netlist}
.param r_top=1k
vin top 0 1
x1 top out half
.control
tran 1n 10n
wrdata {table} v(out)
.endc
.end
"""


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setattr(deckcache, "ROOT", tmp_path / "cache")
    return tmp_path


def deck(folder, netlist=NETLIST, title="divider", comment="a", table="out.txt"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(netlist)
    return DECK.format(title=title, comment=comment, netlist=path, table=table)


def test_the_second_bench_reads_the_first_run(cache, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "_simulate", counted_simulate(calls))
    first = spice.run(deck(cache / "loop"), "free", folder=cache / "loop")
    second = spice.run(deck(cache / "injection", title="other title", comment="b"), "free",
                       folder=cache / "injection")
    assert len(calls) == 1
    assert not deckcache.cached(first) and deckcache.cached(second)
    assert second.endswith(first)
    half = spice.read_table(cache / "injection" / "out.txt")["v(out)"]
    assert half == pytest.approx(0.5, abs=1e-9)
    assert (cache / "injection" / "free.log").read_text() == second


def counted_simulate(calls):
    real = spice._simulate

    def simulate(deck_path, name, folder, timeout):
        calls.append(folder)
        return real(deck_path, name, folder, timeout)
    return simulate


def test_a_changed_netlist_is_simulated_again(cache, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "_simulate", counted_simulate(calls))
    spice.run(deck(cache / "a"), "free", folder=cache / "a")
    spice.run(deck(cache / "b", NETLIST.replace("r2 out 0 1k", "r2 out 0 3k")), "free", folder=cache / "b")
    assert len(calls) == 2
    assert spice.read_table(cache / "b" / "out.txt")["v(out)"] == pytest.approx(0.75, abs=1e-9)
    assert spice.read_table(cache / "a" / "out.txt")["v(out)"] == pytest.approx(0.5, abs=1e-9)


def test_a_parameter_of_the_deck_is_in_the_key(cache):
    one = deckcache.key(deck(cache / "a"), cache / "a", spice.SPICEINIT)
    other = deckcache.key(deck(cache / "b").replace("r_top=1k", "r_top=2k"), cache / "b", spice.SPICEINIT)
    assert one != other


def test_only_the_subcircuits_that_the_deck_reaches_count(cache):
    one = deckcache.key(deck(cache / "a"), cache / "a", spice.SPICEINIT)
    other = deckcache.key(deck(cache / "b", NETLIST.replace("r1 a b 1k", "r1 a b 9k")), cache / "b",
                          spice.SPICEINIT)
    changed = deckcache.key(deck(cache / "c", NETLIST.replace("r2 out 0 1k", "r2 out 0 2k")), cache / "c",
                            spice.SPICEINIT)
    assert one == other != changed


def test_included_files_are_followed_from_their_own_folder(cache):
    wrapper = ".include half.sp\n"
    # the wrapper's include is read next to the wrapper, which has no half.sp yet
    with pytest.raises(deckcache.Unsafe, match="missing"):
        deckcache.key(deck(cache / "a", wrapper), cache / "a", "")
    (cache / "a" / "half.sp").write_text(NETLIST)
    direct = deckcache.key(deck(cache / "d"), cache / "d", "")
    assert deckcache.key(deck(cache / "a", wrapper), cache / "a", "") == direct


def test_decks_that_reach_outside_are_never_held(cache, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "_simulate", counted_simulate(calls))
    shelled = deck(cache / "a").replace(".control\n", ".control\nshell true\n")
    spice.run(shelled, "free", folder=cache / "a")
    spice.run(shelled, "free", folder=cache / "a")
    assert len(calls) == 2
    for line in ["a1 [clk] [q] logic\n.model logic d_cosim simulation=x.so\n", "write out.raw\n",
                 "source more.cir\n", ".lib models.lib tt\n"]:
        with pytest.raises(deckcache.Unsafe):
            deckcache.key(deck(cache / "b").replace("vin top 0 1\n", f"vin top 0 1\n{line}"), cache / "b", "")
    with pytest.raises(deckcache.Unsafe, match="outside the run folder"):
        deckcache.outputs("wrdata ../out.txt v(a)\n")


def test_an_entry_missing_its_table_is_simulated_again(cache, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "_simulate", counted_simulate(calls))
    spice.run(deck(cache / "a"), "free", folder=cache / "a")
    entries = [path for path in (cache / "cache").rglob("out.txt")]
    assert len(entries) == 1
    entries[0].unlink()
    log = spice.run(deck(cache / "b"), "free", folder=cache / "b")
    assert len(calls) == 2 and not deckcache.cached(log)
    assert spice.read_table(cache / "b" / "out.txt")["v(out)"] == pytest.approx(0.5, abs=1e-9)
    assert len(list((cache / "cache").rglob("out.txt"))) == 1


def test_a_failed_run_is_not_kept(cache, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "_simulate", counted_simulate(calls))
    broken = deck(cache / "a").replace("x1 top out half", "x1 top out missing_cell")
    for folder in ["a", "b"]:
        with pytest.raises(spice.SimulationError):
            spice.run(broken, "free", folder=cache / folder)
    assert len(calls) == 2
    assert not list((cache / "cache").rglob("log"))


def test_a_cached_log_counts_no_transient_time():
    from benches import ringdeck
    log = "Transient analysis time = 12.5\n"
    assert ringdeck.cpu_seconds(log) == 12.5
    assert ringdeck.cpu_seconds(deckcache.MARK + "abc, not simulated here\n" + log) == 0.0
