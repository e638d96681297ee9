"""Injection into the ring at zero detuning."""

import csv
import sys

import numpy as np

from benches import ringdeck
from benches.ringdeck import F_REF, T_REF, TRIM_MID
from ilcm import measure, phase
from ilcm.spice import SimulationError, cpu_minutes, read_table, run, run_folder, supply

# The first reference edge comes at or after FIRST_EDGE, placed from a
# timing run so that the pulse finds the crossing that the loop holds.
FIRST_EDGE = 12e-9
SETTLE_EDGES = 3

# Injection turns off half a cycle after the last pulse and the reference runs
# on. The free ring is read over whole reference cycles from one cycle after
# the last pulse, because the reference edges and the tracking clock's stages
# move its frequency within each cycle.
FREE_CYCLES = 3
TAIL = 3e-9
WINDOW_GUARD = 2e-9

# probe: enough pulses to pull the ring in from any start and settle
PROBE_EDGES = 8
PROBE_RUNS = 3
HELD_PULSES = 4
SETTLED_PS = 2.0

# free-running code: the fine gain from codes of the band at least this far
# apart, and the code moved until the free ring is this close to the target
GAIN_SPAN = 24
GAIN_REACH = 32
SEARCH_TOLERANCE = 1e-3
SEARCH_MOVES = 2

# curve: reference edges moved against the ring, one per reference cycle.
# Each move out is followed by one back, which lands on the other side of the
# null, so the moves within 40 ps put four points on each side of it. The
# last pulses settle the ring again before injection turns off.
SHIFTS_PS = [-150, 150, -70, 70, -40, 40, 40, -40, -20, 20, 20, -20, 0, 0, 0]
BEFORE = 4e-9
AFTER = 5e-9
BETA_SPAN = 40e-12
BETA_LEAST = 3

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


def tail_edges(edges, period):
    """Reference edges after the last pulse, for the free ring."""
    return [edges[-1] + index * period for index in range(1, FREE_CYCLES + 1)]


def with_tail(name, coarse, fine, frequency, state, edges, period, vectors):
    """One run with injection at the given edges, then free with the
    reference running. Returns the table, the pulses, the starts of pulses
    that would have followed, and the CPU seconds."""
    swept = len(edges)
    off = edges[-1] + period / 2
    edges = edges + tail_edges(edges, period)
    table, seconds = injected(name, coarse, fine, edges, TRIM_MID, state, vectors, frequency,
                              edges[-1] + TAIL, injection_off=off)
    starts, stops = pulses(table)
    if starts.size != swept:
        raise SimulationError(f"{name}: {starts.size} injection pulses for {swept} reference edges")
    virtual = starts[-1] + period * np.arange(1, FREE_CYCLES + 1)
    return table, starts, stops, virtual, seconds


def read_tail(table, starts, stops, virtual):
    """Positions of the crossing in every pulse, corrections at every pulse
    that has a next one, the correction that the same measurement reads in
    the free ring (bias), the free ring's mean frequency over whole reference
    cycles, and the step of the ring's frequency between pulses when
    injection turns off."""
    rising, crossings = ringdeck.stage_crossings(table)
    width = float(np.mean(stops - starts))
    every_start = np.concatenate([starts, virtual])
    every_stop = np.concatenate([stops, virtual + width])
    positions, corrections = phase.correction_curve(crossings, every_start, every_stop, BEFORE, AFTER)

    # read the bias in the second free cycle
    swept = starts.size
    bias = float(np.mean(corrections[swept + 1:]))
    free = phase.mean_frequency(rising, virtual[0], virtual[-1])

    # Read the ring between pulses in the same part of each cycle, in the
    # last two cycles with injection and the first two without. The window
    # ends before the next pulse, whose correction would leak into the
    # interpolated phase, and skips the cycle in which injection turns off.
    windows = [(starts[-3], starts[-2]), (starts[-2], starts[-1]),
               (virtual[0], virtual[1]), (virtual[1], virtual[2])]
    times, rates = [], []
    for start, following in windows:
        times.append((start + following) / 2)
        rates.append(phase.mean_frequency(rising, start + AFTER, following - WINDOW_GUARD))
    step = phase.step_under_drift(times, rates, [False, False, True, True])
    return positions[:swept], corrections[:swept - 1], bias, free, step, width


