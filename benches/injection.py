"""Injection into the ring at zero detuning."""

import csv
import sys

import numpy as np

from benches import ringdeck
from benches.ringdeck import F_REF, T_REF, TRIM_MID
from ilcm import measure, phase
from ilcm.spice import SimulationError, read_table, run, run_folder, supply

FIRST_EDGE = 12e-9
SETTLE_EDGES = 3

# Injection turns off after the sweep, and the ring's frequency over the last
# cycles is compared with that between the last two pulses.
FREE_CYCLES = 4
FREE_MEASURED = 2

# curve: reference edges moved against the ring, one per reference cycle
SHIFTS_PS = [-150, 150, -100, 100, -60, 60, -30, 30, -10, 10, 0]
BEFORE = 4e-9
AFTER = 5e-9
BETA_SPAN = 40e-12

# trim: coarse codes first, then the codes inside the bracket that they find
COARSE_TRIMS = [0, 8, 16, 24, 32, 40, 48, 56, 63]
TRIM_SETTLE_EDGES = 5
TRIM_CHANGE = 12e-9
BB_READ = 1e-9


def injected(name, coarse, fine, edges, trim, state, vectors, frequency, stop, injection_off=None):
    """One run with injection on, the trim fixed or stepped, and injection
    turned off at injection_off if given."""
    levels = ringdeck.code_bits(coarse, fine, TRIM_MID)
    levels.update({"bias_en": 1, "ring_en": 1, "inj_en": 1})
    if injection_off is not None:
        del levels["inj_en"]
    deck = ringdeck.head(f"injection, {name}")
    deck += ringdeck.reference(edges)
    if isinstance(trim, int):
        levels.update(ringdeck.code_bits(coarse, fine, trim))
        deck += ringdeck.fixed_inputs(levels)
    else:
        deck += ringdeck.fixed_inputs({port: level for port, level in levels.items()
                                       if not port.startswith("trk_trim")})
        deck += ringdeck.stepped_trim(trim)
    if injection_off is not None:
        deck += (f"vcode_inj_en src_inj_en 0 pwl(0 {{vdd}} {injection_off:.6e} {{vdd}} {injection_off + 0.1e-9:.6e} 0)\n"
                 f"rcode_inj_en src_inj_en inj_en {ringdeck.CODE_OHMS}\n")
    deck += ringdeck.start_state(state)
    deck += ringdeck.transient(stop, ringdeck.step_for(frequency), vectors, name)
    log = run(deck, name)
    return read_table(run_folder() / f"{name}.txt"), ringdeck.cpu_seconds(log)


def pulses(table):
    level = supply() / 2
    starts = measure.crossings(table["time"], table["v(inj)"], level, "rise")
    stops = measure.crossings(table["time"], table["v(inj)"], level, "fall")
    if starts.size == 0 or stops.size != starts.size or np.any(stops <= starts):
        raise SimulationError("injection pulses are missing or unpaired")
    return starts, stops


def correction_curve(coarse, fine, frequency, state):
    """Correction against the crossing's place in the pulse; then the ring's
    frequency between pulses and, after injection turns off with the
    reference still running, free."""
    edges, shift = [], 0.0
    for index, move in enumerate([0] * SETTLE_EDGES + SHIFTS_PS):
        shift -= move * 1e-12
        edges.append(FIRST_EDGE + index * T_REF + shift)
    swept_edges = len(edges)
    off = edges[-1] + T_REF / 2
    edges += [edges[-1] + index * T_REF for index in range(1, FREE_CYCLES + 1)]
    vectors = ["v(inj)", "v(xring.p1)", "v(xring.n1)"]
    table, seconds = injected("curve", coarse, fine, edges, TRIM_MID, state, vectors, frequency,
                              edges[-1] + T_REF / 2, injection_off=off)
    starts, stops = pulses(table)
    if starts.size != swept_edges:
        raise SimulationError(f"{starts.size} injection pulses for {swept_edges} reference edges")
    rising, crossings = ringdeck.stage_crossings(table)
    positions, corrections = phase.correction_curve(crossings, starts, stops, BEFORE, AFTER)

    # ring between the last two pulses, and free over the last cycles
    between = rising[(rising >= starts[-2] + AFTER) & (rising < starts[-1])]
    free = rising[rising >= edges[-FREE_MEASURED] ]
    if between.size < 8 or free.size < 8:
        raise SimulationError("too few ring cycles to compare injection on and off")
    injected_frequency = (between.size - 1) / (between[-1] - between[0])
    free_frequency = (free.size - 1) / (free[-1] - free[0])
    width = float(np.mean(stops - starts))
    swept = slice(SETTLE_EDGES - 1, None)
    return positions[swept], corrections[swept], injected_frequency, free_frequency, width, seconds


