"""Band hop on transistors.

The whole deck tracks a reference whose period shortens slowly, as a die
that warms slows the ring, so that the zero-drift code climbs through the
logic's hop threshold (integer fine code 112) and the logic hops to the
next band with injection on. The edge deviation over ten reference cycles
is read before and after the hop.
"""

import os
import sys
from pathlib import Path

import numpy as np

from benches import injection, loop, ringdeck
from benches.behavioural.cosim import TRACK, Preset, logic_lines, read_trace
from ilcm import measure
from ilcm.spice import SimulationError, cpu_minutes, read_table, run, run_folder, supply

RATIO = 16
TARGET = RATIO * loop.F_REF
HOP_FINE = 112
# The zero-drift code, as the free-running line puts it, climbs from
# ZERO_START to ZERO_END over CHIRP_CYCLES reference cycles and then holds,
# about 0.0014% of frequency a cycle. The injected whole deck holds its zero
# drift about 1.5 codes below that line, so the climb runs well past the
# threshold.
ZERO_START = 110.5
ZERO_END = 115.5
CHIRP_CYCLES = 50
CYCLES = 75
START_FINE = 110
# fine codes of the band whose line gives the ring's frequency near the threshold
LINE_CODES = (100, 124)
WINDOW = 10


def hop_band(band, fine_zero):
    """Band whose fine codes near the hop threshold run nearest the target."""
    forced = os.environ.get("ILCM_HOP_BAND")
    if forced is not None:
        if not forced.strip().isdigit() or not 0 <= int(forced) < 63:
            raise SimulationError(f"ILCM_HOP_BAND is {forced!r}, not a band of 0 to 62")
        return int(forced)
    return band if fine_zero >= 78 else band - 1


def chirped_edges(first_edge, frequency_at):
    """Reference edges whose period follows the zero-drift code of each cycle."""
    edges = [first_edge]
    for cycle in range(CYCLES):
        share = min(cycle, CHIRP_CYCLES) / CHIRP_CYCLES
        zero = ZERO_START + share * (ZERO_END - ZERO_START)
        edges.append(edges[-1] + RATIO / frequency_at(zero))
    return np.array(edges)


def whole_deck(band, trim, state, timing, frequency_at):
    """Whole deck in tracking from START_FINE with the quarter-step gain, the
    pulse on the held crossing at the first edge."""
    edges = chirped_edges(ringdeck.first_edge_time(timing, 0.0, loop.FIRST_EDGE), frequency_at)
    stop = edges[-1] + 1e-9
    preset = Preset(ratio=RATIO, coarse=band, fine=START_FINE, trim=trim, mode=TRACK, skip=2,
                    sign_changes=2, trim_invert=loop.TRIM_INVERT)
    deck = loop.deck_head(f"band hop, ratio {RATIO}")
    deck += loop.reference_source(edges)
    deck += "vreset reset_n 0 {vdd}\n"
    deck += logic_lines(preset, vdd=supply(), nodes=loop.logic_nodes())
    deck += loop.logic_loads()
    deck += "* logic input gates\n"
    for port in loop.SENSE_PORTS + ["clk_ctrl"]:
        deck += f"cgate_{port} {port} 0 2f\n"
    deck += loop.ring_kick("xana.", state)
    step_max = 1 / TARGET / loop.POINTS_PER_CYCLE
    deck += loop.transient(stop, step_max, ["v(ref_in)", "v(clk_out)"], "hop")
    return run(deck, "hop"), edges


def grid_deviation(reference, edges):
    """Peak-to-peak deviation of consecutive output edges from a grid that
    starts on the first of them and steps by the period of the reference
    cycle that it is in, over RATIO."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError(f"{edges.size} output edges, at least 2 needed")
    periods = np.diff(reference) / RATIO
    ideal = [edges[0]]
    for _ in range(edges.size - 1):
        cycle = int(np.clip(np.searchsorted(reference, ideal[-1], side="right") - 1, 0, periods.size - 1))
        ideal.append(ideal[-1] + periods[cycle])
    residual = edges - np.array(ideal)
    gaps = np.diff(residual) / periods.mean()
    if np.any(np.abs(gaps) > 0.5):
        raise ValueError(f"edges are not consecutive: a gap off the grid by {np.max(np.abs(gaps)):.3f} periods")
    return float(residual.max() - residual.min())


def window_deviations(reference, output):
    """Edge deviation of the output over each run of WINDOW reference cycles,
    by the cycle that each starts at, on a grid that follows the
    reference's own period, which moves."""
    deviations = {}
    for start in range(len(reference) - WINDOW):
        inside = output[(output >= reference[start]) & (output < reference[start + WINDOW])]
        deviations[start] = grid_deviation(reference, inside)
    return deviations