def timing(coarse, fine, state, name="timing", target=None):
    """Held crossing and pulse timing on the injection deck at mid trim,
    stepped for the target frequency (by default the run's ratio)."""
    levels = ringdeck.code_bits(coarse, fine, TRIM_MID)
    levels.update({"bias_en": 1, "ring_en": 1, "inj_en": 1})
    deck = ringdeck.head(f"injection timing, {name}") + ringdeck.fixed_inputs(levels)
    deck += ringdeck.start_state(state)
    return ringdeck.injection_timing(deck, "", name, target)


def held_correction(corrections):
    """Mean correction of the last two pairs of pulses, the difference of
    the two pair means, and the spread of the four. Near zero drift at the
    fast corner the held ring can move by several picoseconds from one
    pulse to the next, alternating about its place, so a pair of pulses is
    what settles."""
    last = np.asarray(corrections, dtype=float)[-HELD_PULSES:]
    if last.size < HELD_PULSES or not np.all(np.isfinite(last)):
        raise ValueError(f"{last.size} corrections, {HELD_PULSES} needed")
    pairs = last.reshape(-1, 2).mean(axis=1)
    return float(np.mean(last)), float(abs(pairs[-1] - pairs[-2])), float(np.ptp(last))


def probe(coarse, fine, frequency, state, period, first):
    """Injection at a fixed reference period until the ring holds still,
    then free: the correction held, the held crossing's largest move from
    one pulse to the next, its bias, the free ring's frequency, and the
    state that the run ended in. The regulator can take longer than
    one run to follow the injected load, so a probe that has not settled is
    run again from the state it ended in, at most PROBE_RUNS times."""
    edges = [first + index * period for index in range(PROBE_EDGES)]
    vectors = ["v(inj)", "v(xring.p1)", "v(xring.n1)"] + [f"v({net})" for net in ringdeck.CARRIED]
    spent = 0.0
    for attempt in range(1, PROBE_RUNS + 1):
        name = "probe" if attempt == 1 else f"probe_again{attempt}"
        table, starts, stops, virtual, seconds = with_tail(name, coarse, fine, frequency, state, edges,
                                                           period, vectors)
        spent += seconds
        positions, corrections, bias, free, step, _ = read_tail(table, starts, stops, virtual)
        held, moved, spread = held_correction(corrections)
        print(f"{name}: corrections " + " ".join(f"{value * 1e12:.1f}" for value in corrections) + " ps",
              flush=True)

        # Read the move from the crossing's place in the last pulses, which
        # changes by what the ring moves against the reference in a cycle. A
        # correction also carries the ring's own drift, which only its mean
        # would take out. One more place than the held corrections is read,
        # so that the move after each of those pulses counts.
        last = positions[-(HELD_PULSES + 1):]
        largest = phase.largest_move(last)
        print(f"{name}: held crossing " + " ".join(f"{value * 1e12:.1f}" for value in last)
              + f" ps after the pulse start, moving by up to {largest * 1e12:.1f} ps", flush=True)
        state = ringdeck.final_state(table, float(table["time"][-1]))
        found = ringdeck.crossings_in_pulses(table, starts[-HELD_PULSES:])
        if any(direction != ringdeck.HELD_CROSSING for direction in found):
            raise SimulationError(f"{name}: the last pulses hold the {' and '.join(found)} crossings of stage 1,"
                                  f" the loop holds the {ringdeck.HELD_CROSSING} one")
        print(f"{name}: pairs of the last {HELD_PULSES} pulses differ by {moved * 1e12:.1f} ps,"
              f" the {HELD_PULSES} spread over {spread * 1e12:.1f} ps", flush=True)
        if moved <= SETTLED_PS * 1e-12:
            return held, largest, bias, free, step, state, spent
    raise SimulationError(f"the injected ring did not settle in {PROBE_RUNS} runs of {PROBE_EDGES} pulses:"
                          f" the means of the last two pairs of corrections differ by {moved * 1e12:.1f} ps")


