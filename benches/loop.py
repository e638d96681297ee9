"""Closed loop on transistors, co-simulated with the logic.

The whole deck settles on transistors: it starts eight fine codes off zero
detuning with the reference 100 ps late, runs 40 reference cycles and
judges cycles 31 to 40, then takes a 100 ps reference phase step.

With ILCM_LOOP_FALLBACK=1 the specification's fallback, for a machine on
which that run takes over 30 minutes a corner, stands in for it: a settling
run of the logic around the behavioural ring, TDC, counter and sampler,
fitted to this corner's ring search and injection curve, and then the whole
transistor deck started from its settled state with the pulse on the held
crossing, judged over ten cycles and then stepped.
"""

import io
import multiprocessing
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import injection, ringdeck
from benches.behavioural.cosim import (
    OUTPUTS, START_CAL, TRACK, Preset, logic_lines, read_trace,
)
from ilcm import measure, phase
from ilcm.spice import SimulationError, cpu_minutes, header, netlist, read_table, run, run_folder, supply

ROOT = Path(__file__).resolve().parents[1]

F_REF = 50e6
T_REF = 1 / F_REF
STEP_CYCLES = 12
PHASE_STEP = 100e-12
# the settling run, on transistors or behavioural, starts with the fine
# code eight steps off and the reference 100 ps late
START_ERROR = 100e-12
FINE_OFFSET = 8
SETTLE_CYCLES = 40


@dataclass(frozen=True)
class Plan:
    """Cycles of the whole deck before the step, the first judged one, and
    whether the deck starts in lock from a behavioural settling run."""

    cycles: int
    first_judged: int
    fallback: bool


# the whole settling run on transistors, judged over cycles 31 to 40
WHOLE = Plan(cycles=SETTLE_CYCLES, first_judged=31, fallback=False)
# The fallback's deck starts in lock and judges cycles 7 to 16: six cycles
# let the regulator, whose nodes take about 100 ns to follow a new load,
# take up the injection's load, and the logic ignores the first two bb
# samples.
FALLBACK = Plan(cycles=16, first_judged=7, fallback=True)
# CAL from mid trim to either end of the trim and 8 cycles there, the
# longest that its first step can run before it ends or fails, then the
# null search's limit of 60 cycles
CAL_CYCLES = 44 + 60
FIRST_EDGE = 12e-9
# Drift between pulses is read from 7 ns after a reference edge to 2 ns
# before the next. The pulse starts 1.25 to 1.4 ns after ref_in at fast and
# tt (N = 12), and the injection bench takes the ring as settled 5 ns
# after the pulse start, so 7 ns keeps the pulse and its settling out with
# room for a slower corner. The next pulse follows its own reference edge,
# so the 2 ns before that edge keep it well out.
DRIFT_AFTER = 7e-9
DRIFT_BEFORE = 2e-9
# The trap rule slows a ring by about 0.1% at this step, so CAL and the
# loop take the step of the search and curve decks. A step of its own would
# put the loop a few fine codes off the zero detuning that the search found.
POINTS_PER_CYCLE = ringdeck.STEPS_PER_CYCLE
COARSE_IN_FINE = ringdeck.COARSE_IN_FINE
# worker processes for the decks that run beside each other, each running
# one ngspice at a time
WORKERS = 2

# A higher trk_trim delays trk_clk, and bb then reads fast at zero detuning,
# so CAL keeps the logic's own direction (trim up on slow).
TRIM_INVERT = 0

# state codes of ilcm_ctrl
STATE_CAL = 6
STATE_TRACK = 7


def analog_trim_bits():
    """Width of trk_trim at the analog top, read from its port list."""
    text = (ROOT / "circuits" / "ilcm_analog.sp").read_text()
    ports = re.search(r"^\.subckt\s+ilcm_analog\b(.*?)^[^+]", text, re.M | re.S | re.I)
    if not ports:
        raise SimulationError("no ilcm_analog subcircuit in circuits/ilcm_analog.sp")
    bits = re.findall(r"\btrk_trim(\d+)\b", ports.group(1))
    if not bits:
        raise SimulationError("ilcm_analog has no trk_trim ports")
    return len(bits)


TRIM_BITS = 6
TRIM_MID = 32

