"""TDC DNL with injection on."""

import sys

import numpy as np

from benches import ringdeck
from benches.ringdeck import F_REF, T_REF, TRIM_MID
from ilcm import measure, phase
from ilcm.spice import SimulationError, read_table, run, run_folder, supply

FINE_OFFSET = 8
STATES = 8

# Let the ring settle before the first reference edge.
FIRST_EDGE = 20e-9
SETTLE_EDGES = 2

# The TDC is clocked by its own reference buffer from a sampling source whose
# period is three ring cycles plus 1/SAMPLES of one, so its edges walk once
# through the ring cycle while injection holds the ring on the reference.
SAMPLES = 100
RING_CYCLES_PER_SAMPLE = 3
READ_BEFORE = 0.1e-9
# ring cycles after a pulse start that stay disturbed
DISTURBED = 2
# the crossing that the tracking sampler decides on, after the pulse start
SAMPLER_WINDOW = (0.3e-9, 2.5e-9)


def main():
    ratio = ringdeck.ratio()
    target = ratio * F_REF
    print(f"ratio {ratio}, target {target / 1e6:.0f} MHz", flush=True)

    # find zero detuning with injection off
    ring = ringdeck.Ring(target)
    coarse, fine, frequency, _, state = ring.zero_detuning(target)
    cpu = ring.cpu
    fine_off = fine + FINE_OFFSET
    if fine_off > 127:
        raise SimulationError(f"fine code {fine_off} is beyond the top code")
    print(f"zero detuning: coarse {coarse}, fine {fine}; injection on at fine {fine_off}", flush=True)

    # reference edges and TDC sampling edges
    period = 1 / target
    sample_period = (RING_CYCLES_PER_SAMPLE + 1 / SAMPLES) * period
    first_sample = FIRST_EDGE + SETTLE_EDGES * T_REF
    samples = [first_sample + index * sample_period for index in range(SAMPLES + 1)]
    stop = samples[-1] + sample_period
    references = [FIRST_EDGE + index * T_REF for index in range(int((stop - FIRST_EDGE) / T_REF) + 1)]

    # one run: injection on, TDC on its own clock
    levels = ringdeck.code_bits(coarse, fine_off, TRIM_MID)
    levels.update({"bias_en": 1, "ring_en": 1, "inj_en": 1})
    deck = ringdeck.head("TDC DNL with injection on", tdc_clock="sample_b")
    deck += "* TDC clock through its own reference buffer\n"
    deck += "xsamplebuf vdd vss sample_in sample_b sample_ctrl refbuf\n"
    deck += "csample_ctrl sample_ctrl vss 14f\n"
    deck += ringdeck.reference(references)
    deck += ringdeck.reference(samples, name="sample", node="sample_in", high_time=sample_period / 2 - 0.2e-9)
    deck += ringdeck.fixed_inputs(levels)
    deck += ringdeck.start_state(state)
    vectors = ["v(sample_b)", "v(inj)", "v(trk_clk)", "v(xring.p1)", "v(xring.n1)", "v(xring.sp1)", "v(xring.sn1)"]
    vectors += [f"v(tdc{bit})" for bit in range(3, -1, -1)]
    deck += ringdeck.transient(stop, ringdeck.step_for(target), vectors, "dnl")
    log = run(deck, "dnl")
    cpu += ringdeck.cpu_seconds(log)
    table = read_table(run_folder() / "dnl.txt")
    time = table["time"]
    high = supply()

    # read each TDC word just before the next sampling edge
    clocks = measure.crossings(time, table["v(sample_b)"], high / 2, "rise")
    clocks = clocks[clocks > first_sample - 1e-9]
    if clocks.size < SAMPLES:
        raise SimulationError(f"{clocks.size} TDC clock edges, {SAMPLES} expected")
    words, kept = [], []
    for index in range(SAMPLES):
        read_at = clocks[index + 1] - READ_BEFORE if index + 1 < clocks.size else stop - READ_BEFORE
        levels_now = [float(np.interp(read_at, time, table[f"v(tdc{bit})"])) for bit in range(3, -1, -1)]
        if any(0.2 * high < level < 0.8 * high for level in levels_now):
            raise SimulationError(f"TDC sample {index} is unresolved: {levels_now}")
        words.append(sum(int(level > high / 2) << (3 - position) for position, level in enumerate(levels_now)))
        kept.append(clocks[index])
    # Leave out samples in ring cycles that an injection pulse disturbs, whose
    # stage-1 crossings no longer mark the phase.
    rising, _ = ringdeck.stage_crossings(table)
    pulses = measure.crossings(time, table["v(inj)"], high / 2, "rise")
    kept, words = np.array(kept), np.array(words, dtype=float)
    after = np.searchsorted(rising, kept)
    if np.any(after == 0) or np.any(after == rising.size):
        raise SimulationError("a TDC sample lies outside the ring's crossings")
    cycle_start, cycle_stop = rising[after - 1], rising[after]
    clean = np.array([not np.any((pulses < stop) & (pulses + DISTURBED * period > start))
                      for start, stop in zip(cycle_start, cycle_stop)])
    print(f"{np.count_nonzero(clean)} of {clean.size} TDC samples lie in undisturbed ring cycles")
    phases = phase.ring_phase(kept[clean], rising)
    words = words[clean]
    states, dnl = phase.tdc_dnl(phases, words, STATES)
    print("word  dnl_lsb")
    for word, value in zip(states, dnl):
        print(f"{word:04b} {value:8.3f}")

    # untrimmed tracking clock against the crossing that it samples
    clock = measure.crossings(time, table["v(trk_clk)"], high / 2, "rise")
    sampled = table["v(xring.sp1)"] - table["v(xring.sn1)"]
    buffered = np.sort(np.concatenate([measure.crossings(time, sampled, 0.0, "rise"),
                                       measure.crossings(time, sampled, 0.0, "fall")]))
    offsets = []
    for start in pulses[1:]:
        edge = clock[(clock > start) & (clock < start + SAMPLER_WINDOW[1])]
        if edge.size != 1:
            raise SimulationError("no single tracking clock edge after an injection pulse")
        nearest = buffered[np.argmin(np.abs(buffered - edge[0]))]
        offsets.append(nearest - edge[0])
    print(f"untrimmed tracking clock {np.mean(offsets) * 1e12:.1f} ps ahead of the buffered stage-1 crossing"
          f" nearest to it, over {len(offsets)} pulses")

    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"untrimmed_clock_lead_ps = {np.mean(offsets) * 1e12:.2f}")
    print(f"dnl_lsb = {phase.worst(dnl):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"dnl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
