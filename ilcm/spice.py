"""ngspice runs for the benches."""

import os
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from ilcm import deckcache

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
"""

# lines of an ngspice log that void a run
FAILURE_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"failed to load", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"measure.*failed", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
]


class SimulationError(RuntimeError):
    """A simulation or its output that can't be used."""


# second run after a collapsed step
SMALLER_STEP = 0.8
TRAN_STEP = re.compile(r"^(tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)", re.MULTILINE)


def signoff_path(name):
    """Path named by a SIGNOFF_* variable, which must exist."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run the bench through signoff")
    path = Path(value)
    if not path.exists():
        raise SimulationError(f"{name} points to a missing file: {path}")
    return path


def header():
    return signoff_path("SIGNOFF_HEADER")


def netlist():
    return signoff_path("SIGNOFF_NETLIST")


def run_folder():
    """The bench's own folder, from signoff."""
    folder = signoff_path("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def cpu_minutes():
    """User and system time of this process and of every child that has
    ended, ngspice runs included, in minutes."""
    times = os.times()
    return (time.process_time() + times.children_user + times.children_system) / 60


def run(deck, name, folder=None, timeout=3600):
    """Run one deck in batch mode and return its log; fail on any error.

    ngspice's step control can collapse at a source's corner ("Timestep too
    small"); such a deck is run once more with its transient's largest step
    cut to SMALLER_STEP of the first, which is no less accurate.
    """
    try:
        return _run_once(deck, name, folder, timeout)
    except SimulationError as error:
        smaller = smaller_step(deck)
        if "Timestep too small" not in str(error) or smaller is None:
            raise
        print(f"{name}: timestep too small, run again with {SMALLER_STEP} of the largest step", flush=True)
        return _run_once(smaller, name, folder, timeout)


def smaller_step(deck):
    """The deck with its tran line's largest step scaled by SMALLER_STEP, or
    None when the tran line gives no largest step."""
    match = TRAN_STEP.search(deck)
    if match is None:
        return None
    step = float(match.group(2)) * SMALLER_STEP
    return deck[:match.start(2)] + f"{step:.4e}" + deck[match.end(2):]


# decks being run by the threads of this process
RUNNING = set()
RUNNING_LOCK = threading.Lock()


def write_spiceinit(folder):
    """Write .spiceinit unless it holds SPICEINIT already. A new one goes in
    by rename, so that an ngspice starting in another thread never reads it
    half written."""
    path = folder / ".spiceinit"
    if path.exists() and path.read_text() == SPICEINIT:
        return
    temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(SPICEINIT)
    os.replace(temporary, path)


def _run_once(deck, name, folder, timeout):
    folder = Path(folder) if folder else run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    key = (folder.resolve(), name)
    with RUNNING_LOCK:
        if key in RUNNING:
            raise SimulationError(f"{name}: the deck is already running in {folder}")
        RUNNING.add(key)
    try:
        return _run_deck(deck, name, folder, timeout)
    finally:
        with RUNNING_LOCK:
            RUNNING.discard(key)


def _run_deck(deck, name, folder, timeout):
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    return deckcache.run(deck, name, folder, SPICEINIT, lambda: _simulate(deck_path, name, folder, timeout))


def _simulate(deck_path, name, folder, timeout):
    log_path = folder / f"{name}.log"
    print(f"running {name}", flush=True)
    try:
        done = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        stalled = "Timestep too small" if "Timestep too small" in log else ""
        raise SimulationError(f"{name}: ngspice exited {done.returncode}, see {log_path} {stalled}".rstrip())
    for line in log.splitlines():
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"{name}: '{line.strip()}' in {log_path}")
    return log


def measures(log, names):
    """Values of 'name = number' lines; every name must be there and numeric."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\b", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise SimulationError(f"measure {name} missing from the log")
        try:
            values[name] = float(text)
        except ValueError as exc:
            raise SimulationError(f"measure {name} is not a number: {text}") from exc
    return values


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable data ({exc})") from exc
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}