CODE_PORTS = (
    [f"coarse{bit}" for bit in range(5, -1, -1)]
    + [f"fine{bit}" for bit in range(6, -1, -1)]
    + [f"trk_trim{bit}" for bit in range(TRIM_BITS - 1, -1, -1)]
    + ["bias_en", "ring_en", "inj_en", "out_en"]
)
SENSE_PORTS = [f"tdc{bit}" for bit in range(3, -1, -1)] + [f"count{bit}" for bit in range(4, -1, -1)] + ["bb"]
TOP_PORTS = ["vdd", "vss", "ref_in", "clk_out", "clk_ctrl"] + CODE_PORTS + SENSE_PORTS


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def code_levels(coarse, fine, trim, inj_en):
    levels = bits(coarse, 6) + bits(fine, 7) + bits(trim, TRIM_BITS) + [1, 1, inj_en, 1]
    return dict(zip(CODE_PORTS, levels))


def logic_nodes():
    nodes = {bit: f"drive_{bit}" for bit in OUTPUTS}
    nodes["rst_n"] = "reset_n"
    return nodes


def logic_loads(unused=()):
    """Logic outputs through their source impedance; an unused output drives
    a gate load of its own."""
    lines = ["* logic outputs through their source impedance"]
    for bit in OUTPUTS:
        if bit in unused:
            lines.append(f"cspare_{bit} drive_{bit} 0 2f")
        else:
            lines.append(f"rdrive_{bit} drive_{bit} {bit} 200")
    return "\n".join(lines) + "\n"


def models():
    return "\n".join([
        f"* {os.environ.get('SIGNOFF_CORNER', 'tt')} corner",
        f".include {header()}",
        f".include {netlist()}",
        "",
    ])


def deck_head(title):
    return "\n".join([
        title,
        models(),
        f".include {ROOT / 'circuits' / 'ilcm_analog.sp'}",
        "",
        "* supply and loads",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "cload clk_out 0 100f",
        "",
        "* analog top",
        "xana " + " ".join(TOP_PORTS) + " ilcm_analog",
        "",
    ])


def fixed_codes(levels):
    """Code and enable inputs held by sources through 200 ohms."""
    lines = ["* fixed codes"]
    for port, level in levels.items():
        value = "{vdd}" if level else "0"
        lines.append(f"vcode_{port} src_{port} 0 {value}")
        lines.append(f"rcode_{port} src_{port} {port} 200")
    return "\n".join(lines) + "\n"


def ring_kick(prefix, state, outbuf=True):
    """Start the ring from one side, and the regulator from the state that
    the zero-detuning search ended in.

    The regulator's gate and compensation nodes take about 100 ns to follow
    a new load, so all four nets that hold its state are set together.
    Setting vring alone would upset its integrator for a few hundred
    nanoseconds.
    """
    lines = f".ic v({prefix}xring.p1)={{vdd}} v({prefix}xring.n1)=0"
    lines += "".join(f" v({prefix}{net})={value:.5f}" for net, value in state.items())

    # The output buffer is AC-coupled, so at DC its phase latch rests at mid
    # supply and so does clk_int. A mid-supply or high clock leaves the
    # counter's dynamic flops without a DC solution, which sends ngspice to
    # its transient operating point. Hold the latch in the state that the
    # ring's start gives, with clk_int low.
    if outbuf:
        lines += f" v({prefix}xoutbuf.ja)=0 v({prefix}xoutbuf.jb)={{vdd}}"
    return lines + "\n"


def transient(stop, step_max, vectors, name, conditions=(), watched=()):
    """Transient to stop, or until one of the conditions (ngspice's stop when)
    on the watched vectors is met; the vectors go to name.txt, and a deck
    read from its log alone writes none."""
    if not vectors and not watched:
        raise ValueError("a transient must save at least one vector")
    return "\n".join([
        ".options method=trap klu",
        # Keep only what is written out. Saving every node of the whole deck
        # at every point costs about a quarter of the run.
        ".save " + " ".join([*vectors, *watched]),
        ".control",
        # XSPICE cuts trtol from 7 to 1 for any deck with A devices, which
        # only the bridges here hold. The logic samples settled flop outputs
        # once a reference cycle, so the analog default stands.
        "set xtrtol=7",
        *[f"stop when {condition}" for condition in conditions],
        f"tran 1p {stop:.6e} 0 {step_max:.3e}",
        "rusage all",
        *([f"wrdata {name}.txt " + " ".join(vectors)] if vectors else []),
        ".endc",
        ".end",
    ]) + "\n"


