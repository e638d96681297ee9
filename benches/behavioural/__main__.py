"""Behavioural loop: phase-domain ring and injection around the real logic."""

import argparse
import sys
from pathlib import Path

import numpy as np

from ilcm import spice
from benches.behavioural.cosim import (
    ACQUIRE, ALL_ENABLES, NO_INJECTION, TRACK, Preset, logic_lines, read_trace,
)

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = Path(__file__).resolve().parent / "blocks.sp"

VDD = 1.8
REFERENCE = 50e6
EDGE = 5.05e-9
# Place the ring's zero detuning between two fine codes, as on silicon, so
# that tracking has to dither.
FINE_ZERO = 64.4
COARSE_CENTER = 32
PHASE0 = 0.0625
STEPS_PER_RING_CYCLE = 50

# lock criteria over the last ten reference cycles
ACQUIRE_ERROR_EIGHTHS = 1
TRACK_ERROR_PS = 10.0
LAST = 10

# control register value for tracking with every enable on
CONTROL = 0
TRACK_CONTROL = TRACK | ALL_ENABLES << 2
STATE_ACQUIRE, STATE_TRACK = 4, 7


def deck(title, preset, cycles, excess_phase, table, write=None, fine_zero=FINE_ZERO,
         coarse_center=COARSE_CENTER, fit=None):
    """Behavioural loop deck; fit holds block parameters (fine_gain,
    band_gain, beta) that replace the defaults of blocks.sp."""
    ring_period = 1 / (preset.ratio * REFERENCE)
    fitted = "".join(f" {name}={value:.6g}" for name, value in (fit or {}).items())
    stop = EDGE + (cycles + 0.5) / REFERENCE
    max_step = ring_period / STEPS_PER_RING_CYCLE
    half = 0.5 / REFERENCE - 100e-12
    codes = [f"coarse{bit}" for bit in range(6)] + [f"fine{bit}" for bit in range(7)]
    wires = "\n".join(f"c{node} {node} 0 2f $ wire" for node in codes + ["inj_en"])
    return f"""{title}
.include {BLOCKS}

* reference, through its source impedance
vreference reference_source 0 PULSE(0 {VDD} 5n 100p 100p {half} {1 / REFERENCE})
rreference reference_source ref 100
vreset rst_n 0 {VDD}

* wire
cref ref 0 20f $ wire

xblocks ref coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 inj_en
+ tdc0 tdc1 tdc2 tdc3 count0 count1 count2 count3 count4 bb th ilcm_behavioural
+ ratio={preset.ratio} fref={REFERENCE} fine_center={fine_zero}
+ coarse_center={coarse_center} edge={EDGE} phase0={PHASE0} vdd={VDD}{fitted}

* wire
{wires}

{logic_lines(preset, vdd=VDD, nodes={"clk_ctrl": "ref"}, write=write)}
.ic v(th)={excess_phase}
.options method=trap
.control
tran {max_step / 5:.4g} {stop:.6g} 0 {max_step:.4g}
wrdata {table} v(th) v(xblocks.code) v(xblocks.band)
.endc
.end
"""


def sample(table, cycles):
    """Excess phase just before each injection, in ring cycles."""
    times = EDGE + 40e-12 + np.arange(cycles) / REFERENCE
    if times[-1] > table["time"][-1]:
        raise spice.SimulationError("the run stopped before its last reference edge")
    return np.interp(times, table["time"], table["v(th)"])


def wrapped(phase):
    return phase - np.floor(phase + 0.5)


def run(name, preset, cycles, excess_phase, folder, write=None, fine_zero=FINE_ZERO,
        coarse_center=COARSE_CENTER, fit=None):
    table = folder / f"{name}.txt"
    text = deck(f"behavioural loop, {name}", preset, cycles, excess_phase, table.name,
                write, fine_zero, coarse_center, fit)
    log = spice.run(text, name, folder=folder)
    trace = read_trace(log)
    if len(trace) < cycles - 1:
        raise spice.SimulationError(f"{name}: {len(trace)} trace lines for {cycles} cycles")
    data = spice.read_table(table)
    start = {"fine": data["v(xblocks.code)"][0], "coarse": data["v(xblocks.band)"][0]}
    for key, value in start.items():
        if abs(value - getattr(preset, key)) > 0.01:
            raise spice.SimulationError(
                f"{name}: {key} code {value:.2f} at time 0, preset {getattr(preset, key)}")
    return trace, sample(data, cycles)