def correction_curve(coarse, fine, frequency, state, first, period=T_REF, name="curve"):
    """Correction against the crossing's place in the pulse, with the bias
    of the measurement in the free ring taken off; then the ring's frequency
    between pulses, and that frequency with injection off (the same part of
    the cycle, a drift common to both taken out). The reference runs at the
    given period. The model bench takes its curve from this deck too."""
    edges, shift = [], 0.0
    for index, move in enumerate([0] * SETTLE_EDGES + SHIFTS_PS):
        shift -= move * 1e-12
        edges.append(first + index * period + shift)
    vectors = ["v(inj)", "v(xring.p1)", "v(xring.n1)"]
    table, starts, stops, virtual, seconds = with_tail(name, coarse, fine, frequency, state, edges,
                                                       period, vectors)
    positions, corrections, bias, free, step, width = read_tail(table, starts, stops, virtual)
    print(f"{name}: bias of the correction with injection off {bias * 1e12:+.2f} ps", flush=True)
    swept = slice(SETTLE_EDGES - 1, corrections.size)
    return positions[swept], corrections[swept] - bias, free - step, free, width, seconds


def null_line(positions, corrections):
    """Null, beta and the number of points of the line fitted about the null
    of a correction curve; the model bench fits its curve here too."""
    return phase.line_about_null(positions, corrections, BETA_SPAN, BETA_LEAST)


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


def trim_readings(coarse, fine, frequency, state, period, first, codes, name):
    """bb read once a cycle at each trim code, the ring held at zero drift."""
    edges = [first + index * period for index in range(TRIM_SETTLE_EDGES + len(codes) + 1)]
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