def reference_edges(first_edge, count, step_from=None, step=0.0, period=T_REF):
    """Times of the reference's rising edges, those from index step_from on late by step."""
    edges = first_edge + period * np.arange(count)
    if step_from is not None:
        edges[step_from:] += step
    return edges


def reference_source(edges):
    """Reference with 200 ps edges at the given times through a 50 ohm source."""
    points = ["0 0"]
    for edge in edges:
        fall = edge + T_REF / 2
        points += [f"{edge:.6e} 0", f"{edge + 200e-12:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + 200e-12:.6e} 0"]
    return "vref ref_src 0 pwl(" + " ".join(points) + ")\nrref ref_src ref_in 50\n"


def calibrate(ratio, coarse, fine, state, timing, carry=False, period=T_REF):
    """CAL through the logic on the injection deck, from the zero-detuning code.

    The deck is the one that found the code, so the ring runs as it did in
    the search. The logic's out_en drives a gate load of its own, because
    the output buffer stays on as the ring's load. With carry, the deck also
    writes the regulator's nets, and their mean over the last nanoseconds
    is returned as the injected ring's state, else None.
    """
    edges = reference_edges(ringdeck.first_edge_time(timing, 0.0, FIRST_EDGE), CAL_CYCLES + 1, period=period)
    stop = edges[-1] + 2e-9
    preset = Preset(ratio=ratio, coarse=coarse, fine=fine, trim=TRIM_MID, start=START_CAL, skip=2,
                    trim_invert=TRIM_INVERT)

    # build the injection deck with the logic
    deck = ringdeck.head(f"CAL on the injection deck, ratio {ratio}")
    deck += reference_source(edges)
    deck += "vreset reset_n 0 {vdd}\n"
    deck += "* counter outputs, absent and read by no CAL step\n"
    deck += "".join(f"vhold_{port} hold_{port} 0 0\nrhold_{port} hold_{port} {port} 200\n"
                    for port in SENSE_PORTS if port.startswith("count"))
    deck += logic_lines(preset, vdd=supply(), nodes=logic_nodes())
    deck += logic_loads(unused=("out_en",))
    deck += ringdeck.start_state(state)

    # Stop once the fine code moves. CAL holds the code, so that shows that
    # the logic has left CAL (tracking steps the code two cycles after CAL
    # ends, and a failed CAL acquires). Injection alone is no sign, because
    # the null search leaves out one pulse in three.
    fine_moved = "v(drive_fine0) < {0}" if fine & 1 else "v(drive_fine0) > {0}"
    conditions = [fine_moved.format(supply() / 2)]
    carried = [f"v({net})" for net in ringdeck.CARRIED] if carry else []
    deck += transient(stop, T_REF / ratio / POINTS_PER_CYCLE, carried, "cal",
                      conditions, ["v(drive_fine0)"])
    log = run(deck, "cal")
    injected_state = None
    if carry:
        table = read_table(run_folder() / "cal.txt")
        injected_state = ringdeck.final_state(table, float(table["time"][-1]))

    # read the trim where CAL ended
    trace = read_trace(log)
    if not trace:
        raise SimulationError("the logic traced no CAL cycle")
    print("cycle  state  trim  bb")
    for row in trace:
        print(f"{row['cycle']:5d} {row['state']:6d} {row['trim']:5d} {row['bb']:3d}")
    trim, failed, cycle = cal_outcome(trace)
    if failed:
        # The chip would acquire once more, on the other crossing or in FAIL.
        # The bench runs the loop at the trim where CAL gave up, so that the
        # rows still show what the sampler's offset costs.
        print(f"CAL failed at cycle {cycle}: the logic left CAL for state {failed}, trim held at {trim}",
              flush=True)
    else:
        print(f"CAL ended at cycle {cycle} with trim {trim}", flush=True)
    return trim, int(failed != 0), cycle, injected_state


def cal_outcome(trace):
    """Trim that CAL leaves, the state it failed to (0 when it ended in
    TRACK) and the cycle at which it left CAL. A first failure leaves for
    ACQUIRE without the calibration error, which only a second one sets."""
    ended = [index for index, row in enumerate(trace) if row["state"] != STATE_CAL]
    if not ended:
        raise SimulationError(f"CAL did not end within the {len(trace)} cycles traced")
    last = trace[ended[0]]
    if last["state"] == STATE_TRACK and not last["calibration_error"]:
        return last["trim"], 0, last["cycle"]
    return trace[max(ended[0] - 1, 0)]["trim"], last["state"], last["cycle"]


