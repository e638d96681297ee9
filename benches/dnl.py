"""TDC DNL with injection on."""

import sys

import numpy as np

from benches import ringdeck
from benches.ringdeck import F_REF, T_REF, TRIM_MID
from ilcm import measure, phase
from ilcm.spice import SimulationError, cpu_minutes, read_table, run, run_folder, supply

FINE_OFFSET = 8
STATES = 8
FINE_TOP = 127
FINE_MID = 64
COARSE_TOP = 63

# zero-detuning search
# The first band is guessed from the drawn ring's curve near 800 MHz, where a
# band moves the frequency by about 0.95%, half the fine range (tuning and
# loop benches at slow, extracted).
GUESS_BAND = 41
GUESS_MHZ = 800
BAND_STEP = 0.0095
FINE_STEP = 0.00014
BAND_MOVE = 4
SEARCH_RUNS = 7
SECANT_CODES = 4
# fine steps within which the code found must lie
ZERO_CODES = 2
# The first run starts the regulator from its operating point, where the
# compensation node sits about 75 mV above its level with the ring running.
# The code is run again unless vring moves as little as in later runs.
FIRST_DRIFT = 0.2e-3
# messages of an operating point that needed gmin stepping
OPERATING_POINT_FAILURES = ("singular matrix", "out of range")

# The ring keeps its period from its first cycle, so the first reference
# edge comes after two cycles. Injection pulls it in for two pulses before
# the TDC samples: after one pulse at the fast corner the ring's phase still
# lags the later periods by 0.15 LSB.
FIRST_EDGE = 2.5e-9
SETTLE_EDGES = 2

# The TDC is clocked by its own reference buffer every second ring cycle, in
# the cycles that no injection pulse disturbs. Each slot of a reference
# period covers its own share of the ring cycle, and from one period to the
# next every slot falls 1/samples of a cycle later, so the samples walk once
# through the cycle while injection holds the ring on the reference. The
# ring's frequency moves within a reference period with vring, which would
# bunch the phases of a walk from slot to slot, but it moves alike in every
# period, so each slot's own walk stays even. Clocks a single ring cycle apart leave the flops too little time
# to reset: at the slow corner the first clock after a pulse then resolves
# a boundary up to 0.06 LSB away from the clocks that follow it.
# 24 periods give 18 samples a state, so a state's width is good to about
# 0.06 LSB, where 16 left about 0.1 LSB.
SAMPLED_PERIODS = 24
SPACING = 2
# Slots start 3.6 ring cycles after a reference edge and leave 1.4 cycles
# before the next one, so that a sample's ring cycle ends before the next
# pulse, with half a cycle to spare at either end.
FIRST_SLOT = 3.6
LAST_GAP = 1.4
READ_BEFORE = 0.1e-9
# ring cycles after the last slot, so that its cycle ends within the run
TAIL_CYCLES = 2
# ring cycles after a pulse start that stay disturbed
DISTURBED = 2
# the tracking clock's edge comes this long or less ahead of the pulse start
CLOCK_LEAD = 1.5e-9


