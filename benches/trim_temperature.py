"""Loop runs with the sampler trim held from the other temperature."""

import re
import sys
from pathlib import Path

CORNERS = ("tt_cold", "tt_hot")
FIGURES = ("trim", "edge_dev_pp_ps", "spur_dbc", "locked_cycles", "settled_offset_codes")
OFFSET_SHARE_PS = 3.0
EDGE_DEVIATION_PS = 20.0
TRIM_CODES = 64
FIGURE_LINE = re.compile(r"^([a-z_]+) = (-?[0-9]+(?:\.[0-9]+)?)$")
STATUS_LINE = re.compile(r"^exit status (-?[0-9]+)$")


def other(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    return CORNERS[1 - CORNERS.index(corner)]


def figures(text):
    """The last value of each 'name = number' line of a bench's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def exit_status(text):
    """The status that the make target appended to a run's log."""
    found = [int(match.group(1)) for line in text.splitlines() if (match := STATUS_LINE.match(line.strip()))]
    if len(found) != 1:
        raise ValueError(f"{len(found)} exit status lines, expected one")
    return found[0]


def bench_output(folder):
    """The loop bench's own output in a signoff run folder."""
    logs = sorted(Path(folder).glob("spec/loop/*/command.log"))
    if len(logs) != 1:
        raise ValueError(f"{len(logs)} loop outputs under {folder}, expected one")
    return logs[0].read_text()


def cal_trim(folder):
    """Trim that CAL ended with in a loop run, which must have run CAL."""
    text = bench_output(folder)
    if "trim held from another run" in text:
        raise ValueError(f"the run in {folder} held its trim and ran no CAL")
    found = figures(text)
    if "trim" not in found or found.get("cal_failed") != 0:
        raise ValueError(f"the run in {folder} gave no trim from a CAL without error")
    return int(found["trim"])


def offset_change_ps(own_trim, held_trim, step_ps):
    """Move of the sampler instant that the held trim leaves at a corner."""
    return (held_trim - own_trim) * step_ps


def summary(folder):
    """Print the four runs and the offset changes; return the misses."""
    folder = Path(folder)
    runs, steps, misses = {}, {}, []
    for corner in CORNERS:
        for kind in ("cal", "held"):
            name = f"{kind}.{corner}"
            status = exit_status((folder / f"{name}.log").read_text())
            try:
                found = figures(bench_output(folder / "runs" / name))
            except (OSError, ValueError) as error:
                print(f"{name}: {error}")
                found = {}
            runs[name] = (status, found)
        text = (folder / f"step.{corner}.log").read_text()
        step = figures(text).get("trim_step_ps")
        if exit_status(text) != 0 or step is None:
            misses.append(f"no trim step at {corner}")
        steps[corner] = step

    print("| Run | Corner | Trim from | Exit status | " + " | ".join(FIGURES) + " |")
    print("| --- " * (4 + len(FIGURES)) + "|")
    for corner in CORNERS:
        for kind, source in (("cal", "CAL at " + corner), ("held", "CAL at " + other(corner))):
            status, found = runs[f"{kind}.{corner}"]
            values = [f"{found[name]:g}" if name in found else "not measured" for name in FIGURES]
            print(f"| {kind} | {corner} | {source} | {status} | " + " | ".join(values) + " |")
            if status != 0:
                misses.append(f"{kind}.{corner} exited {status}")
            edge = found.get("edge_dev_pp_ps")
            if edge is None or edge > EDGE_DEVIATION_PS:
                misses.append(f"{kind}.{corner}: edge deviation {edge} ps against {EDGE_DEVIATION_PS:g} ps")

    # offset change at each corner under the other corner's trim
    for corner in CORNERS:
        own = runs[f"cal.{corner}"][1].get("trim")
        held = runs[f"cal.{other(corner)}"][1].get("trim")
        step = steps[corner]
        if own is None or held is None or step is None:
            print(f"{corner}: offset change not measured")
            misses.append(f"no offset change at {corner}")
            continue
        # CAL that ran into an end of the trim leaves the flip beyond it, so
        # the change is a bound only
        change = offset_change_ps(own, held, step)
        bound = "at least " if own in (0, TRIM_CODES - 1) else ""
        print(f"{corner}: trim step {step:.3f} ps, own trim {own:g}, held {held:g},"
              f" offset change {bound}{change:+.2f} ps against {OFFSET_SHARE_PS:g} ps")
        if bound:
            misses.append(f"CAL at {corner} ended at trim {own:g}, the flip lies at or beyond the end of the trim")
        if abs(change) > OFFSET_SHARE_PS:
            misses.append(f"{corner}: offset change {bound}{change:+.2f} ps")
    return misses


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "trim":
        print(cal_trim(arguments[1]))
        return 0
    if len(arguments) == 2 and arguments[0] == "summary":
        misses = summary(arguments[1])
        for miss in misses:
            print(f"missed: {miss}")
        print("trim held over temperature: " + ("missed" if misses else "met"))
        return 1 if misses else 0
    print("usage: python3 -m benches.trim_temperature trim RUN_FOLDER | summary FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"trim over temperature failed: {error}", file=sys.stderr)
        sys.exit(1)