def loop_timing(coarse, fine, state):
    """Held crossing and pulse timing on the whole deck at the loop's start code."""
    deck = deck_head("injection timing")
    deck += fixed_codes(code_levels(coarse, fine, TRIM_MID, 1))
    deck += "".join(f"cgate_{port} {port} 0 2f\n" for port in SENSE_PORTS + ["clk_ctrl"])
    deck += ring_kick("xana.", state)
    return ringdeck.injection_timing(deck, "xana.", "timing")


def settle_fit(target, slope, beta):
    """Behavioural block parameters fitted to this corner: the ring's fine
    gain from its zero-detuning search, a band as the logic's band step, and beta
    from the injection curve measured on the injection deck."""
    if not (slope > 0 and target > 0 and beta > 0):
        raise SimulationError(f"no behavioural fit from fine gain {slope} Hz, target {target} Hz, beta {beta}")
    return {"fine_gain": slope / target, "band_gain": COARSE_IN_FINE * slope / target, "beta": beta}


def settled_code(rows):
    """Band of the last row and the mean fine code over the rows in that
    band, rounded: the state in which the transistor deck starts."""
    if not rows:
        raise SimulationError("no settled cycles to start from")
    band = rows[-1]["coarse"]
    codes = [row["integrator"] / 64 for row in rows if row["coarse"] == band]
    return band, int(round(float(np.mean(codes))))


def settling_run(ratio, band, centre, fit):
    """The fallback's settling run: the logic in tracking around the
    behavioural ring, TDC, counter and sampler, from the fine code eight
    steps off zero detuning and a reference 100 ps late, for 40 cycles.
    Returns its figures and the band and fine code of its settled state."""
    from benches.behavioural import __main__ as behavioural

    period = 1 / (ratio * F_REF)
    preset = Preset(ratio=ratio, coarse=band, fine=int(round(centre)) + FINE_OFFSET, trim=TRIM_MID,
                    mode=TRACK, skip=2, trim_invert=TRIM_INVERT)
    trace, phases = behavioural.run(f"settle_{ratio}", preset, SETTLE_CYCLES, START_ERROR / period,
                                    run_folder(), fine_zero=centre, coarse_center=band, fit=fit)
    window = trace[-behavioural.LAST:]
    error_ps = np.abs(behavioural.wrapped(phases[-behavioural.LAST:])) * period * 1e12
    figures = {
        "settle_locked_cycles": int(np.sum(error_ps < behavioural.TRACK_ERROR_PS)),
        "settle_phase_error_max_ps": float(np.max(error_ps)),
        "settle_offset_codes": float(np.mean([COARSE_IN_FINE * (row["coarse"] - band) + row["integrator"] / 64
                                              for row in window]) - centre),
    }
    return figures, settled_code(window)


def closed_loop(ratio, coarse, fine, trim, state, timing, plan=WHOLE):
    """Whole deck in tracking, then a reference phase step: from the fine
    code given with the reference late by the start error, or with the
    fallback's plan in lock, the pulse on the held crossing."""
    error = 0.0 if plan.fallback else START_ERROR
    edges = reference_edges(ringdeck.first_edge_time(timing, error, FIRST_EDGE), plan.cycles + STEP_CYCLES + 1,
                            step_from=plan.cycles, step=PHASE_STEP)
    stop = edges[-1] + 1e-9
    preset = Preset(ratio=ratio, coarse=coarse, fine=fine, trim=trim, mode=TRACK, skip=2,
                    trim_invert=TRIM_INVERT)

    deck = deck_head(f"closed loop, ratio {ratio}")
    deck += reference_source(edges)
    deck += "vreset reset_n 0 {vdd}\n"
    deck += logic_lines(preset, vdd=supply(), nodes=logic_nodes())
    deck += logic_loads()
    deck += "* logic input gates\n"
    for port in SENSE_PORTS + ["clk_ctrl"]:
        deck += f"cgate_{port} {port} 0 2f\n"
    deck += ring_kick("xana.", state)
    step_max = 1 / (ratio * F_REF) / POINTS_PER_CYCLE
    deck += transient(stop, step_max, ["v(ref_in)", "v(clk_out)", "i(vsupply)"], "loop")
    log = run(deck, "loop")
    return log, stop, edges