def write_curve(positions, corrections, width):
    path = run_folder() / "injection_curve.csv"
    order = np.argsort(positions)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["position_ps", "fraction_of_pulse", "correction_ps"])
        for index in order:
            writer.writerow([f"{positions[index] * 1e12:.2f}", f"{positions[index] / width:.4f}",
                             f"{corrections[index] * 1e12:.2f}"])
    return path


def trim_readings(coarse, fine, frequency, state, codes, name):
    """bb read once a cycle at each trim code, the ring held at zero drift."""
    edges = [FIRST_EDGE + index * T_REF for index in range(TRIM_SETTLE_EDGES + len(codes) + 1)]
    schedule = [(0.0, TRIM_MID)]
    for index, code in enumerate(codes):
        schedule.append((edges[TRIM_SETTLE_EDGES - 1 + index] + TRIM_CHANGE, code))
    table, seconds = injected(name, coarse, fine, edges, schedule, state, ["v(inj)", "v(bb)"], frequency,
                              edges[-1])
    readings = []
    for index in range(len(codes)):
        read_at = edges[TRIM_SETTLE_EDGES + index + 1] - BB_READ
        value = float(np.interp(read_at, table["time"], table["v(bb)"]))
        if 0.2 * supply() < value < 0.8 * supply():
            raise SimulationError(f"bb reads {value:.3f} V at trim {codes[index]}, neither high nor low")
        readings.append(int(value > supply() / 2))
    print(f"{name}: " + " ".join(f"{code}:{bit}" for code, bit in zip(codes, readings)), flush=True)
    return readings, seconds


def main():
    ratio = ringdeck.ratio()
    target = ratio * F_REF
    print(f"ratio {ratio}, target {target / 1e6:.0f} MHz", flush=True)

    # find zero detuning with injection off
    ring = ringdeck.Ring(target)
    coarse, fine, frequency, slope, state = ring.zero_detuning(target)
    cpu = ring.cpu
    print(f"zero detuning: coarse {coarse}, fine {fine}, {frequency / 1e6:.3f} MHz,"
          f" fine gain {slope / 1e3:.1f} kHz a code", flush=True)

    # sweep the reference against the ring
    positions, corrections, injected_frequency, free_frequency, width, seconds = correction_curve(
        coarse, fine, frequency, state)
    cpu += seconds
    path = write_curve(positions, corrections, width)
    print(f"pulse width {width * 1e12:.1f} ps, curve in {path}")
    print("position_ps  correction_ps")
    for index in np.argsort(positions):
        print(f"{positions[index] * 1e12:11.1f} {corrections[index] * 1e12:14.1f}")
    null, beta = phase.null_and_beta(positions, corrections, BETA_SPAN)
    print(f"null {null * 1e12:.1f} ps after the pulse start ({null / width:.3f} of the pulse)")

    # compare the ring's own frequency with injection on and off in the same run
    shift = phase.codes_from_ratio((free_frequency - injected_frequency) / free_frequency, slope / frequency)
    fine_injected = min(max(int(round(fine + shift)), 0), 127)
    print(f"ring between pulses {injected_frequency / 1e6:.3f} MHz, after injection turns off"
          f" {free_frequency / 1e6:.3f} MHz: zero drift with injection on at fine {fine + shift:.2f}", flush=True)

    print(f"beta = {beta:.4f}")
    print(f"zero_shift_codes = {abs(shift):.3f}", flush=True)

    # find where bb flips
    trim_code = None
    readings, seconds = trim_readings(coarse, fine_injected, frequency, state, COARSE_TRIMS, "trim_coarse")
    cpu += seconds
    changes = [index for index in range(len(readings) - 1) if readings[index] != readings[index + 1]]
    if len(changes) == 1:
        low, high = COARSE_TRIMS[changes[0]], COARSE_TRIMS[changes[0] + 1]
        inner = list(range(low + 1, high))
        more, seconds = trim_readings(coarse, fine_injected, frequency, state, inner, "trim_fine")
        cpu += seconds
        try:
            trim_code = phase.flip_code(COARSE_TRIMS + inner, readings + more)
        except ValueError as error:
            print(f"trim code not measured: {error}")
    elif not changes:
        # Which end the flip lies beyond depends on the crossing of stage 1
        # that the ring took, so no code is reported and the row fails.
        print(f"trim code not measured: bb reads {readings[0]} at every trim code, the flip lies outside 0 to 63")
    else:
        print("trim code not measured: bb changes more than once over the coarse trim codes")

    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"null_ps = {null * 1e12:.2f}")
    print(f"pulse_ps = {width * 1e12:.2f}")
    if trim_code is not None:
        print(f"trim_code = {trim_code}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"injection bench failed: {error}", file=sys.stderr)
        sys.exit(1)