def cycle_drifts(reference, output):
    """Drift between pulses in each reference cycle, against that cycle's own period."""
    drifts = []
    for start in range(len(reference) - 1):
        period = (reference[start + 1] - reference[start]) / RATIO
        drifts.extend(measure.drift_between_pulses(reference[start:start + 2], output, RATIO, period,
                                                   loop.DRIFT_AFTER, loop.DRIFT_BEFORE))
    return np.array(drifts)


def analyse(folder):
    """Figures of the whole-deck run in folder: the trace, the hop and the windows."""
    table = read_table(folder / "hop.txt")
    log = (folder / "hop.log").read_text()
    level = supply() / 2
    reference = measure.crossings(table["time"], table["v(ref_in)"], level, "rise")
    output = measure.crossings(table["time"], table["v(clk_out)"], level, "rise")
    if len(reference) != CYCLES + 1:
        raise SimulationError(f"{len(reference)} reference edges, expected {CYCLES + 1}")
    trace = read_trace(log)
    if len(trace) < CYCLES:
        raise SimulationError(f"the logic traced {len(trace)} cycles, expected {CYCLES}")
    drifts = cycle_drifts(reference, output)

    # per-cycle trace
    print("cycle  coarse  fine  integrator  bb  drift_ps")
    for index, row in enumerate(trace[:CYCLES]):
        print(f"{index:5d} {row['coarse']:7d} {row['fine']:5d} {row['integrator']:11d} {row['bb']:3d}"
              f" {drifts[index] * 1e12:9.2f}")

    # the hop and the windows on either side
    hops = [index for index in range(1, CYCLES) if trace[index]["coarse"] != trace[index - 1]["coarse"]]
    if not hops:
        raise SimulationError(f"no band hop in {CYCLES} cycles")
    hop = hops[0]
    deviations = window_deviations(reference, output)
    before = deviations.get(hop - WINDOW)
    after = {start: value for start, value in deviations.items() if start >= hop}
    worst = max(after, key=after.get)
    print(f"hop at cycle {hop}: coarse {trace[hop - 1]['coarse']} fine {trace[hop - 1]['fine']}"
          f" to coarse {trace[hop]['coarse']} fine {trace[hop]['fine']}", flush=True)
    print(f"hop_cycle = {hop}")
    print(f"hops = {len(hops)}")
    if before is not None:
        print(f"edge_dev_before_ps = {before * 1e12:.2f}")
    else:
        print(f"edge deviation before the hop not measured: the hop came at cycle {hop}, before {WINDOW} cycles")
    print(f"edge_dev_after_ps = {after[worst] * 1e12:.2f}")
    print(f"worst window after the hop: cycles {worst} to {worst + WINDOW - 1}")
    print(f"drift_before_max_ps = {np.max(np.abs(drifts[:hop])) * 1e12:.2f}")
    print(f"drift_after_max_ps = {np.max(np.abs(drifts[hop:])) * 1e12:.2f}")
    print(f"cycles_after_hop = {CYCLES - hop}")


def main():
    print(f"band hop, ratio {RATIO}, corner {os.environ.get('SIGNOFF_CORNER')}", flush=True)
    began = cpu_minutes()

    # a band whose hop threshold lies near the target
    ring = ringdeck.Ring(TARGET)
    band, fine_zero, _, _, state = ring.zero_detuning(TARGET)
    chosen = hop_band(band, fine_zero)
    low, state = ring.free_run(chosen, LINE_CODES[0])
    high, _ = ring.free_run(chosen, LINE_CODES[1])
    gain = (high - low) / (LINE_CODES[1] - LINE_CODES[0])

    def frequency_at(code):
        return low + gain * (code - LINE_CODES[0])

    print(f"zero detuning at {TARGET / 1e6:.0f} MHz: coarse {band}, fine {fine_zero}; hop band {chosen},"
          f" {frequency_at(HOP_FINE) / 1e6:.3f} MHz at fine {HOP_FINE}, fine gain {gain / 1e3:.1f} kHz a code",
          flush=True)

    # CAL at the code below the threshold, with the reference at its zero drift
    cal_period = RATIO / frequency_at(START_FINE + 1)
    timing = injection.timing(chosen, START_FINE + 1, state, "cal_timing", target=TARGET)
    trim, failed, cycle, _ = loop.calibrate(RATIO, chosen, START_FINE + 1, state, timing, period=cal_period)
    if failed:
        raise SimulationError(f"CAL failed at cycle {cycle}")

    # the whole deck through the hop
    timing = loop.loop_timing(chosen, START_FINE, state)
    whole_deck(chosen, trim, state, timing, frequency_at)
    analyse(run_folder())
    print(f"trim = {trim}")
    print(f"cpu_minutes = {cpu_minutes() - began:.2f}")


if __name__ == "__main__":
    try:
        # "analyse FOLDER" reads a finished run again
        if len(sys.argv) == 3 and sys.argv[1] == "analyse":
            analyse(Path(sys.argv[2]))
        else:
            main()
    except (SimulationError, ValueError) as error:
        print(f"band hop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