def simulation_cost(log):
    """Accepted and rejected time points, iterations and transient time from ngspice's rusage."""
    found = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        found[name.strip()] = value.strip()
    try:
        return (int(found["Accepted timepoints"]), int(found["Rejected timepoints"]),
                int(found["Transient iterations"]), float(found["Transient analysis time"]))
    except (KeyError, ValueError) as exc:
        raise SimulationError("ngspice printed no usage figures") from exc


def crossing_accepted(slot, target):
    """The logic's crossing check: the TDC slot within two of the phase target, modulo 8."""
    if not (0 <= slot < 8 and 0 <= target < 8):
        raise ValueError(f"TDC slot {slot} or target {target} outside 0 to 7")
    distance = (slot - target) % 8
    return distance <= 2 or distance >= 6


def sign_changes(bb_samples):
    return int(np.count_nonzero(np.diff(np.asarray(bb_samples)) != 0))


def model_response(ratio, band, slope, trim, curve, rows, lead_error, plan=WHOLE):
    """The model's response to the same step, started from the loop's state at the step.

    The ring's zero detuning sits at the loop's settled code, so that the
    model starts in the same equilibrium, and its fine gain is the one
    measured near that code. Its injection is the correction curve that this
    run measured, and the sampler instant is put on its null.
    """
    from model import Parameters
    from model.cosim import Events, Start, run as run_model

    # The logic may settle in the band below the search's (fine code near 0
    # moves to coarse - 1 and up by the band step), so the settled code
    # counts the loop's own coarse code in fine units.
    window = rows[plan.first_judged - 1:plan.cycles]
    settled = np.mean([COARSE_IN_FINE * row["coarse"] + row["integrator"] / 64 for row in window])
    target = ratio * F_REF
    bands = []
    for coarse in range(64):
        low = target + slope * (COARSE_IN_FINE * coarse - settled)
        bands.append((low, low + slope * 127))
    parameters = Parameters(alpha=1.0, bands=tuple(bands), correction=curve,
                            sampler_offset=-(trim - TRIM_MID) * 2.5e-12, trim_step=2.5e-12)

    before = rows[plan.cycles - 2]
    samples = [row["bb"] for row in rows[2:plan.cycles - 1]]
    changes = min(sign_changes(samples), 2)
    start = Start(
        writes=[(0x0, 0), (0x1, ratio), (0x7, before["coarse"]), (0x8, before["fine"]),
                (0x9, trim), (0x0, 0x3E)],
        deposits={"skip": 0, "integrator": before["integrator"], "sign_changes": changes,
                  "last_bb": before["bb"], "bb_valid": 1},
        phase_error=lead_error)
    events = Events(reference_step=[(0, PHASE_STEP)])
    trace = run_model(parameters, STEP_CYCLES + 2, start, events,
                      folder=run_folder() / "model")
    if len(trace) < STEP_CYCLES + 2:
        raise SimulationError(f"the model ran {len(trace)} cycles, expected {STEP_CYCLES + 2}")
    leads = np.array([row["phase_error"] for row in trace[2:STEP_CYCLES + 2]])
    shifts = np.full(leads.size, PHASE_STEP)
    print(f"model: beta {parameters.beta:.3f} from this run's correction curve, settled code {settled:.2f} in fine units,"
          f" fine gain {slope / 1e3:.1f} kHz a code", flush=True)
    return measure.step_response(leads, shifts, PHASE_STEP, 0.0, 1 / target)


def measured_curve(coarse, fine, frequency, state, timing):
    """Correction curve on the injection deck at the zero-detuning code, with
    its positions moved to the null as the model takes them."""
    first = ringdeck.first_edge_time(timing, 0.0, injection.FIRST_EDGE)
    positions, corrections, _, _, width, _ = injection.correction_curve(coarse, fine, frequency, state, first)
    null, beta = phase.null_and_beta(positions, corrections, injection.BETA_SPAN)
    order = np.argsort(positions)
    curve = tuple((float(positions[index] - null), float(corrections[index])) for index in order)
    print(f"injection: pulse {width * 1e12:.1f} ps, null {null * 1e12:.1f} ps after its start,"
          f" beta {beta:.4f}", flush=True)
    return curve, beta