def acquisition(ratio, folder):
    preset = Preset(ratio=ratio, mode=ACQUIRE, enables=NO_INJECTION,
                    fine=round(FINE_ZERO) + 20, coarse=COARSE_CENTER)
    cycles = 150
    print(f"acquisition, ratio {ratio}: fine code 20 steps fast, injection off", flush=True)
    trace, phase = run(f"acquire_{ratio}", preset, cycles, 0.3, folder)
    errors = [row["phase_error"] for row in trace[-LAST:]]
    drift = np.diff(phase[-LAST - 1:])
    locked = sum(abs(error) <= ACQUIRE_ERROR_EIGHTHS for error in errors)
    figures = {
        "locked_cycles": locked,
        "phase_error_max_eighths": max(abs(error) for error in errors),
        "frequency_error_ppm": float(np.mean(drift)) / ratio * 1e6,
        "fine_final": trace[-1]["fine"],
        "coarse_final": trace[-1]["coarse"],
    }
    return figures, locked == LAST


def tracking(ratio, folder):
    preset = Preset(ratio=ratio, mode=TRACK, enables=ALL_ENABLES,
                    fine=round(FINE_ZERO) + 8, coarse=COARSE_CENTER, skip=2)
    cycles = 40
    ring_period = 1 / (ratio * REFERENCE)
    print(f"tracking, ratio {ratio}: fine code 8 steps fast, 100 ps phase error", flush=True)
    trace, phase = run(f"track_{ratio}", preset, cycles, 100e-12 / ring_period, folder)
    error_ps = np.abs(wrapped(phase[-LAST:])) * ring_period * 1e12
    locked = int(np.sum(error_ps < TRACK_ERROR_PS))
    figures = {
        "locked_cycles": locked,
        "phase_error_max_ps": float(np.max(error_ps)),
        "fine_final": trace[-1]["fine"],
        "fine_offset": trace[-1]["fine"] - FINE_ZERO,
        "state_final": trace[-1]["state"],
    }
    return figures, locked == LAST


def band_hop(ratio, folder):
    preset = Preset(ratio=ratio, mode=ACQUIRE, enables=NO_INJECTION,
                    fine=30, coarse=COARSE_CENTER)
    cycles = 200
    fine_zero = 10.4
    print(f"band hop, ratio {ratio}: zero detuning at fine {fine_zero}, below the hop"
          " threshold", flush=True)
    trace, _ = run(f"hop_{ratio}", preset, cycles, 0.0, folder, fine_zero=fine_zero)
    errors = [row["phase_error"] for row in trace[-LAST:]]
    locked = sum(abs(error) <= ACQUIRE_ERROR_EIGHTHS for error in errors)
    figures = {
        "locked_cycles": locked,
        "coarse_final": trace[-1]["coarse"],
        "fine_final": trace[-1]["fine"],
    }
    hopped = trace[-1]["coarse"] == COARSE_CENTER - 1
    return figures, locked == LAST and hopped


def handover(ratio, folder):
    preset = Preset(ratio=ratio, mode=ACQUIRE, enables=NO_INJECTION,
                    fine=round(FINE_ZERO) - 20, coarse=COARSE_CENTER)
    cycles = 160
    switch = 120
    ring_period = 1 / (ratio * REFERENCE)
    print(f"handover, ratio {ratio}: acquisition, then injection on through the"
          f" control register at cycle {switch}", flush=True)
    trace, phase = run(f"handover_{ratio}", preset, cycles, -0.2, folder,
                       write=(switch, CONTROL, TRACK_CONTROL))
    states = [row["state"] for row in trace]
    if states[switch - 2] != STATE_ACQUIRE or states[-1] != STATE_TRACK:
        raise spice.SimulationError(f"handover_{ratio}: states {states[switch - 3:switch + 4]}")
    error_ps = np.abs(wrapped(phase[-LAST:])) * ring_period * 1e12
    locked = int(np.sum(error_ps < TRACK_ERROR_PS))
    figures = {
        "locked_cycles": locked,
        "phase_error_max_ps": float(np.max(error_ps)),
        "fine_final": trace[-1]["fine"],
    }
    return figures, locked == LAST


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, nargs="+", default=[12, 16])
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "behavioural")
    options = parser.parse_args()

    passed = True
    try:
        for ratio in options.ratio:
            for kind, test in (("acquire", acquisition), ("track", tracking),
                               ("handover", handover), ("hop", band_hop)):
                figures, locked = test(ratio, options.folder)
                for key, value in figures.items():
                    print(f"{kind}_{ratio}.{key} = {value:.4g}" if isinstance(value, float)
                          else f"{kind}_{ratio}.{key} = {value}")
                print(f"{kind}, ratio {ratio}: {'locked' if locked else 'NOT locked'}"
                      f" over the last {LAST} cycles", flush=True)
                passed &= locked
    except spice.SimulationError as error:
        print(f"behavioural loop failed: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
