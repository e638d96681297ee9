"""Datasheet plots from the benches' run folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.behavioural.cosim import read_trace  # noqa: E402
from ilcm import measure  # noqa: E402
from ilcm.spice import read_table  # noqa: E402

RUNS = ROOT / "build" / "signoff"
IMAGES = ROOT / "doc" / "img"


def find(pattern):
    found = sorted(RUNS.glob(pattern))
    if not found:
        raise SystemExit(f"no run folder matches build/signoff/{pattern}: run the bench first")
    return found[-1]


def tuning_plot(corner):
    table = find(f"*/spec/tuning/{corner}/tuning_codes.csv")
    print(f"tuning curves from {table.relative_to(ROOT)}")
    frequency = np.loadtxt(table, delimiter=",")
    figure, axes = plt.subplots(figsize=(6, 4))
    fine = np.arange(frequency.shape[1])
    for coarse in range(0, frequency.shape[0], 4):
        axes.plot(fine, frequency[coarse], color="tab:blue", linewidth=0.8)
    axes.axhspan(600, 800, color="tab:green", alpha=0.15, label="output range")
    axes.set_xlabel("fine code")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"Tuning curves, every fourth band, {corner} (extracted ring)")
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(IMAGES / f"tuning_{corner}.png", dpi=90)


def lock_plot(corner, ratio):
    folder = find(f"*/spec/loop/{corner}_ratio_{ratio}")
    print(f"lock transient from {folder.relative_to(ROOT)}")
    table = read_table(folder / "loop.txt")
    trace = read_trace((folder / "loop.log").read_text())
    reference = measure.crossings(table["time"], table["v(ref_in)"], 0.9, "rise")
    output = measure.crossings(table["time"], table["v(clk_out)"], 0.9, "rise")
    period = 20e-9 / ratio
    phase = []
    for start in reference[:-1]:
        first = output[output >= start][0]
        phase.append((first - start) * 1e12)
    phase = np.unwrap(np.array(phase) / (period * 1e12) * 2 * np.pi) / (2 * np.pi) * period * 1e12
    cycles = np.arange(1, len(phase) + 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(cycles, phase - phase[-1], marker=".")
    upper.set_ylabel("output phase (ps)")
    upper.set_title(f"Lock transient, {corner}, N = {ratio} (extracted ring)")
    lower.step([row["cycle"] for row in trace], [row["fine"] for row in trace], where="post")
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle")
    for axes in (upper, lower):
        axes.axvspan(30.5, 40.5, color="tab:green", alpha=0.15)
    figure.tight_layout()
    figure.savefig(IMAGES / f"lock_{corner}_ratio{ratio}.png", dpi=90)


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    tuning_plot("tt")
    lock_plot("tt", 16)
    print(f"plots written to {IMAGES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