def charged(work, *args):
    """Call work in a worker process with its lines kept. Returns its value
    or the error it raised, its lines, and the CPU minutes that the process
    and its ngspice runs spent on the call."""
    began = cpu_minutes()
    lines = io.StringIO()
    stream, sys.stdout = sys.stdout, lines
    value, error = None, None
    try:
        value = work(*args)
    except Exception as exc:
        error = exc
    finally:
        sys.stdout = stream
    return value, error, lines.getvalue(), cpu_minutes() - began


def collect(future):
    """Wait for a worker's call, print its lines and return its value and
    CPU minutes; a call that failed prints its lines and raises its error."""
    value, error, lines, minutes = future.result()
    sys.stdout.write(lines)
    sys.stdout.flush()
    if error is not None:
        raise error
    return value, minutes


def loop_plan(text):
    """The fallback's plan when ILCM_LOOP_FALLBACK is 1, the whole settling
    run on transistors when it is unset or 0."""
    if text is None or text.strip() == "0":
        return WHOLE
    if text.strip() == "1":
        return FALLBACK
    raise SimulationError(f"ILCM_LOOP_FALLBACK is {text!r}, not 0 or 1")


def held_trim(text):
    """Trim code given in ILCM_HELD_TRIM, or None to run CAL."""
    if text is None:
        return None
    if not re.fullmatch(r"\s*\d+\s*", text) or not 0 <= int(text) < 2 ** TRIM_BITS:
        raise SimulationError(f"ILCM_HELD_TRIM is {text!r}, not a trim code of 0 to {2 ** TRIM_BITS - 1}")
    return int(text)


