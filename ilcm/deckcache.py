"""Decks that two benches run alike are simulated once in a CI run.

The loop and injection benches start with the same free-running search at
each corner and ratio, deck for deck. A deck's key is a hash of everything
that the simulation reads: its own lines, the lines of every file that it
includes (so two benches' copies of one netlist agree whatever their paths),
only the subcircuits that the deck reaches, the kit's model files by path,
size and time, the .spiceinit and the ngspice binary. The first bench to run
a key stores its log and the files that its wrdata lines name; another with
the same key waits for it and copies them. A deck that could read or write
anything else (co-simulation, shell, sourced scripts) is never stored.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

# the project's build folder, shared by the benches of one signoff run
ROOT = Path(os.environ.get("ILCM_DECK_CACHE", "build/deck-cache")).resolve()

# the first line of a log copied from the cache, which ngspice never prints
MARK = "* read from the deck cache, entry "

# lines that let a deck reach files or programs that the key does not cover
UNSAFE = re.compile(r"d_cosim|\bshell\b|^\s*(source|load|codemodel|osdi|pre_osdi|write|wrs2p|hardcopy)\b"
                    r"|^\s*\.(lib|inc)\b", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
OUTPUT = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE | re.MULTILINE)

_NGSPICE = None


class Unsafe(Exception):
    """A deck that the cache must not hold."""


def logical_lines(text):
    """Lines as ngspice reads them: comments and inline '$' comments gone,
    continuations joined, runs of blanks made one."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$\s.*$|\s\$$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s+", " ", line)
        if line.startswith("+"):
            if not lines:
                raise Unsafe("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(path, blocks, rest, seen):
    """Subcircuits of a file and of the files that it includes, by name,
    and its other lines; the kit's files are left as their include lines."""
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise Unsafe(f"included file {path} is missing")
    current = None
    for line in logical_lines(path.read_text(errors="replace")):
        if UNSAFE.search(line):
            raise Unsafe(f"{path} can reach files or programs outside its netlists")
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if current is not None:
                raise Unsafe(f"nested subcircuit in {path}")
            current_name = lowered.split()[1]
            current = [line]
        elif lowered.startswith(".ends"):
            if current is None:
                raise Unsafe(f".ends with no .subckt in {path}")
            current.append(".ends")
            if blocks.get(current_name, current) != current:
                raise Unsafe(f"two subcircuits named {current_name}")
            blocks[current_name] = current
            current = None
        elif current is not None:
            current.append(line)
        else:
            match = INCLUDE.match(line)
            if match and not kit_file(match.group(1)):
                read_netlist(path.parent / match.group(1), blocks, rest, seen)
            else:
                rest.append(line)
    if current is not None:
        raise Unsafe(f"subcircuit without .ends in {path}")


def kit_file(name):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return str(Path(name).resolve()).startswith(str(Path(pdk).resolve()) + os.sep)


def called(lines, names):
    """Subcircuits that instance lines call: the last name before the
    parameters."""
    found = set()
    for line in lines:
        if not line[:1].lower() == "x":
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        if words and words[-1].lower() in names:
            found.add(words[-1].lower())
    return found


def stamp(path):
    info = Path(path).stat()
    return f"{Path(path).resolve()} {info.st_size} {info.st_mtime_ns}"


def ngspice():
    """The ngspice binary that PATH gives, by path, size and time."""
    global _NGSPICE
    if _NGSPICE is None:
        binary = shutil.which("ngspice")
        if binary is None:
            raise Unsafe("no ngspice on PATH")
        _NGSPICE = stamp(binary)
    return _NGSPICE


def key(deck, folder, spiceinit):
    """Hash of what the deck's simulation reads, or Unsafe."""
    if UNSAFE.search(deck):
        raise Unsafe("the deck can reach files or programs outside its netlists")
    # ngspice takes the first line as the title
    body = deck.split("\n", 1)[1] if "\n" in deck else ""
    blocks, rest, seen, top = {}, [], set(), []
    for line in logical_lines(body):
        match = INCLUDE.match(line)
        if match and not kit_file(match.group(1)):
            read_netlist(Path(folder) / match.group(1), blocks, rest, seen)
        else:
            top.append(line)
    if not top:
        raise Unsafe("a deck with no lines of its own")
    kit = [f"{line} {stamp(INCLUDE.match(line).group(1))}" if INCLUDE.match(line) else line
           for line in rest + top]
    reached, todo = set(), called(kit, blocks)
    while todo:
        name = todo.pop()
        if name in reached:
            continue
        reached.add(name)
        todo |= called(blocks[name][1:], blocks) - reached
    digest = hashlib.sha256()
    for part in [spiceinit, ngspice(), *kit, *("\n".join(blocks[name]) for name in sorted(reached))]:
        digest.update(part.encode() + b"\n\0")
    return digest.hexdigest()


def outputs(deck):
    """Files that the deck's wrdata lines write, relative to its folder."""
    names = OUTPUT.findall(deck)
    for name in names:
        if os.path.isabs(name) or ".." in Path(name).parts:
            raise Unsafe(f"wrdata writes {name} outside the run folder")
    return names


def fetch(entry, folder, names):
    """Copy a complete entry's files into the folder and return its log,
    or None when the entry is missing or incomplete."""
    log = entry / "log"
    if not log.is_file() or not all((entry / name).is_file() for name in names):
        return None
    for name in names:
        shutil.copyfile(entry / name, Path(folder) / name)
    return MARK + entry.name + ", not simulated here\n" + log.read_text()


def store(entry, folder, names, log):
    """Keep a finished run's log and files, written aside and renamed in."""
    partial = entry.with_name(entry.name + f".part{os.getpid()}")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    for name in names:
        shutil.copyfile(Path(folder) / name, partial / name)
    (partial / "log").write_text(log)
    shutil.rmtree(entry, ignore_errors=True)
    os.replace(partial, entry)


def cached(log):
    """Whether a log was copied from the cache rather than simulated."""
    return log.startswith(MARK)


def run(deck, name, folder, spiceinit, simulate):
    """The log of the deck: from the cache when another run made it, else
    from simulate(), which is stored when it returns. A deck that the cache
    must not hold is simply simulated."""
    try:
        digest, names = key(deck, folder, spiceinit), outputs(deck)
    except Unsafe:
        return simulate()
    entry = ROOT / digest[:2] / digest
    entry.parent.mkdir(parents=True, exist_ok=True)
    with open(entry.parent / (digest + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        log = fetch(entry, folder, names)
        if log is not None:
            (Path(folder) / f"{name}.log").write_text(log)
            print(f"{name}: the same deck and netlists ran before, log and tables copied from the deck cache",
                  flush=True)
            return log
        log = simulate()
        store(entry, folder, names, log)
        return log
