# Decks that two benches run alike

The loop and injection benches start with the same free-running search for zero detuning at each corner and ratio: the same codes, in the same order, from the same states. In the CI run of 61b496a that search was run twice at every corner and ratio: its free runs took 43% of the injection bench's ngspice analysis time, as the run folders' logs give it. The two runs of a deck were not quite alike, though. The injection bench took the TDC and output buffer, the ring's loads, from circuits/ as written, because its cell list left them out, and the loop bench took signoff's netlist of them, which gives every device its junction areas.

## Change

- The injection bench takes the loop bench's cells (signoff/ilcm.toml), so both read one netlist of the ring's loads.
- ilcm/deckcache.py keys each deck on what its simulation reads: its own lines without the title and comments, the lines of every project file that it includes however that file is named, only the subcircuits that the deck reaches, the kit's model files by path, size and time, the .spiceinit and the ngspice binary. The first bench to run a key keeps the log and the tables that its wrdata lines name in build/deck-cache. Another bench with the same key waits on the key's lock, copies them and prints that it did. A deck that could read or write anything else (co-simulation, shell, sourced scripts, raw files) is never kept, nor is a run that failed.
- A copied log starts with a line that ngspice never prints, and the benches count no ngspice time for it, since it was spent elsewhere.
- tests/test_deck_cache.py runs small ngspice decks: a second folder with the same deck and netlist reads the first run's table (0.5 V), a changed resistor runs again and reads 0.75 V, an unreached subcircuit does not change the key, an entry missing its table runs again, and a failed run is not kept.

## Run

`signoff sim signoff/ilcm.toml loop --corner tt --at ratio=12` and the same for the injection bench, started 20 s apart on one tree (commit of this change), extracted ring. 17 of the 44 decks of the two benches were copied, all of them free runs. Every figure that either bench printed is the same as in the CI run of 61b496a (beta, trim_code, spread_ps, zero_shift_codes, edge deviation, drift_ps, agreement_pct and the rest). Only the CPU times differ: the injection bench took 8.82 CPU minutes and the loop bench 20.41, against 12.49 and 27.72 in that CI run, on a machine that ran the model bench at 15.8 against 22.3 CPU minutes, so the share that the cache saved is not read from these two runs alone.

In CI the injection benches start after the loop benches (doc/notes/ci-scheduling.md), so each finds the loop bench's search already kept.