def main():
    # A trim held from another run (ILCM_HELD_TRIM) replaces CAL, so that a
    # trim found at one temperature can be run at another.
    held = held_trim(os.environ.get("ILCM_HELD_TRIM"))
    plan = loop_plan(os.environ.get("ILCM_LOOP_FALLBACK"))
    ratio = int(round(float(os.environ.get("SIGNOFF_RATIO", "16"))))
    target = ratio * F_REF
    output_period = 1 / target
    print(f"ratio {ratio}, target {target / 1e6:.0f} MHz, corner {os.environ.get('SIGNOFF_CORNER')}",
          flush=True)
    if analog_trim_bits() != TRIM_BITS:
        raise SimulationError(f"ilcm_analog has {analog_trim_bits()} trim ports, the logic drives {TRIM_BITS}")

    # find the free-running zero-detuning code
    began = cpu_minutes()
    ring = ringdeck.Ring(target)
    band, fine_zero, frequency, slope, state = ring.zero_detuning(target)
    print(f"zero detuning: coarse {band}, fine {fine_zero}, {frequency / 1e6:.3f} MHz,"
          f" fine gain {slope / 1e3:.1f} kHz a code", flush=True)
    search_minutes = cpu_minutes() - began
    # the zero-detuning code between fine codes, from the search's last run
    centre = fine_zero + (target - frequency) / slope

    # Run the timing decks, CAL and the curve in two worker processes, and
    # the whole deck here, so that at most two ngspice run at once. The
    # whole settling run starts as soon as CAL is done, the curve going on
    # beside it; the fallback's settling run takes beta from the curve, so
    # its deck waits for the curve. Each process counts its own CPU time,
    # and the workers end only after the whole deck, so this process's count
    # over the whole deck holds that deck alone.
    print(f"timing, CAL and curve decks on {WORKERS} worker processes, their lines follow in order",
          flush=True)
    settle, settle_minutes, deck_state = {}, 0.0, state
    with ProcessPoolExecutor(WORKERS, mp_context=multiprocessing.get_context("fork")) as pool:
        cal_timing = pool.submit(charged, injection.timing, band, fine_zero, state, "cal_timing")
        whole_fine = fine_zero if plan.fallback else fine_zero + FINE_OFFSET
        if not plan.fallback:
            whole_timing = pool.submit(charged, loop_timing, band, whole_fine, state)

        # time the held crossing and the pulse on the injection deck
        injection_timing, timing_minutes = collect(cal_timing)

        # calibrate the sampler at that code, or hold the given trim
        if held is None:
            cal = pool.submit(charged, calibrate, ratio, band, fine_zero, state, injection_timing, plan.fallback)
        measured = pool.submit(charged, measured_curve, band, fine_zero, frequency, state, injection_timing)
        if held is None:
            (trim, cal_error, cal_end, injected_state), cal_minutes = collect(cal)
        else:
            trim, cal_error, cal_end, cal_minutes, injected_state = held, 0, 0, 0.0, None
            print(f"trim held from another run: {trim}, CAL not run", flush=True)
        if plan.fallback:
            # The fallback's deck starts its regulator where CAL left it, with
            # the ring injected at the zero-detuning code, not from the
            # free-running search, whose slow nodes would take longer than
            # the deck to settle; its timing deck starts there too.
            if injected_state is not None:
                deck_state = injected_state
                print("regulator at the start: " + ", ".join(f"{net} {value:.4f} V (search {state[net]:.4f})"
                                                             for net, value in injected_state.items()), flush=True)
            whole_timing = pool.submit(charged, loop_timing, band, whole_fine, deck_state)
        whole_deck_timing, minutes = collect(whole_timing)
        timing_minutes += minutes

        if plan.fallback:
            # the injection's correction curve at the zero-detuning code
            (curve, beta), curve_minutes = collect(measured)

            # settling run: behavioural blocks fitted to this corner
            began = cpu_minutes()
            fit = settle_fit(target, slope, beta)
            print(f"settling run (behavioural ring, TDC, counter and sampler, fitted here): zero detuning at"
                  f" fine {centre:.2f} in band {band}, fine gain {fit['fine_gain'] * 100:.5f}% a code,"
                  f" beta {beta:.4f}; start at fine {int(round(centre)) + FINE_OFFSET},"
                  f" reference {START_ERROR * 1e12:.0f} ps late, {SETTLE_CYCLES} cycles", flush=True)
            settle, (start_band, fine_start) = settling_run(ratio, band, centre, fit)
            settle_minutes = cpu_minutes() - began
            for name, value in settle.items():
                print(f"settling run: {name} = {value:.3f}" if isinstance(value, float)
                      else f"settling run: {name} = {value}", flush=True)
            if start_band != band:
                raise SimulationError(f"the settling run ended in band {start_band}, the search's is {band}")
            print(f"loop start (transistors, in lock from the settling run): fine {fine_start}, trim {trim},"
                  f" pulse on the held crossing, {PHASE_STEP * 1e12:.0f} ps step at edge {plan.cycles + 1}",
                  flush=True)
        else:
            fine_start = whole_fine
            print(f"loop start: fine {fine_start}, trim {trim}, reference {START_ERROR * 1e12:.0f} ps late,"
                  f" {PHASE_STEP * 1e12:.0f} ps step at edge {plan.cycles + 1}", flush=True)

        # run the loop and the step on the whole deck
        began = cpu_minutes()
        log, stop, edges = closed_loop(ratio, band, fine_start, trim, deck_state, whole_deck_timing, plan)
        loop_minutes = cpu_minutes() - began

        if not plan.fallback:
            # the injection's correction curve at the zero-detuning code
            (curve, beta), curve_minutes = collect(measured)

    table = read_table(run_folder() / "loop.txt")
    level = supply() / 2
    reference = measure.crossings(table["time"], table["v(ref_in)"], level, "rise")
    output = measure.crossings(table["time"], table["v(clk_out)"], level, "rise")
    if len(reference) != len(edges):
        raise SimulationError(f"{len(reference)} reference edges, expected {len(edges)}")

    # judge the ten cycles before the step on the unstepped grid
    judged_edges = reference[plan.first_judged - 1:plan.cycles + 1].copy()
    judged_edges[-1] -= PHASE_STEP
    start, end = judged_edges[0], judged_edges[-1]
    locked = measure.locked_cycles(judged_edges, output, ratio, output_period / 8)
    power = measure.average_power(table["time"], table["i(vsupply)"], supply(), start, end)

    # An unlocked output has no grid of edges and no carrier to refer a spur
    # to, so those figures are left out, and their rows fail as not measured.
    judged = output[(output >= start) & (output < end)]
    figures = {}
    model_minutes = 0.0
    try:
        figures["edge_dev_pp_ps"] = f"{measure.edge_deviation_pp(judged, output_period) * 1e12:.2f}"
    except ValueError as error:
        print(f"edge deviation not measured: {error}")
    try:
        figures["spur_dbc"] = f"{measure.spur_dbc(table['time'], table['v(clk_out)'], F_REF, target, start, end):.2f}"
    except ValueError as error:
        print(f"spur not measured: {error}")
    try:
        drifts = measure.drift_between_pulses(reference[plan.first_judged - 1:plan.cycles + 1], output, ratio,
                                              output_period, DRIFT_AFTER, DRIFT_BEFORE)
        print(f"drift between pulses, cycles {plan.first_judged} to {plan.cycles}: "
              + " ".join(f"{value * 1e12:.1f}" for value in drifts) + " ps")
        figures["drift_ps"] = f"{np.mean(drifts) * 1e12:.2f}"
    except ValueError as error:
        print(f"drift between pulses not measured: {error}")

    trace = read_trace(log)
    if len(trace) < plan.cycles + STEP_CYCLES:
        raise SimulationError(f"the logic traced {len(trace)} cycles, expected {plan.cycles + STEP_CYCLES}")
    print("cycle  coarse  fine  integrator  trim  bb  slot")
    for row in trace[:plan.cycles + STEP_CYCLES]:
        print(f"{row['cycle']:5d} {row['coarse']:7d} {row['fine']:5d} {row['integrator']:11d}"
              f" {row['trim']:5d} {row['bb']:3d} {row['slot']:5d}")
    window = trace[plan.first_judged - 1:plan.cycles]
    slots = sorted({row["slot"] for row in window})
    settled = np.mean([COARSE_IN_FINE * row["coarse"] + row["integrator"] / 64 for row in window])
    rejected = [slot for slot in slots if not crossing_accepted(slot, Preset.target)]
    print(f"tdc slots in lock: {slots}, " + (f"slots {rejected} fail the logic's crossing check"
                                            if rejected else "every one passes the logic's crossing check"))

    # step response against the model from the state at the step
    shifts = edges - reference_edges(edges[0], len(edges))
    try:
        leads = measure.ring_leads(reference, output, output_period)
        baseline = float(np.mean(leads[plan.first_judged - 1:plan.cycles]))
        measured = measure.step_response(leads[plan.cycles + 1:plan.cycles + STEP_CYCLES + 1],
                                         shifts[plan.cycles + 1:plan.cycles + STEP_CYCLES + 1],
                                         PHASE_STEP, baseline, output_period)
        print("transistor response: " + " ".join(f"{value:.3f}" for value in measured))
        # the fallback's check of the sign: the output follows a late
        # reference, so the ring's phase moves the way of the step
        figures["correction_sign"] = "1" if np.mean(measured) > 0 else "-1"
        began = cpu_minutes()
        modelled = model_response(ratio, band, slope, trim, curve, trace,
                                  float(leads[plan.cycles - 1] - baseline), plan)
        model_minutes = cpu_minutes() - began
        print("model response:      " + " ".join(f"{value:.3f}" for value in modelled))
        figures["agreement_pct"] = f"{measure.agreement_pct(measured, modelled):.2f}"
    except (ValueError, ImportError, RuntimeError) as error:
        print(f"agreement not measured: {error}")

    # cost of the whole deck and of each part
    accepted, rejected, iterations, seconds = simulation_cost(log)
    print(f"points_per_ring_cycle = {accepted / (stop * target):.1f}")
    print(f"ms_per_point = {seconds / accepted * 1e3:.3f}")
    print(f"iterations_per_point = {iterations / accepted:.2f}")
    print(f"rejected_pct = {100 * rejected / (accepted + rejected):.1f}")
    print(f"search_cpu_minutes = {search_minutes:.2f}")
    print(f"timing_cpu_minutes = {timing_minutes:.2f}")
    print(f"curve_cpu_minutes = {curve_minutes:.2f}")
    print(f"cal_cpu_minutes = {cal_minutes:.2f}")
    print(f"loop_cpu_minutes = {loop_minutes:.2f}")
    print(f"settle_cpu_minutes = {settle_minutes:.2f}")
    print(f"model_cpu_minutes = {model_minutes:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")

    print(f"fine_zero = {fine_zero}")
    print(f"injection_beta = {beta:.4f}")
    print(f"trim = {trim}")
    print(f"cal_cycles = {cal_end}")
    print(f"cal_failed = {cal_error}")
    print(f"settled_offset_codes = {settled - (COARSE_IN_FINE * band + fine_zero):.2f}")
    print(f"bb_sign_changes = {sign_changes([row['bb'] for row in window])}")
    for name, value in settle.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"loop_fallback = {int(plan.fallback)}")
    print(f"start_fine = {fine_start}")
    print(f"locked_cycles = {locked}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
