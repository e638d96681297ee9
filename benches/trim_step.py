"""Sampler clock delay against trim code."""

import sys

import numpy as np

from benches import ringdeck
from ilcm import measure
from ilcm.spice import SimulationError, read_table, run, run_folder, supply

TRIM_CODES = [0, 16, 32, 48, 63]
FIRST_EDGE = 12e-9
# The trim changes in the middle of the reference's low phase, well after
# the last sampler clock has fallen and before the next edge.
TRIM_LEAD = 5e-9
TAIL = 3e-9


def trk_delays(time, reference, trk_clk, level):
    """Delay from each rising reference edge to the next rising trk_clk."""
    edges = measure.crossings(time, reference, level, "rise")
    clocks = measure.crossings(time, trk_clk, level, "rise")
    if len(edges) == 0:
        raise ValueError("no reference edge")
    delays = []
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else np.inf
        after = clocks[(clocks > edge) & (clocks < following)]
        if len(after) != 1:
            raise ValueError(f"{len(after)} trk_clk edges after the reference edge at {edge * 1e9:.3f} ns")
        delays.append(float(after[0] - edge))
    return delays


def trim_step(codes, delays):
    """Least-squares delay a trim code."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or len(codes) < 2 or np.ptp(codes) == 0:
        raise ValueError(f"{len(codes)} codes for {len(delays)} delays")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a delay is not finite")
    return float(np.polyfit(codes, delays, 1)[0])


def main():
    target = ringdeck.ratio() * ringdeck.F_REF

    # find the zero-detuning code
    ring = ringdeck.Ring(target)
    coarse, fine, frequency, _, state = ring.zero_detuning(target)
    print(f"zero detuning: coarse {coarse}, fine {fine}, {frequency / 1e6:.3f} MHz", flush=True)

    # step the trim, one code a reference edge, injection on
    edges = [FIRST_EDGE + index * ringdeck.T_REF for index in range(len(TRIM_CODES))]
    schedule = [(0.0, TRIM_CODES[0])] + [(edge - TRIM_LEAD, code) for edge, code in zip(edges[1:], TRIM_CODES[1:])]
    levels = ringdeck.code_bits(coarse, fine, 0)
    levels = {port: level for port, level in levels.items() if not port.startswith("trk_trim")}
    levels.update({"bias_en": 1, "ring_en": 1, "inj_en": 1})
    deck = ringdeck.head(f"sampler clock against trim, coarse {coarse} fine {fine}")
    deck += ringdeck.fixed_inputs(levels) + ringdeck.stepped_trim(schedule)
    deck += ringdeck.start_state(state) + ringdeck.reference(edges)
    deck += ringdeck.transient(edges[-1] + TAIL, ringdeck.step_for(target), ["v(ref_in)", "v(trk_clk)"],
                               "trim_step")
    run(deck, "trim_step")
    table = read_table(run_folder() / "trim_step.txt")

    # read the delays
    delays = trk_delays(table["time"], table["v(ref_in)"], table["v(trk_clk)"], supply() / 2)
    if len(delays) != len(TRIM_CODES):
        raise SimulationError(f"{len(delays)} reference edges, expected {len(TRIM_CODES)}")
    print("trim  delay_ps")
    for code, delay in zip(TRIM_CODES, delays):
        print(f"{code:4d} {delay * 1e12:9.2f}")
    print(f"trim_step_ps = {trim_step(TRIM_CODES, delays) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"trim step failed: {error}", file=sys.stderr)
        sys.exit(1)
