"""Sampler trim over a temperature ramp, model with the logic"""

import argparse
import dataclasses
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.cosim import Events, LoopError, Start, build, edge_deviation, run  # noqa: E402
from model.parameters import from_dict  # noqa: E402

MODEL = ROOT / "tests" / "cases" / "model_tt.json"
LOCKED = 8
CONTROL, RATIO = 0x0, 0x1
SEQUENCE_HELD_TRIM = 0x0003

# Injection bench at N = 12 on the drawn ring, tt process at 1.8 V (commit
# 2f4eacf): the flip lies at trim 39 at -40 C and at 35 at 125 C. The trim
# step is the trim step deck's 1.224 ps at -40 C (commit 8a83aba).
RATIO_USED = 12
COLD, HOT = -40.0, 125.0
COLD_NULL, HOT_NULL = 39, 35
TRIM_STEP = 1.224e-12

# timeline in reference cycles: 1 ms of ramp after the lock at -40 C
SETTLE, RAMP, HOLD = 1500, 50000, 2500
WINDOW = 2500
# the loop bench judges ten cycles
SHORT = 10


def parameters():
    """The tt model with the measured trim step and the null moving as measured."""
    data = json.loads(MODEL.read_text())["parameters"]
    base = from_dict({**data, "trim_step": TRIM_STEP})
    coefficient = (COLD_NULL - HOT_NULL) * TRIM_STEP / (HOT - COLD)
    offset = (32 - COLD_NULL) * TRIM_STEP - coefficient * (COLD - base.temperature_nominal)
    return dataclasses.replace(base, sampler_offset=offset, sampler_temperature_coefficient=coefficient)


def events(tracking):
    writes = [(2, RATIO, RATIO_USED)]
    if not tracking:
        writes.append((3, CONTROL, SEQUENCE_HELD_TRIM))
    profile = [(0, COLD), (SETTLE, COLD), (SETTLE + RAMP, HOT)]
    return Events(temperature=profile, writes=writes)


def locked_from(rows, ratio):
    """First cycle of an unbroken lock to the end, with ratio edges in every cycle after it."""
    index = next((i for i, row in enumerate(rows) if row["state"] == LOCKED and row["out_en"]), None)
    if index is None:
        raise LoopError("never LOCKED with out_en")
    for row in rows[index + 1:]:
        if row["state"] != LOCKED or not row["out_en"]:
            raise LoopError(f"left LOCKED at cycle {row['cycle']}")
        if row["edges"] != ratio:
            raise LoopError(f"{row['edges']} output edges in cycle {row['cycle']}, not {ratio}")
    return index


def windows(rows, begin, size):
    """Consecutive windows of size cycles from begin; a short last one is left out."""
    return [rows[start:start + size] for start in range(begin, len(rows) - size + 1, size)]


def mean_drift(rows):
    """Mean drift of the ring's edges from one reference edge to the next, in seconds."""
    if len(rows) < 2:
        raise LoopError("too few cycles to read the drift from")
    drifts = [after["phase_error"] - before["phase_error_after"] for before, after in zip(rows, rows[1:])]
    return sum(drifts) / len(drifts)


def short_deviation(rows):
    """Mean edge deviation over windows of SHORT cycles, in seconds."""
    parts = windows(rows, 0, SHORT)
    if not parts:
        raise LoopError(f"fewer than {SHORT} cycles to measure the edge deviation over")
    return sum(edge_deviation(part) for part in parts) / len(parts)


def largest_trim_error(rows):
    """Largest distance of the trim from the null, in codes."""
    if not rows:
        raise LoopError("no cycles to read the trim from")
    return max(abs(row["trim"] - row["null_trim"]) for row in rows)


def figures(rows):
    """Trim, drift and edge deviation of one window."""
    return {"trim": rows[-1]["trim"], "drift": mean_drift(rows) * 1e12,
            "short": short_deviation(rows) * 1e12, "whole": edge_deviation(rows) * 1e12}


def table(tracked, held, begin):
    """One line a window: cycle, temperature, null and the figures of both runs."""
    lines = []
    for on, off in zip(windows(tracked, begin, WINDOW), windows(held, begin, WINDOW)):
        last = on[-1]
        if last["cycle"] != off[-1]["cycle"]:
            raise LoopError(f"the two runs are out of step at cycle {last['cycle']}")
        lines.append((last["cycle"], last["temperature"], last["null_trim"], figures(on), figures(off)))
    if not lines:
        raise LoopError("no whole window after the lock")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "trim" / "track")
    options = parser.parse_args()
    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = parameters()
    cycles = SETTLE + RAMP + HOLD
    print(f"ratio {RATIO_USED}, null from trim {COLD_NULL} at {COLD:.0f} C to {HOT_NULL} at {HOT:.0f} C,"
          f" trim step {TRIM_STEP * 1e12:.3f} ps, ramp over {RAMP} cycles after {SETTLE}", flush=True)

    # both runs on one build of the logic
    print("building the logic with Icarus", flush=True)
    runner = build(folder)
    traces = {}
    for tracking in (True, False):
        name = "on" if tracking else "off"
        started = time.time()
        print(f"running {cycles} cycles with tracking {name}", flush=True)
        traces[name] = run(model, cycles, Start(temperature=COLD), events(tracking), folder, runner)
        (folder / "trace.json").replace(folder / f"trace_{name}.json")
        print(f"  done in {time.time() - started:.0f} s", flush=True)

    # the same lock in both, unbroken to the end
    try:
        begins = {name: locked_from(rows, RATIO_USED) for name, rows in traces.items()}
        begin = max(begins.values())
        if begin >= SETTLE:
            raise LoopError(f"locked at cycle {begin}, after the ramp starts at {SETTLE}")
        lines = table(traces["on"], traces["off"], begin)
        errors = {name: largest_trim_error(rows[begin:]) for name, rows in traces.items()}
    except LoopError as error:
        print(f"trim tracking run failed: {error}", flush=True)
        return 1

    print(f"locked at cycle {begins['on']} (tracking on) and {begins['off']} (off)")
    print(f"windows of {WINDOW} cycles: trim at the end, mean drift (ps a cycle), mean edge deviation"
          f" over {SHORT} cycles and over the window (ps peak to peak), tracking on / off")
    print(f"cycle  temperature  null  trim     drift          edge dev {SHORT:<4d}      edge dev {WINDOW}")
    for cycle, temperature, null, on, off in lines:
        print(f"{cycle:5d}  {temperature:11.1f}  {null:4.1f}  {on['trim']:2d} / {off['trim']:2d}"
              f"  {on['drift']:5.2f} / {off['drift']:5.2f}  {on['short']:5.2f} / {off['short']:5.2f}"
              f"  {on['whole']:5.2f} / {off['whole']:5.2f}")
    for name in ("on", "off"):
        index = 3 if name == "on" else 4
        print(f"trim_error_{name}_codes = {errors[name]:.2f}")
        print(f"drift_{name}_end_ps = {lines[-1][index]['drift']:.2f}")
        print(f"edge_dev_short_{name}_end_ps = {lines[-1][index]['short']:.2f}")
        print(f"edge_dev_short_{name}_max_ps = {max(line[index]['short'] for line in lines):.2f}")
        print(f"edge_dev_window_{name}_max_ps = {max(line[index]['whole'] for line in lines):.2f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