def free_running_code(ring, coarse, fine, frequency, state, target):
    """Fine gain from the band's free runs, and the fine code moved on it
    while the free ring misses the target by more than the tolerance."""
    def band_runs():
        runs = sorted((code, measured[0]) for (band, code), measured in ring.measured.items() if band == coarse)
        return [code for code, _ in runs], [value for _, value in runs]

    # widen the band's runs to a span that the regulator's drift cannot
    # upset, with at least three codes for the line
    codes, frequencies = band_runs()
    reach = [fine + GAIN_REACH, fine - GAIN_REACH, fine + GAIN_REACH // 2, fine - GAIN_REACH // 2]
    for far in reach:
        if max(codes) - min(codes) >= GAIN_SPAN and len(set(codes)) >= 3:
            break
        if 0 <= far <= 127 and far not in codes:
            ring.free_run(coarse, far)
            codes, frequencies = band_runs()
    gain = phase.fine_gain(codes, frequencies, GAIN_SPAN)
    print(f"fine gain {gain / 1e3:.1f} kHz a code from fine codes " + " ".join(str(code) for code in codes),
          flush=True)

    # move the code
    for _ in range(SEARCH_MOVES):
        if abs(frequency / target - 1) <= SEARCH_TOLERANCE:
            break
        fine = min(max(int(round(fine + (target - frequency) / gain)), 0), 127)
        frequency, state = ring.free_run(coarse, fine)
    return fine, frequency, gain, state


def main():
    ratio = ringdeck.ratio()
    target = ratio * F_REF
    print(f"ratio {ratio}, target {target / 1e6:.0f} MHz", flush=True)

    # find zero detuning with injection off
    ring = ringdeck.Ring(target)
    coarse, fine, frequency, slope, state = ring.zero_detuning(target)
    print(f"search: coarse {coarse}, fine {fine}, {frequency / 1e6:.3f} MHz,"
          f" fine gain {slope / 1e3:.1f} kHz a code", flush=True)
    fine, frequency, gain, state = free_running_code(ring, coarse, fine, frequency, state, target)
    cpu = ring.cpu
    print(f"free-running code: coarse {coarse}, fine {fine}, {frequency / 1e6:.3f} MHz", flush=True)

    # place the first edge so that the pulse finds the crossing that the loop holds
    first = ringdeck.first_edge_time(timing(coarse, fine, state), 0.0, FIRST_EDGE)
    print(f"first reference edge at {first * 1e9:.4f} ns", flush=True)

    # probe the held correction at the reference's own period
    held, spread, bias, free, step, state, seconds = probe(coarse, fine, frequency, state, T_REF, first)
    cpu += seconds
    print(f"spread_ps = {spread * 1e12:.2f}", flush=True)
    lag = ratio / free - T_REF
    code_drift = ratio / free * gain / free
    held_shift = phase.zero_shift_codes(held, bias, lag, code_drift)
    print(f"probe: held correction {held * 1e12:+.2f} ps, bias {bias * 1e12:+.2f} ps, free ring"
          f" {free / 1e6:.4f} MHz over whole cycles, lagging {lag * 1e12:+.2f} ps a cycle,"
          f" {code_drift * 1e12:.3f} ps a cycle a code", flush=True)
    print(f"probe: between pulses the ring moves {step / 1e3:+.1f} kHz ({step / gain:+.2f} codes) when"
          f" injection turns off; from the held correction, zero drift with injection on lies"
          f" {held_shift:+.2f} codes from the free-running zero", flush=True)

    # sweep the reference against the ring at zero detuning
    period = ratio / free
    print(f"curve: reference period {period * 1e9:.5f} ns", flush=True)
    positions, corrections, injected_frequency, free_frequency, width, seconds = correction_curve(
        coarse, fine, frequency, state, first, period)
    cpu += seconds
    path = write_curve(positions, corrections, width)
    print(f"pulse width {width * 1e12:.1f} ps, curve in {path}")
    print("position_ps  correction_ps")
    for index in np.argsort(positions):
        print(f"{positions[index] * 1e12:11.1f} {corrections[index] * 1e12:14.1f}")
    # A ring that runs slower between pulses with injection on needs a higher code.
    shift = (free_frequency - injected_frequency) / gain
    print(f"curve: free ring {free_frequency / 1e6:.4f} MHz over whole cycles; between pulses the ring"
          f" runs {(injected_frequency - free_frequency) / 1e3:+.1f} kHz off that with injection on:"
          f" zero drift with injection on {shift:+.2f} codes from the free-running zero", flush=True)
    null, beta, count = null_line(positions, corrections)
    print(f"null {null * 1e12:.1f} ps after the pulse start ({null / width:.3f} of the pulse),"
          f" beta from {count} points within {BETA_SPAN * 1e12:.0f} ps of it")

    curve_step = phase.largest_step_near_null(positions, corrections, null, BETA_SPAN)
    print(f"largest step of the correction between neighbouring points within {BETA_SPAN * 1e12:.0f} ps"
          f" of the null: {curve_step * 1e12:.1f} ps")

    print(f"beta = {beta:.4f}")
    print(f"curve_step_ps = {curve_step * 1e12:.2f}")
    print(f"zero_shift_codes = {abs(shift):.3f}", flush=True)

    # find where bb flips, with the injected ring on its null
    settled = float(np.mean(corrections[-2:]))
    trim_period = period - settled
    print(f"curve: settled {positions[-1] * 1e12:.1f} ps after the pulse start, corrected by"
          f" {settled * 1e12:+.2f} ps a cycle", flush=True)
    print(f"trim: reference period {trim_period * 1e9:.5f} ns", flush=True)
    trim_code = None
    readings, seconds = trim_readings(coarse, fine, frequency, state, trim_period, first, COARSE_TRIMS,
                                      "trim_coarse")
    cpu += seconds
    changes = [index for index in range(len(readings) - 1) if readings[index] != readings[index + 1]]
    if len(changes) == 1:
        low, high = COARSE_TRIMS[changes[0]], COARSE_TRIMS[changes[0] + 1]
        inner = list(range(low + 1, high))
        more, seconds = trim_readings(coarse, fine, frequency, state, trim_period, first, inner, "trim_fine")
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

    print(f"ngspice transient minutes: {cpu / 60:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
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
