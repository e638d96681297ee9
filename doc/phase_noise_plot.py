"""Phase noise plot by source"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilcm import phasenoise  # noqa: E402

SOURCES = ["ring", "supply", "reference", "outbuf"]
BAND = (1e4, 25e6)


def read_spectra(path):
    """Columns and header facts of a spectra file from the model bench."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# corner"):
        raise ValueError(f"{path} is not a spectra file of the model bench")
    facts = dict(item.strip().split(" ", 1) for item in lines[0][2:].split(";")[0].split(","))
    names = lines[1][2:].split(",")
    data = np.loadtxt(lines[2:], delimiter=",", ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return facts, {name: data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench, holding spectra_n*.csv")
    parser.add_argument("--name", required=True, help="run name for the title, such as 'signoff sim, tt'")
    parser.add_argument("--output", required=True, help="PNG to write")
    args = parser.parse_args()

    files = sorted(Path(args.run).glob("spectra_n*.csv"))
    if not files:
        sys.exit(f"no spectra_n*.csv in {args.run}")

    # draw one panel a ratio
    figure, axes = plt.subplots(1, len(files), figsize=(4.2 * len(files), 3.6), sharey=True, squeeze=False)
    corner = None
    for axis, path in zip(axes[0], files):
        print(f"reading {path}", flush=True)
        facts, columns = read_spectra(path)
        corner = facts["corner"]
        f_osc = float(facts["f_osc"].split()[0])
        offsets = columns["offset_hz"]
        total = sum(columns[name] for name in SOURCES)
        rj = phasenoise.rms_jitter(offsets, total, *BAND)
        for name in SOURCES + ["ring_free"]:
            style = ":" if name == "ring_free" else "-"
            label = "ring, free-running" if name == "ring_free" else name
            axis.semilogx(offsets, phasenoise.phase_noise_dbc(columns[name], f_osc), style, label=label)
        axis.semilogx(offsets, phasenoise.phase_noise_dbc(total, f_osc), "k--", linewidth=1.5, label="total")
        axis.set_title(f"N = {facts['ratio']}, {f_osc / 1e6:.0f} MHz, {rj * 1e12:.2f} ps rms", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.set_xlim(*BAND)
        axis.grid(True, which="both", alpha=0.3)
    axes[0][0].set_ylabel("L(f) (dBc/Hz)")
    axes[0][-1].legend(fontsize=7)
    figure.suptitle(f"Phase noise by source, {corner} corner, {args.name}\n"
                    "an estimate from simulated sensitivities and device noise (model), not a measurement",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output}", flush=True)


if __name__ == "__main__":
    main()
