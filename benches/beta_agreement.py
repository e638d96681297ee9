"""Beta of the model bench against the injection bench's"""

import re
import sys
from pathlib import Path

AGREEMENT_PCT = 5.0
RATIOS = (12, 16)
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
NUMBER = re.compile(r"^-?[0-9]+(?:\.[0-9]+)?$")
INJECTION_RUN = re.compile(r"^([a-z_]+)_ratio_([0-9]+)(?:\.0)?$")


def figures(text):
    """The last value of each 'name = value' line of a bench's output, None
    where that value is not a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            value = match.group(2)
            found[match.group(1)] = float(value) if NUMBER.match(value) else None
    return found


def bench_outputs(folders, bench):
    """The command.log of every run of a bench under the signoff run folders,
    by the name of the run's own folder."""
    found = {}
    for folder in folders:
        for log in sorted(Path(folder).glob(f"spec/{bench}/*/command.log")):
            name = log.parent.name
            if name in found:
                raise ValueError(f"two {bench} runs named {name}: {found[name]} and {log}")
            found[name] = log
    return found


def model_betas(folders):
    """beta of each ratio from the model bench, by (corner, ratio)."""
    betas = {}
    for corner, log in bench_outputs(folders, "model").items():
        values = figures(log.read_text())
        for ratio in RATIOS:
            betas[corner, ratio] = values.get(f"beta_n{ratio}")
    return betas


def injection_betas(folders):
    """beta from the injection bench, by (corner, ratio)."""
    betas = {}
    for name, log in bench_outputs(folders, "injection").items():
        match = INJECTION_RUN.match(name)
        if not match:
            raise ValueError(f"{log}: the run's folder names no corner and ratio")
        betas[match.group(1), int(match.group(2))] = figures(log.read_text()).get("beta")
    return betas


def difference_pct(model, injection):
    """The model bench's beta against the injection bench's, in percent."""
    if not (model > 0 and injection > 0):
        raise ValueError(f"beta must be positive, not {model} and {injection}")
    return (model / injection - 1) * 100


def summary(folders):
    """Print both benches' beta at every corner and ratio that the model
    bench ran; return the misses."""
    model, injection = model_betas(folders), injection_betas(folders)
    if not model:
        raise ValueError("no model bench output under " + ", ".join(str(folder) for folder in folders))

    misses = []
    print("| Corner | N | Model bench | Injection bench | Difference |")
    print("| --- | --- | --- | --- | --- |")
    for corner, ratio in sorted(model):
        ours, theirs = model[corner, ratio], injection.get((corner, ratio))
        if ours is None or theirs is None:
            print(f"| {corner} | {ratio} | {ours or 'not measured'} | {theirs or 'not measured'} | not measured |")
            misses.append(f"{corner}, N = {ratio}: beta not measured by both benches")
            continue
        difference = difference_pct(ours, theirs)
        print(f"| {corner} | {ratio} | {ours:.4f} | {theirs:.4f} | {difference:+.2f}% |")
        if abs(difference) > AGREEMENT_PCT:
            misses.append(f"{corner}, N = {ratio}: {difference:+.2f}% against {AGREEMENT_PCT:g}%")
    return misses


def main(arguments):
    if not arguments:
        print("usage: python3 -m benches.beta_agreement SIGNOFF_RUN_FOLDER ...", file=sys.stderr)
        return 2
    misses = summary(arguments)
    for miss in misses:
        print(f"missed: {miss}")
    print("model bench's beta against the injection bench's: " + ("missed" if misses else "met"))
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"beta agreement failed: {error}", file=sys.stderr)
        sys.exit(1)