def sample_times(first_edge, periods, ratio, period):
    """Rising edges of the TDC clock: one every SPACING ring cycles in the
    undisturbed slots of each reference period, slot s of period r placed
    (s periods + r)/count of a cycle into its ring cycle."""
    slots = int((ratio - LAST_GAP - FIRST_SLOT - 1) // SPACING) + 1
    if ratio - LAST_GAP - FIRST_SLOT < 1 or periods < 1:
        raise SimulationError(f"no sample slots at ratio {ratio} over {periods} reference periods")
    count = slots * periods
    times = []
    for index in range(count):
        reference, slot = divmod(index, slots)
        within = (slot * periods + reference) / count
        times.append(first_edge + reference * T_REF + (FIRST_SLOT + SPACING * slot + within) * period)
    return np.array(times)


def slot_window(ratio, period):
    """Start and stop, from a reference edge, of the part of the reference
    period that holds the TDC slots."""
    if ratio - LAST_GAP <= FIRST_SLOT or period <= 0:
        raise SimulationError(f"no slot window at ratio {ratio} and a {period * 1e12:.1f} ps ring period")
    return FIRST_SLOT * period, (ratio - LAST_GAP) * period


def slot_frequency(name, ratio, period):
    """Free-running frequency over the TDC slots' part of the first
    reference period of a free run. The pulse generator loads vring at each
    reference edge, so the ring runs at another frequency there than over the
    whole period, by up to about 0.3%, which would bunch the samples' phases."""
    table = read_table(run_folder() / f"{name}.txt")
    rising, _ = ringdeck.stage_crossings(table)
    start, stop = slot_window(ratio, period)
    edge = ringdeck.FREE_SETTLE / 2
    return phase.mean_frequency(rising, edge + start, edge + stop)


def free_run(ring, coarse, fine, name):
    """One free run at a code, from the state that the last run ended in."""
    return ring.settle(coarse, fine, name)


def first_run(ring, coarse, fine, name):
    """The first free run, from the regulator's operating point. Under some
    mismatch draws that operating point needs gmin stepping, in which the
    kit's resistor expressions overflow and ngspice reports a singular
    matrix or a value out of range. Such a run is void, and the code runs
    again from the guessed supplies that the other benches start from."""
    guess = dict(ring.state)
    ring.state = {}
    try:
        return free_run(ring, coarse, fine, name)
    except SimulationError as error:
        if not any(text in str(error) for text in OPERATING_POINT_FAILURES):
            raise
        print(f"{error}; run again from guessed supplies", flush=True)
    ring.state = guess
    return free_run(ring, coarse, fine, f"{name}_guessed")


def zero_detuning(ring, target):
    """Band and fine code whose free-running frequency lies within
    ZERO_CODES fine steps of the target, in few runs: the first code from
    the regulator's operating point, and again while vring still moves, then
    steps of the fine code from the nominal fine gain, or from the local
    gain between two runs of a band far enough apart, moving by up to four
    bands while the code would leave no room for the offset. Returns the
    codes, the frequency, the fine gain in Hz a code, the state that the
    run at those codes ended in and the name of that run."""
    band = int(np.clip(round(GUESS_BAND + (target / (GUESS_MHZ * 1e6) - 1) / BAND_STEP), 0, COARSE_TOP))
    fine = FINE_MID
    runs = {}
    names = {}

    # Start the regulator from its operating point. A guessed vring read
    # 3% off and left the second run's vring still moving by 0.35 mV.
    names[band, fine] = f"free_{band}_{fine}"
    runs[band, fine] = first_run(ring, band, fine, names[band, fine])
    count = 1
    if abs(ring.drift) > FIRST_DRIFT:
        names[band, fine] = f"free_{band}_{fine}_again"
        runs[band, fine] = free_run(ring, band, fine, names[band, fine])
        count += 1

    nominal = FINE_STEP * target
    gain = nominal
    codes_per_band = BAND_STEP / FINE_STEP
    while abs(runs[band, fine][0] - target) > ZERO_CODES * gain:
        wanted = fine + (target - runs[band, fine][0]) / gain
        moved = band
        if not 0 <= wanted <= FINE_TOP - FINE_OFFSET:
            moves = int(np.clip(round((wanted - FINE_MID) / codes_per_band), -BAND_MOVE, BAND_MOVE))
            moved = int(np.clip(band + moves, 0, COARSE_TOP))
            wanted -= (moved - band) * codes_per_band
        wanted = int(round(np.clip(wanted, 0, FINE_TOP - FINE_OFFSET)))
        if (moved, wanted) in runs:
            break
        if len(runs) == SEARCH_RUNS:
            raise SimulationError(f"no zero-detuning code within {SEARCH_RUNS} free-running codes")
        names[moved, wanted] = f"free_{moved}_{wanted}"
        runs[moved, wanted] = free_run(ring, moved, wanted, names[moved, wanted])
        count += 1

        # Take the local gain only from codes far enough apart that the
        # regulator's drift between the runs cannot swamp it.
        if moved == band and abs(wanted - fine) >= SECANT_CODES:
            local = (runs[moved, wanted][0] - runs[band, fine][0]) / (wanted - fine)
            if 0.5 * nominal < local < 2 * nominal:
                gain = local
        band, fine = moved, wanted

    # keep the nearest run that leaves room for the offset
    usable = [code for code in runs if code[1] + FINE_OFFSET <= FINE_TOP]
    band, fine = min(usable, key=lambda code: abs(runs[code][0] - target))
    frequency, state = runs[band, fine]
    if abs(frequency - target) > ZERO_CODES * gain:
        raise SimulationError(f"the nearest code, coarse {band} fine {fine}, runs at {frequency / 1e6:.3f} MHz,"
                              f" more than {ZERO_CODES} fine steps from the target")
    print(f"zero detuning after {count} free runs", flush=True)
    return band, fine, frequency, gain, state, names[band, fine]


def main():
    ratio = ringdeck.ratio()
    target = ratio * F_REF
    print(f"ratio {ratio}, target {target / 1e6:.0f} MHz", flush=True)

    # find zero detuning with injection off
    ring = ringdeck.Ring(target)
    coarse, fine, frequency, gain, state, table_name = zero_detuning(ring, target)
    fine_off = fine + FINE_OFFSET
    if fine_off > FINE_TOP:
        raise SimulationError(f"fine code {fine_off} is beyond the top code")
    print(f"zero detuning: coarse {coarse}, fine {fine}, {frequency / 1e6:.3f} MHz; injection on at fine {fine_off}",
          flush=True)

    # Place the TDC clocks in cycles of the ring's free-running period at the
    # offset code, which it keeps between pulses, so that the samples walk
    # through the cycle in even steps.
    period = 1 / target
    slots = slot_frequency(table_name, ratio, period)
    free_period = 1 / (slots + FINE_OFFSET * gain)
    print(f"free ring over the TDC slots {slots / 1e6:.3f} MHz, over whole reference periods"
          f" {frequency / 1e6:.3f} MHz", flush=True)
    samples = sample_times(FIRST_EDGE + SETTLE_EDGES * T_REF, SAMPLED_PERIODS, ratio, free_period)
    stop = FIRST_EDGE + (SETTLE_EDGES + SAMPLED_PERIODS) * T_REF + TAIL_CYCLES * period
    references = [FIRST_EDGE + index * T_REF for index in range(SETTLE_EDGES + SAMPLED_PERIODS)]
    print(f"{samples.size} TDC samples over {SAMPLED_PERIODS} reference periods,"
          f" {samples.size / STATES:.1f} a state", flush=True)

    # one run: injection on, TDC on its own clock
    levels = ringdeck.code_bits(coarse, fine_off, TRIM_MID)
    levels.update({"bias_en": 1, "ring_en": 1, "inj_en": 1})
    deck = ringdeck.head("TDC DNL with injection on", tdc_clock="sample_b")
    deck += "* TDC clock through its own reference buffer\n"
    deck += "xsamplebuf vdd vss sample_in sample_b sample_ctrl refbuf\n"
    deck += "csample_ctrl sample_ctrl vss 14f\n"
    deck += ringdeck.reference(references)
    deck += ringdeck.reference(samples, name="sample", node="sample_in",
                               high_time=period / 2 - ringdeck.REF_EDGE)
    deck += ringdeck.fixed_inputs(levels)
    deck += ringdeck.start_state(state)
    vectors = ["v(sample_b)", "v(inj)", "v(trk_clk)", "v(xring.p1)", "v(xring.n1)", "v(xring.sp1)", "v(xring.sn1)"]
    vectors += [f"v(tdc{bit})" for bit in range(3, -1, -1)]
    vectors += [f"v({name})" for name in ringdeck.PHASES]
    deck += ringdeck.transient(stop, ringdeck.step_for(target), vectors, "dnl")
    run(deck, "dnl")
    table = read_table(run_folder() / "dnl.txt")
    time = table["time"]
    high = supply()

    # read each TDC word just before the next sampling edge
    clocks = measure.crossings(time, table["v(sample_b)"], high / 2, "rise")
    clocks = clocks[clocks > samples[0] - 1e-9]
    if clocks.size != samples.size:
        raise SimulationError(f"{clocks.size} TDC clock edges, {samples.size} expected")
    words = []
    for index in range(clocks.size):
        read_at = clocks[index + 1] - READ_BEFORE if index + 1 < clocks.size else stop - READ_BEFORE
        levels_now = [float(np.interp(read_at, time, table[f"v(tdc{bit})"])) for bit in range(3, -1, -1)]
        if any(0.2 * high < level < 0.8 * high for level in levels_now):
            raise SimulationError(f"TDC sample {index} is unresolved: {levels_now}")
        words.append(sum(int(level > high / 2) << (3 - position) for position, level in enumerate(levels_now)))
    # Leave out samples in ring cycles that an injection pulse disturbs, whose
    # stage-1 crossings no longer mark the phase.
    rising, _ = ringdeck.stage_crossings(table)
    pulses = measure.crossings(time, table["v(inj)"], high / 2, "rise")
    kept, words = clocks, np.array(words, dtype=float)
    after = np.searchsorted(rising, kept)
    if np.any(after == 0) or np.any(after == rising.size):
        raise SimulationError("a TDC sample lies outside the ring's crossings")
    cycle_start, cycle_stop = rising[after - 1], rising[after]
    clean = np.array([not np.any((pulses < end) & (pulses + DISTURBED * period > start))
                      for start, end in zip(cycle_start, cycle_stop)])
    hits = np.count_nonzero(clean) / STATES
    print(f"{np.count_nonzero(clean)} of {clean.size} TDC samples lie in undisturbed ring cycles,"
          f" {hits:.1f} a state, so one sample moves a state's DNL by about {1 / hits:.3f} LSB")
    phases = phase.ring_phase(kept[clean], rising)
    words = words[clean]
    states, dnl = phase.tdc_dnl(phases, words, STATES)
    print("word  dnl_lsb")
    for word, value in zip(states, dnl):
        print(f"{word:04b} {value:8.3f}")

    # Compare the spacing of the TDC's input crossings over the same part of
    # each period. It holds the ring's and the phase buffers' share of the
    # DNL, free of the samplers and of the samples' spacing.
    start, stop = slot_window(ratio, free_period)
    windows = [(edge + start, edge + stop + free_period) for edge in references[SETTLE_EDGES:]]
    times, labels = [], []
    for stage in range(1, STATES // 2 + 1):
        difference = table[f"v(pa{stage})"] - table[f"v(na{stage})"]
        for direction, edge in enumerate(("rise", "fall")):
            found = measure.crossings(time, difference, 0.0, edge)
            times.append(found)
            labels.append(np.full(found.size, 2 * (stage - 1) + direction))
    names, spacing = phase.crossing_dnl(np.concatenate(times), np.concatenate(labels), windows, STATES)
    print("gap ending at  dnl_lsb")
    for name, value in zip(names, spacing):
        print(f"stage {name // 2 + 1} {('rise', 'fall')[name % 2]:4s} {value:8.3f}")

    # untrimmed tracking clock against the crossing that it samples
    clock = measure.crossings(time, table["v(trk_clk)"], high / 2, "rise")
    sampled = table["v(xring.sp1)"] - table["v(xring.sn1)"]
    buffered = np.sort(np.concatenate([measure.crossings(time, sampled, 0.0, "rise"),
                                       measure.crossings(time, sampled, 0.0, "fall")]))
    offsets = []
    for start in pulses[1:]:
        edge = clock[(clock > start - CLOCK_LEAD) & (clock < start)]
        if edge.size != 1:
            raise SimulationError("no single tracking clock edge ahead of an injection pulse")
        nearest = buffered[np.argmin(np.abs(buffered - edge[0]))]
        offsets.append(nearest - edge[0])
    print(f"untrimmed tracking clock {np.mean(offsets) * 1e12:.1f} ps ahead of the buffered stage-1 crossing"
          f" nearest to it, over {len(offsets)} pulses")

    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print(f"untrimmed_clock_lead_ps = {np.mean(offsets) * 1e12:.2f}")
    print(f"crossing_dnl_lsb = {phase.worst(spacing):.4f}")
    print(f"dnl_lsb = {phase.worst(dnl):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"dnl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
