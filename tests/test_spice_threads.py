"""ngspice runs from several threads"""

import threading

import pytest

from ilcm import spice


def test_spiceinit_is_written_once(tmp_path):
    spice.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    assert path.read_text() == spice.SPICEINIT
    inode = path.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert path.stat().st_ino == inode

    # replace a stale one
    path.write_text("set num_threads=8\n")
    spice.write_spiceinit(tmp_path)
    assert path.read_text() == spice.SPICEINIT
    assert sorted(item.name for item in tmp_path.iterdir()) == [".spiceinit"]


def test_one_deck_name_runs_once_at_a_time(tmp_path, monkeypatch):
    started, release = threading.Event(), threading.Event()

    def deck(deck, name, folder, timeout):
        if name == "curve" and not release.is_set():
            started.set()
            release.wait(timeout=10)
        return f"log of {name}"

    monkeypatch.setattr(spice, "_run_deck", deck)
    results = []
    first = threading.Thread(target=lambda: results.append(spice._run_once("*", "curve", tmp_path, 10)))
    first.start()
    assert started.wait(timeout=10)
    with pytest.raises(spice.SimulationError, match="already running"):
        spice._run_once("*", "curve", tmp_path, 10)
    assert spice._run_once("*", "probe", tmp_path, 10) == "log of probe"
    release.set()
    first.join(timeout=10)
    assert results == ["log of curve"]
    assert spice._run_once("*", "curve", tmp_path, 10) == "log of curve"
