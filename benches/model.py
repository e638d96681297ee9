"""Model bench: block parameters, random jitter and lock time"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import injection, ringdeck
from ilcm import curve, measure, phasenoise
from ilcm.spice import SimulationError, corner, header, measures, netlist, read_table, run, run_folder, supply
from ilcm.tasks import Tasks

ROOT = Path(__file__).resolve().parents[1]

F_REF = 50e6
RATIOS = (12, 16)
LOCK_RATIOS = (12, 13, 14, 15, 16)
BAND = (1e4, 25e6)
NOISE_SWEEP = "dec 10 1e4 3e7"
DRIVE_OHMS = 200

# ring runs
RING_NODES = ["p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4"]
KICKED = "p2"
VRING_GUESSES = (1.0, 1.3)
# The held ring's period is steady from its second cycle, so a run reads
# from the third period of the guess. The first guesses run far from the
# target, so they take longer runs.
FREQUENCY_CYCLES = 11
GUESS_CYCLES = 16
FREQUENCY_SKIP = 2
FREQUENCY_TOLERANCE = 0.003
GAIN_STEP = 0.02
STEPS_PER_CYCLE = 200
START_CYCLES = 12
KICKS = 24
CYCLES_BETWEEN_KICKS = 6
KICK_SETTLE = 2
KICK_WINDOW = 3
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 10e-12
BIAS_POINTS = 32
FREQUENCY_STEPS = 100

# injection curve: the injection bench's sweep, run again at the injected
# ring's own period while its points miss a side of the null
CURVE_ATTEMPTS = 3
SEARCH_RUNS = 9
SEARCH_TOLERANCE = 0.001
SEARCH_REACH = 0.015
SECANT_CODES = 4
SECANT_RANGE = 2.5

# tracking step of the fine integrator, in codes, and the lock's dither in codes peak to peak
KBB_TRACK = 0.25
DITHER_STEPS = 1.4
LOOP_ITERATIONS = 30

# logic registers (register map) and the lock run
WINDOW_ADDRESS = 0x5
WINDOW_RESET = 16
RATIO_ADDRESS = 0x1
BIAS_UNIT = 4
BIAS_TIME_MAX = 255
LOCK_CYCLES = 4000

# driven nodes of the output path, with the edge each one times
OUTBUF_PATH = [("pbo", "vring"), ("xoutbuf.ia", "vdd"), ("xoutbuf.ja", "vdd"),
               ("xoutbuf.gate_n", "vdd"), ("clk_out", "vdd")]
OUTBUF_CLAMPS = ["pbo", "nbo", "xoutbuf.a", "xoutbuf.b", "xoutbuf.ia", "xoutbuf.ib", "xoutbuf.ja",
                 "xoutbuf.jb", "xoutbuf.gate_n", "xoutbuf.gate_s", "xoutbuf.en_q", "clk_int", "clk_out"]

# driven nodes of the reference path up to the rising edge of inj
REFERENCE_PATH = [("xrefbuf.n1", "vdd"), ("xrefbuf.n2", "vdd"), ("xrefbuf.n3", "vdd"), ("ref_b", "vdd"),
                  ("xpulsegen.rd1", "vring"), ("xpulsegen.rd2", "vring"), ("xpulsegen.rd3", "vring"),
                  ("xpulsegen.rd4", "vring"), ("xpulsegen.late_n", "vdd"), ("xpulsegen.lb1", "vdd"),
                  ("xpulsegen.lb2", "vdd"), ("xpulsegen.la1", "vdd"), ("xpulsegen.la2", "vdd"), ("xpulsegen.late", "vdd"),
                  ("xpulsegen.pulse_n", "vdd"), ("inj", "vdd")]
REFERENCE_CLAMPS = ["ref_in", "xrefbuf.n1", "xrefbuf.n2", "xrefbuf.n3", "ref_b", "xpulsegen.rd1",
                    "xpulsegen.rd2", "xpulsegen.rd3", "xpulsegen.rd4", "xpulsegen.late_n", "xpulsegen.lb1",
                    "xpulsegen.lb2", "xpulsegen.la1", "xpulsegen.la2", "xpulsegen.late", "xpulsegen.rd5",
                    "xpulsegen.rd6", "xpulsegen.end_n", "xpulsegen.eb1", "xpulsegen.eb2", "xpulsegen.ea1",
                    "xpulsegen.ea2", "xpulsegen.ea3", "xpulsegen.end_d", "xpulsegen.pulse_n", "xpulsegen.en", "inj"]
# The path rests at its operating point until the edge.
REFERENCE_EDGE = 0.5e-9
REFERENCE_RISE = 200e-12
REFERENCE_STEP = 2e-12

# DAC codes and the supply path's devices
COARSE_BITS = 6
FINE_BITS = 7
FINE_MID = 2 ** (FINE_BITS - 1)
FINE_TOP = 2 ** FINE_BITS - 1
CODE_PORTS = ([f"coarse{bit}" for bit in range(COARSE_BITS - 1, -1, -1)]
              + [f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1)])
SUPPLY_BLOCKS = ("xbias.", "xdac.", "xvreg.")
BAND_SAMPLE = 3
SETTLE_STOPS = (14e-6, 24e-6)
SETTLE_STEP = 5e-9
SETTLE_TAIL = 2e-6
SETTLE_AVERAGE = 10
# the filter's bypass opens at BYPASS_EDGE, and the DAC current is read over
# BYPASS_WINDOW before it and at the end of the run
BYPASS_EDGE = 0.5e-6
BYPASS_STOP = 3e-6
BYPASS_WINDOW = 0.3e-6
BIAS_START = 0.2e-6

# workers, each running one ngspice process at a time; three, so that the
# two ratios' injection curves, the longest decks, run side by side when the
# bench runs alone (as under the planted bias fault)
WORKERS = 3

RING_PORTS = "vdd vss vring ring_en inj trk_clk bb pa1 na1 pa2 na2 pa3 na3 pa4 na4 pbo nbo"
WIRED_NETS = ["vring", "ref_b", "inj", "trk_clk", "pbo", "nbo", "clk_int"] + \
    [f"{side}a{stage}" for side in "pn" for stage in range(1, 5)]


def cpu_seconds():
    times = os.times()
    return time.process_time() + times.children_user + times.children_system


def wire_loads(nets):
    """The top level's wire loads on the given nets."""
    lines = []
    for line in (ROOT / "circuits" / "ilcm_analog.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("cw_") and words[1] in nets:
            lines.append(line)
    if len(lines) != len(nets):
        raise SimulationError(f"found {len(lines)} wire loads for {len(nets)} nets in ilcm_analog.sp")
    return lines


def held(port, level):
    """A logic level behind a source resistance."""
    value = "{vdd}" if level else "0"
    return [f"v{port} {port}_src 0 {value}", f"r{port} {port}_src {port} {DRIVE_OHMS}"]


def ring_deck(title, vring, body, control):
    """The ring on a held supply, with the TDC and output buffer as loads."""
    lines = [title,
             f".include {header()}",
             f".include {netlist()}",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             f"vring vring 0 {vring:.5f}",
             "xring " + RING_PORTS + " ring",
             "xtdc vdd vss ref_b pa1 na1 pa2 na2 pa3 na3 pa4 na4 tdc3 tdc2 tdc1 tdc0 tdc",
             "xoutbuf vdd vss vring pbo nbo out_en clk_out clk_int outbuf",
             "cload clk_out 0 100f",
             "ccounter clk_int 0 20f",
             "cbb bb 0 12f"]
    lines += wire_loads(WIRED_NETS)
    for port, level in (("ring_en", 1), ("inj", 0), ("trk_clk", 0), ("ref_b", 0), ("out_en", 1)):
        lines += held(port, level)
    lines += body
    lines += [".control"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def ring_transient(name, vring, cycles, period, body=(), steps=STEPS_PER_CYCLE, extra=()):
    """Ring transient; returns the table of its node voltages."""
    stop = cycles * period
    step = period / steps
    vectors = " ".join([f"v(xring.{node})" for node in RING_NODES] + [f"v({net})" for net in extra])
    # Keep only the vectors written out. That leaves every step as it was
    # and spares ngspice storing each node at every point.
    start = [f".ic v(xring.p1)=0 v(xring.n1)={vring:.4f}", ".options method=trap", f".save {vectors}"]
    control = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {name}.txt {vectors}"]
    run(ring_deck(f"* ring transient {name}", vring, start + list(body), control), name)
    return read_table(run_folder() / f"{name}.txt")


def differential_rises(table, stage="3"):
    return measure.crossings(table["time"], table[f"v(xring.p{stage})"] - table[f"v(xring.n{stage})"],
                             0.0, "rise")


def ring_frequency(name, vring, period_guess, cycles=FREQUENCY_CYCLES):
    table = ring_transient(name, vring, cycles, period_guess, steps=FREQUENCY_STEPS)
    rises = differential_rises(table)
    rises = rises[rises > FREQUENCY_SKIP * period_guess]
    if rises.size < 6:
        raise SimulationError(f"{name}: the ring ran {rises.size} settled cycles at vring {vring:.3f} V")
    freq = (rises.size - 1) / (rises[-1] - rises[0])
    print(f"  vring {vring:.4f} V: {freq / 1e6:.2f} MHz", flush=True)
    return freq


def tune_ring(target, label, points):
    """Held vring that runs the ring at the target, and the gain there.
    points holds the frequency of every vring run so far."""
    period = 1 / target
    for vring in VRING_GUESSES:
        if vring not in points:
            points[vring] = ring_frequency(f"ring_{label}_{len(points)}", vring, period, GUESS_CYCLES)

    # secant on frequency against vring
    for _ in range(4):
        ordered = sorted(points.items(), key=lambda item: abs(item[1] - target))[:2]
        (v1, f1), (v2, f2) = ordered
        if f1 == f2:
            raise SimulationError("ring frequency does not change with vring")
        vring = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
        if not 0.5 < vring < supply():
            raise SimulationError(f"{target / 1e6:.0f} MHz needs vring {vring:.3f} V, outside the supply")
        points[vring] = ring_frequency(f"ring_{label}_{len(points)}", vring, period)
        if abs(points[vring] / target - 1) < FREQUENCY_TOLERANCE:
            break
    else:
        raise SimulationError(f"vring for {target / 1e6:.0f} MHz not found in 4 steps")

    # gain from a symmetric step
    upper = ring_frequency(f"ring_{label}_up", vring + GAIN_STEP, period)
    lower = ring_frequency(f"ring_{label}_down", vring - GAIN_STEP, period)
    points[vring + GAIN_STEP], points[vring - GAIN_STEP] = upper, lower
    gain = (upper - lower) / (2 * GAIN_STEP)
    return vring, points[vring], gain


def kick_source(times):
    """Triangular charge kicks into the kicked node."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for kick in times:
        points += [f"{kick - KICK_WIDTH / 2:.6e} 0", f"{kick:.6e} {peak:.6e}", f"{kick + KICK_WIDTH / 2:.6e} 0"]
    return f"ikick 0 xring.{KICKED} pwl(" + " ".join(points) + ")"


def ring_sensitivity(label, vring, freq):
    """Kicks at spread phases of successive cycles; the sensitivity of the
    kicked node against phase, and the node voltages of one unkicked cycle."""
    period = 1 / freq

    # Spread the kick phases evenly but out of order, so a slow drift of the
    # ring's phase can't alias into the shape of the sensitivity.
    order = (np.arange(KICKS) * 13) % KICKS
    phases = (order + 0.5) / KICKS
    cycle = START_CYCLES + CYCLES_BETWEEN_KICKS * np.arange(KICKS)
    kicks = (cycle + phases) * period
    # stop once the last kick's settled crossings are in, with a cycle to spare
    cycles = START_CYCLES + CYCLES_BETWEEN_KICKS * (KICKS - 1) + KICK_SETTLE + KICK_WINDOW + 2
    name = f"isf_{label}"
    table = ring_transient(name, vring, cycles, period, [kick_source(kicks)], extra=OUTBUF_CLAMPS)

    # measure the step of phase after each kick
    rises = differential_rises(table)
    shifts = phasenoise.kick_shifts(rises, kicks, KICK_SETTLE, KICK_WINDOW)
    reference = measure.crossings(table["time"], table[f"v(xring.{KICKED})"], vring / 2, "rise")
    measured_period = (rises[START_CYCLES - 1] - rises[4]) / (START_CYCLES - 5)
    kick_phase = phasenoise.kick_phases(kicks, reference, measured_period)
    grid, h = phasenoise.sensitivity(kick_phase, shifts, KICK_CHARGE)

    # take the node voltages over one cycle before the first kick
    start = reference[(reference > 6 * period) & (reference < kicks[0] - 2 * period)][0]
    points = start + measured_period * np.arange(BIAS_POINTS) / BIAS_POINTS
    voltages = {node: np.interp(points, table["time"], table[f"v(xring.{node})"]) for node in RING_NODES}
    window = (table["time"] > start) & (table["time"] < kicks[0] - period)
    unkicked = {key: values[window] for key, values in table.items()}
    return grid, h, voltages, measured_period, unkicked


def device_noise(table):
    try:
        return phasenoise.device_noise(table)
    except ValueError as error:
        raise SimulationError(str(error)) from error


def noise_control(name, output, source):
    return [f"noise v({output}) {source} {NOISE_SWEEP} 1",
            "setplot noise1",
            f"wrdata {name}.txt all"]


def ring_noise(label, vring, voltages):
    """Device noise into the kicked node at each bias point, every ring node
    held at its transient voltage."""
    body = [f"vclamp_{node} xring.{node} 0 {voltages[node][0]:.6f}" for node in RING_NODES]
    body += [f"hsense sense 0 vclamp_{KICKED} 1", "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]

    # Each noise analysis adds two plots, the spectra in the first. Every
    # point's plots are destroyed once written, so the next point's spectra
    # are in plot noise1 again: kept, the 64 plots held 4.4 GB at the end of
    # the deck, and with them gone it holds 0.5 GB and writes the same
    # tables byte for byte (doc/notes/model-bench-cost.md).
    control = []
    for index in range(BIAS_POINTS):
        control += [f"alter vclamp_{node} dc={voltages[node][index]:.6f}" for node in RING_NODES]
        control += [f"noise v(sense) vnoise_in {NOISE_SWEEP} 1", "setplot noise1",
                    f"wrdata noise_{label}_{index:02d}.txt all", "destroy all"]
    run(ring_deck(f"* ring noise at {BIAS_POINTS} bias points", vring, body, control), f"noise_{label}")

    white, flicker, freq = {}, {}, None
    for index in range(BIAS_POINTS):
        table = read_table(run_folder() / f"noise_{label}_{index:02d}.txt")
        point_white, point_flicker = device_noise(table)
        if freq is not None and not np.allclose(freq, table["frequency"]):
            raise SimulationError(f"bias point {index} has another frequency grid")
        freq = table["frequency"]
        for key in point_white:
            white.setdefault(key, np.zeros((BIAS_POINTS, freq.size)))[index] = point_white[key]
            flicker.setdefault(key, np.zeros((BIAS_POINTS, freq.size)))[index] = point_flicker[key]

    # keep the devices on the node
    keys = [key for key in white if np.any(white[key] > 0) or np.any(flicker[key] > 0)]
    white = np.array([np.mean(white[key], axis=1) for key in keys])
    flicker = np.array([flicker[key] for key in keys])
    return freq, keys, white, flicker


def clamp_lines(nets, values):
    return [f"vclamp{index} {net} 0 {values[net]:.6f}" for index, net in enumerate(nets)]


def node_noise(name, deck_of, nets, values, sensed):
    """Noise current into one held node with the other nets held too, and
    the current that holds it."""
    body = clamp_lines(nets, values)
    index = nets.index(sensed)
    body += [f"hsense sense 0 vclamp{index} 1", "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
    control = ["op", f"let drive = i(vclamp{index})", "print drive"] + noise_control(name, "sense", "vnoise_in")
    log = run(deck_of(f"* node noise {name}", body, control), name)
    drive = measures(log, ["drive"])["drive"]
    table = read_table(run_folder() / f"{name}.txt")
    white, flicker = device_noise(table)
    return table["frequency"], abs(drive), sum(white.values()), sum(flicker.values())


def edge_path_noise(label, table, path, nets, deck_of, levels, rate, first):
    """Timing noise (s^2/Hz) of the last edge of a path from the noise at
    each of its driven nodes while it switches."""
    total, freq = None, None
    when = first
    for node, rail in path:
        level = levels[rail] / 2
        value = table[f"v({node})"]
        edges = np.concatenate([measure.crossings(table["time"], value, level, edge) for edge in ("rise", "fall")])
        edges = np.sort(edges[edges > when])
        if edges.size == 0:
            raise SimulationError(f"{label}: {node} does not cross {level:.3f} V after {when * 1e9:.3f} ns")
        when = edges[0]

        # slope and node voltages at the crossing
        slope = abs(np.interp(when, table["time"], np.gradient(value, table["time"])))
        window = level / slope
        values = {net: float(np.interp(when, table["time"], table[f"v({net})"])) for net in nets}
        name = f"edge_{label}_{node.replace('.', '_')}"
        freq, drive, white, flicker = node_noise(name, deck_of, nets, values, node)
        psd = phasenoise.edge_timing_psd(freq, float(np.mean(white)), flicker, window, drive, rate)
        print(f"  {node}: crossing {when * 1e9:.4f} ns, slope {slope * 1e-9:.2f} V/ns, "
              f"drive {drive * 1e6:.1f} uA, edge noise {math.sqrt(np.mean(white) / 2 * window) / drive * 1e15:.2f} fs per edge", flush=True)
        total = psd if total is None else total + psd
    return freq, total


def trim_ports():
    """The pulse generator's trim inputs, most significant first, from its netlist."""
    for line in (ROOT / "circuits" / "pulsegen.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "pulsegen"]:
            ports = [word for word in words[2:] if word.startswith("trk_trim")]
            if ports:
                return ports
    raise SimulationError("no trk_trim ports on the pulsegen subcircuit in circuits/pulsegen.sp")


def reference_deck(vring, title, body, control):
    """Reference buffer and pulse generator with their loads."""
    lines = [title,
             f".include {header()}",
             f".include {netlist()}",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             f"vring vring 0 {vring:.5f}",
             "xrefbuf vdd vss ref_in ref_b clk_ctrl refbuf",
             "xpulsegen vdd vss vring ref_b inj_en " + " ".join(trim_ports()) + " inj trk_clk pulsegen",
             "xring " + RING_PORTS + " ring",
             "xtdc vdd vss ref_b pa1 na1 pa2 na2 pa3 na3 pa4 na4 tdc3 tdc2 tdc1 tdc0 tdc",
             "xcounter vdd vss clk_int ref_b count4 count3 count2 count1 count0 counter",
             "cclk_ctrl clk_ctrl 0 12f"]
    lines += wire_loads(WIRED_NETS)
    levels = [("inj_en", 1), ("ring_en", 0), ("clk_int", 0), ("out_en", 0), ("pbo", 0), ("nbo", 0)]
    # hold the trim at mid range
    levels += [(port, int(index == 0)) for index, port in enumerate(trim_ports())]
    for port, level in levels:
        lines += held(port, level)
    lines += body
    lines += [".control"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def reference_noise(label, vring):
    """Timing noise of the injection edge from the reference path."""
    source = (f"vref ref_src 0 pwl(0 0 {REFERENCE_EDGE:.4g} 0 {REFERENCE_EDGE + REFERENCE_RISE:.4g} {{vdd}})",
              "rref ref_src ref_in 50")
    stop = REFERENCE_EDGE + 3e-9
    vectors = " ".join(f"v({net})" for net in REFERENCE_CLAMPS)
    control = [f"tran {REFERENCE_STEP:.3g} {stop:.4g} 0 {REFERENCE_STEP:.3g}", f"wrdata reference_{label}.txt {vectors}"]
    body = list(source) + [".options method=trap", f".save {vectors}"]
    run(reference_deck(vring, "* reference edge", body, control), f"reference_{label}")
    table = read_table(run_folder() / f"reference_{label}.txt")

    def deck_of(title, body, control):
        return reference_deck(vring, title, body, control)

    levels = {"vdd": supply(), "vring": vring}
    return edge_path_noise(label, table, REFERENCE_PATH, REFERENCE_CLAMPS, deck_of, levels, F_REF, REFERENCE_EDGE)


def outbuf_noise(label, vring, table, f_osc):
    """Timing noise of the output edges from phase buffer B and the output buffer."""

    def deck_of(title, body, control):
        return ring_deck(title, vring, body, control)

    nets = OUTBUF_CLAMPS + [f"xring.{node}" for node in RING_NODES]
    levels = {"vdd": supply(), "vring": vring}
    return edge_path_noise(f"out_{label}", table, OUTBUF_PATH, nets, deck_of, levels, f_osc, table["time"][0])


def code_levels(coarse, fine):
    levels = [(coarse >> bit) & 1 for bit in range(COARSE_BITS - 1, -1, -1)]
    levels += [(fine >> bit) & 1 for bit in range(FINE_BITS - 1, -1, -1)]
    return dict(zip(CODE_PORTS, levels))


def supply_deck(title, ring_voltages, body, control, coarse=0, fine=0, ring_on=True):
    """Bias, DAC and regulator with the ring held at one bias point as load."""
    lines = [title,
             f".include {header()}",
             f".include {netlist()}",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             "xbias vdd vss bias_en ring_en vbp bias",
             "xdac vdd vss vbp " + " ".join(CODE_PORTS) + " idac_dac vring dac",
             "vidac idac_dac idac 0",
             "xvreg vdd vss vbp bias_en idac vring vchain vreg",
             "xring " + RING_PORTS + " ring",
             "xtdc vdd vss ref_b pa1 na1 pa2 na2 pa3 na3 pa4 na4 tdc3 tdc2 tdc1 tdc0 tdc",
             "xoutbuf vdd vss vring pbo nbo out_en clk_out clk_int outbuf",
             "cload clk_out 0 100f",
             "ccounter clk_int 0 20f",
             "cbb bb 0 12f"]
    lines += wire_loads(WIRED_NETS + ["vbp"])
    lines += [f"vclampr_{node} xring.{node} 0 {value:.6f}" for node, value in ring_voltages.items()]
    driven = " ".join(body)
    for port, level in (("ring_en", int(ring_on)), ("inj", 0), ("trk_clk", 0), ("ref_b", 0), ("out_en", 1),
                        ("bias_en", 1)):
        if f"v{port} {port}_src" not in driven:
            lines += held(port, level)
    for port, level in code_levels(coarse, fine).items():
        lines += held(port, level)
    lines += body
    lines += [".control"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def set_code(coarse, fine):
    high = supply()
    return [f"alter v{port} dc={high * level:.4f}" for port, level in code_levels(coarse, fine).items()]


def band_vrings(ring_voltages, held_vring):
    """vring at fine codes 0, mid and top of every coarse code. Operating
    points are taken at every third coarse code and the top one, and the
    codes between are interpolated, which is exact to well under a fine step
    while vring is smooth in the coarse code."""
    sampled = list(range(0, 2 ** COARSE_BITS, BAND_SAMPLE))
    if sampled[-1] != 2 ** COARSE_BITS - 1:
        sampled.append(2 ** COARSE_BITS - 1)
    control, names = [], []
    for coarse in sampled:
        for fine in (0, FINE_MID, FINE_TOP):
            control += set_code(coarse, fine) + ["op"]
            for quantity, net in (("vring", "vring"), ("vctl", "idac")):
                name = f"{quantity}_c{coarse}_f{fine}"
                control += [f"let {name} = v({net})", f"print {name}"]
                names.append(name)
    log = run(supply_deck("* ring supply by code", ring_voltages, [], control), "bands")
    values = measures(log, names)

    # The ring's nodes are held at their voltages for the held vring, and
    # below it a node held high feeds vring backwards while the pass device
    # can only source, so vring stops near the held level. vctl is set by
    # the DAC and the replica alone, so a code whose vctl lies below the held
    # vring takes its vctl plus the regulator's offset at the lowest code
    # that reaches the held vring, where the held nodes load vring as the
    # ring does. The codes above keep their own vring.
    def table(quantity):
        return np.array([[values[f"{quantity}_c{coarse}_f{fine}"] for fine in (0, FINE_MID, FINE_TOP)]
                         for coarse in sampled])
    measured, vctl = table("vring"), table("vctl")
    reaching = np.flatnonzero(vctl[:, 1] >= held_vring)
    row = int(reaching[0]) if reaching.size else len(sampled) - 1
    offset = measured[row, 1] - vctl[row, 1]
    vring = np.where(vctl >= held_vring, measured, vctl + offset)
    print(f"regulator offset {offset * 1e3:.2f} mV at coarse {sampled[row]}, "
          f"vring {vring.min():.4f} to {vring.max():.4f} V over the codes", flush=True)
    if np.any(np.diff(vring[:, 1]) <= 0) or np.any(vring[:, 2] <= vring[:, 0]):
        raise SimulationError("vring does not rise with the code")
    every = np.arange(2 ** COARSE_BITS)
    return np.column_stack([np.interp(every, sampled, vring[:, column]) for column in range(3)])


def supply_operating(label, target_vring, ring_voltages, bands):
    """Coarse code whose mid fine code gives the target vring, and vring and
    DAC current at the fine codes around it."""
    coarse = int(np.argmin(np.abs(bands[:, 1] - target_vring)))
    control, names = [], []
    for fine in (0, FINE_MID, FINE_MID + 1, FINE_TOP):
        control += set_code(coarse, fine) + ["op", f"let idac_f{fine} = i(vidac)", f"print idac_f{fine}",
                                             f"let vring_f{fine} = v(vring)", f"print vring_f{fine}"]
        names += [f"idac_f{fine}", f"vring_f{fine}"]
    log = run(supply_deck("* DAC current by fine code", ring_voltages, [], control), f"fine_{label}")
    return coarse, measures(log, names)


def ring_of_vring(points):
    """Ring frequency against vring from the runs so far, interpolated in log."""
    vrings = np.array(sorted(points))
    freqs = np.array([points[v] for v in vrings])
    if np.any(np.diff(freqs) <= 0):
        raise SimulationError("ring frequency does not rise with vring")

    def frequency(vring):
        vring = np.asarray(vring, dtype=float)
        if np.any(vring < vrings[0] - 1e-9) or np.any(vring > vrings[-1] + 1e-9):
            raise SimulationError("a code's vring lies outside the simulated ring runs")
        return np.exp(np.interp(vring, vrings, np.log(freqs)))
    return frequency


def supply_noise(label, ring_voltages, coarse, fine):
    """Noise on vring from the bias, DAC and regulator devices (V^2/Hz)."""
    body = ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
    name = f"supply_noise_{label}"
    control = noise_control(name, "vring", "vnoise_in")
    run(supply_deck("* ring supply noise", ring_voltages, body, control, coarse, fine), name)
    table = read_table(run_folder() / f"{name}.txt")
    white, flicker = device_noise(table)
    kept = [key for key in white if any(block in key for block in SUPPLY_BLOCKS)]
    if not kept:
        raise SimulationError("no bias, DAC or regulator device in the supply noise")
    density = sum(white[key] + flicker[key] for key in kept)
    return table["frequency"], density


def bias_settling(coarse, lsb):
    """Time from bias_en rising until the DAC current stays within one fine
    step of its final value, with the regulator as the DAC's load."""
    edge = f"vbias_en bias_en_src 0 pwl(0 0 {BIAS_START:.4g} 0 {BIAS_START + 200e-12:.4g} {{vdd}})"
    body = [edge, f"rbias_en bias_en_src bias_en {DRIVE_OHMS}", ".options method=trap",
            ".save i(vidac) v(vbp) v(vring)"]

    # Stop at the short time first. The long run, which covers the largest
    # bias_time, follows unless the current settled at least two tails ahead
    # of the short run's tail. Up to the short stop both take the same steps.
    for stop in SETTLE_STOPS:
        name = "settle" if stop == SETTLE_STOPS[0] else f"settle_{stop * 1e6:.0f}us"
        control = [f"tran {SETTLE_STEP:.3g} {stop:.4g} 0 {SETTLE_STEP:.3g}",
                   "let idac = i(vidac)", f"wrdata {name}.txt idac v(vbp) v(vring)"]
        # keep the ring disabled, as in BIAS
        run(supply_deck("* bias settling", {}, body, control, coarse, FINE_MID, ring_on=False), name)
        table = read_table(run_folder() / f"{name}.txt")

        # Average the current over 50 ns, because single steps of the
        # integrator show glitches of a few tens of nanoamperes.
        try:
            settle, final = phasenoise.settling_time(table["time"], table["idac"], lsb, BIAS_START, SETTLE_TAIL,
                                                     SETTLE_STEP, SETTLE_AVERAGE)
        except ValueError as error:
            if stop == SETTLE_STOPS[-1]:
                raise SimulationError(f"DAC current after bias_en: {error}") from error
            print(f"DAC current after bias_en within {stop * 1e6:.0f} us: {error}", flush=True)
            continue
        if stop == SETTLE_STOPS[-1] or BIAS_START + settle <= stop - 3 * SETTLE_TAIL:
            return settle, final
        print(f"DAC current settled {settle * 1e6:.3f} us after bias_en, too near the end of "
              f"{stop * 1e6:.0f} us", flush=True)


def bypass_step(ring_voltages, coarse, lsb):
    """Move of the DAC current, in fine steps, when ring_en rises after BIAS
    and the bypass of the gate line's filter opens: the mean over the last
    BYPASS_WINDOW of the run against the mean over that window before the
    edge, and the largest move in between."""
    edge = f"vring_en ring_en_src 0 pwl(0 0 {BYPASS_EDGE:.4g} 0 {BYPASS_EDGE + 200e-12:.4g} {{vdd}})"
    body = [edge, f"rring_en ring_en_src ring_en {DRIVE_OHMS}", ".options method=trap", ".save i(vidac) v(vbp)"]
    control = [f"tran {SETTLE_STEP:.3g} {BYPASS_STOP:.4g} 0 {SETTLE_STEP:.3g}", "let idac = i(vidac)",
               "wrdata bypass.txt idac v(vbp)"]
    run(supply_deck("* filter bypass opening", ring_voltages, body, control, coarse, FINE_MID), "bypass")
    table = read_table(run_folder() / "bypass.txt")
    return bypass_figures(table["time"], table["idac"], lsb)


def bypass_figures(times, current, lsb):
    """Step of a current over the bypass edge and its largest move after
    the edge, both in fine steps of lsb."""
    if not times[0] < BYPASS_EDGE - BYPASS_WINDOW or not times[-1] >= BYPASS_STOP:
        raise SimulationError(f"the bypass run spans {times[0] * 1e6:.3f} to {times[-1] * 1e6:.3f} us, "
                              f"short of 0 to {BYPASS_STOP * 1e6:.1f} us")
    before = measure.window_mean(times, current, BYPASS_EDGE - BYPASS_WINDOW, BYPASS_EDGE)
    after = measure.window_mean(times, current, BYPASS_STOP - BYPASS_WINDOW, BYPASS_STOP)
    moved = current[times > BYPASS_EDGE] - before
    return (after - before) / lsb, float(moved[np.argmax(np.abs(moved))]) / lsb


def zero_detuning(ring, target, coarse, fine, step):
    """Codes whose free-running frequency on the regulator is within
    SEARCH_TOLERANCE of the target, from a first guess and the nominal fine
    step in Hz, else the closest settled code of SEARCH_RUNS runs. A fine
    code beyond the rails moves the band by the coarse step."""
    runs, steps = {}, []
    last = None
    for _ in range(SEARCH_RUNS):
        repeats = sum(1 for code in runs if code[:2] == (coarse, fine))
        name = f"free_{coarse}_{fine}" + ("_again" if repeats else "") + (f"{repeats}" if repeats > 1 else "")
        frequency, state = ring.settle(coarse, fine, name)
        settled = abs(ring.drift) <= ringdeck.DRIFT_LIMIT
        runs[coarse, fine, repeats] = (frequency, state, settled)
        trusted = settled and last is not None and abs(frequency / last - 1) <= ringdeck.JUMP
        first = last is None
        last = frequency

        # Run the code again while vring still moves, and after the first
        # run, which starts the regulator from a rough guess. A code within
        # reach is kept only from a run that followed one within the jump
        # limit, because a jump leaves the regulator's compensation off its
        # new state. Codes on the way are read once.
        if first or not settled:
            continue
        if abs(frequency / target - 1) <= SEARCH_TOLERANCE:
            if trusted:
                return coarse, fine, frequency, state
            continue

        # step from the local gain of the last two readings, else the nominal one
        steps.append((coarse * ringdeck.COARSE_IN_FINE + fine, frequency))
        gain = secant_gain(steps, step)
        wanted = fine + (target - frequency) / gain
        bands = 0
        if not 0 <= wanted <= FINE_TOP:
            bands = int(round((wanted - FINE_MID) / ringdeck.COARSE_IN_FINE))
        moved = min(max(coarse + bands, 0), 2 ** COARSE_BITS - 1)
        wanted -= (moved - coarse) * ringdeck.COARSE_IN_FINE
        coarse, fine = moved, int(round(min(max(wanted, 0), FINE_TOP)))

    # Keep the closest settled run, because successive runs at one code
    # differ by up to 0.3% while the regulator settles.
    kept = {code: run for code, run in runs.items() if run[2]}
    if not kept:
        raise SimulationError(f"vring still moved by more than {ringdeck.DRIFT_LIMIT * 1e3:.0f} mV "
                              f"in every one of {SEARCH_RUNS} free runs")
    (coarse, fine, _), (frequency, state, _) = min(kept.items(), key=lambda item: abs(item[1][0] - target))
    miss = frequency / target - 1
    print(f"closest of {SEARCH_RUNS} runs: coarse {coarse}, fine {fine}, {miss * 100:+.3f}%", flush=True)

    # Stop when no code comes near, because the curve and the noise would
    # then belong to another ring frequency.
    if abs(miss) > SEARCH_REACH:
        raise SimulationError(f"{target / 1e6:.0f} MHz not reached: the closest code, coarse {coarse} fine {fine}, "
                              f"runs {miss * 100:+.2f}% off")
    return coarse, fine, frequency, state


def secant_gain(steps, nominal):
    """Fine gain in Hz a code from the last reading and the latest one at
    least SECANT_CODES from it, when that slope lies within a factor of
    SECANT_RANGE of the nominal gain, else the nominal gain. steps holds
    (code counted in fine steps, frequency) in the order read."""
    if not steps:
        return nominal
    place, frequency = steps[-1]
    for other, reading in reversed(steps[:-1]):
        if abs(place - other) >= SECANT_CODES:
            gain = (frequency - reading) / (place - other)
            return gain if nominal / SECANT_RANGE < gain < nominal * SECANT_RANGE else nominal
    return nominal


def injection_curve(ratio, coarse, dc, vring, fine_gain):
    """Correction curve and beta of the injection near zero detuning, from
    the injection bench's deck and fit: the ring on the regulator at the
    code that the operating points give, corrected by free-running runs,
    then the injection bench's sweep of the reference against the ring."""
    target = ratio * F_REF
    span = dc[f"vring_f{FINE_TOP}"] - dc["vring_f0"]
    fine = int(round(min(max((vring - dc["vring_f0"]) / span * FINE_TOP, 0), FINE_TOP)))
    ring = ringdeck.Ring(target)
    coarse, fine, frequency, state = zero_detuning(ring, target, coarse, fine, fine_gain * target)
    print(f"ratio {ratio}: injection at coarse {coarse}, fine {fine}, free-running {frequency / 1e6:.3f} MHz",
          flush=True)

    # place the first edge so that the pulse holds the crossing that the loop holds
    first = ringdeck.first_edge_time(injection.timing(coarse, fine, state, f"timing_n{ratio}", target), 0.0,
                                     injection.FIRST_EDGE)
    print(f"ratio {ratio}: first reference edge at {first * 1e9:.4f} ns", flush=True)

    # The reference follows the free ring, as in the injection bench after
    # its probe, so that the search's miss of the target does not move the
    # ring off the null. The probe itself is left out, because the curve
    # needs only that period, and a sweep whose points miss a side of the
    # null is run again at the period that it read with injection on.
    period = ratio / frequency
    for attempt in range(CURVE_ATTEMPTS):
        name = f"curve_n{ratio}" + (f"_{attempt}" if attempt else "")
        positions, corrections, injected, _, width, _ = injection.correction_curve(
            coarse, fine, frequency, state, first, period, name)
        for index in np.argsort(positions):
            print(f"  crossing {positions[index] * 1e12:7.1f} ps after the pulse start: "
                  f"correction {corrections[index] * 1e12:7.1f} ps", flush=True)
        held = ratio / injected
        print(f"ratio {ratio}: reference period {period * 1e9:.5f} ns, the injected ring holds still at"
              f" {held * 1e9:.5f} ns ({(held - period) * 1e12:+.1f} ps a cycle)", flush=True)
        try:
            null, beta, count, shape = curve_shape(positions, corrections)
            break
        except ValueError as error:
            if attempt == CURVE_ATTEMPTS - 1:
                raise SimulationError(f"ratio {ratio}: injection curve after {CURVE_ATTEMPTS} sweeps: {error}") \
                    from error
            period = held
            print(f"ratio {ratio}: {error}; sweeping again at {period * 1e9:.5f} ns", flush=True)
    print(f"ratio {ratio}: null {null * 1e12:.1f} ps after the pulse start ({null / width:.3f} of the pulse),"
          f" beta {beta:.4f} from {count} points within {injection.BETA_SPAN * 1e12:.0f} ps of it", flush=True)
    return beta, shape, null


def curve_shape(positions, corrections):
    """The injection bench's line about the null, and the model's curve
    built on it: null, beta, the points of the line and the curve."""
    null, beta, count = injection.null_line(positions, corrections)
    return null, beta, count, curve.model_curve(positions, corrections, null, beta, injection.BETA_SPAN)


def ring_tuning(ratio, earlier):
    """Held vring that runs the ring at the ratio's frequency. The search
    starts from the ring runs of the ratio before it, whose points it keeps."""
    target = ratio * F_REF
    label = f"n{ratio}"
    points = dict(earlier["points"]) if earlier else {}
    print(f"ratio {ratio}: tuning the ring to {target / 1e6:.0f} MHz on a held vring", flush=True)
    vring, freq, gain = tune_ring(target, label, points)
    print(f"ratio {ratio}: vring {vring:.4f} V, {freq / 1e6:.2f} MHz, gain {gain / 1e6:.1f} MHz/V", flush=True)
    return {"ratio": ratio, "label": label, "vring": vring, "freq": freq, "gain": gain, "points": points}


def ring_kicks(tuning):
    """Sensitivity of the tuned ring from kicks, and its node voltages."""
    ratio = tuning["ratio"]
    print(f"ratio {ratio}: {KICKS} charge kicks of {KICK_CHARGE * 1e15:.2f} fC on {KICKED}", flush=True)
    grid, h, voltages, period, unkicked = ring_sensitivity(tuning["label"], tuning["vring"], tuning["freq"])
    print(f"ratio {ratio}: sensitivity from {h.min() * 1e-3:.3f} to {h.max() * 1e-3:.3f} ps/fC, "
          f"cycle mean {np.mean(h) * 1e-3:.4f} ps/fC", flush=True)
    load = {node: float(values[0]) for node, values in voltages.items()}
    return {"grid": grid, "h": h, "voltages": voltages, "unkicked": unkicked, "load": load}


def band_map(tuning, ring):
    print("vring of every code through the DAC and regulator", flush=True)
    return band_vrings(ring["load"], tuning["vring"])


def operating_point(tuning, ring, bands):
    """Coarse code for the tuned vring, its fine gain and the DAC's fine step."""
    ratio, vring = tuning["ratio"], tuning["vring"]
    coarse, dc = supply_operating(tuning["label"], vring, ring["load"], bands)
    fine_vring = (dc[f"vring_f{FINE_TOP}"] - dc["vring_f0"]) / FINE_TOP
    fine_gain = tuning["gain"] * fine_vring / tuning["freq"]
    lsb = abs(dc[f"idac_f{FINE_MID + 1}"] - dc[f"idac_f{FINE_MID}"])
    print(f"ratio {ratio}: coarse code {coarse}, vring {dc['vring_f0']:.4f} to {dc[f'vring_f{FINE_TOP}']:.4f} V "
          f"over the fine codes, {fine_gain * 100:.4f} % a fine code", flush=True)
    return {"coarse": coarse, "dc": dc, "fine_gain": fine_gain, "lsb": lsb}


def injection_block(tuning, operating):
    ratio = tuning["ratio"]
    print(f"ratio {ratio}: injection curve on the regulated ring", flush=True)
    return injection_curve(ratio, operating["coarse"], operating["dc"], tuning["vring"], operating["fine_gain"])


def ring_device_noise(tuning, ring):
    print(f"ratio {tuning['ratio']}: device noise at {BIAS_POINTS} bias points", flush=True)
    return ring_noise(tuning["label"], tuning["vring"], ring["voltages"])


def supply_and_output(tuning, ring, operating):
    """Noise on vring at the ratio's code, and the output path's edge noise."""
    label = tuning["label"]
    supply_freq, supply_density = supply_noise(label, ring["load"], operating["coarse"], FINE_MID)
    print(f"ratio {tuning['ratio']}: output path edge noise", flush=True)
    out_freq, output = outbuf_noise(label, tuning["vring"], ring["unkicked"], tuning["freq"])
    return supply_freq, supply_density, out_freq, output


def ring_estimate(tuning, ring, operating, injection, device, supply_output, reference):
    """Every noise source of one ratio, with the tracking loop closed."""
    ratio, freq, gain = tuning["ratio"], tuning["freq"], tuning["gain"]
    grid, h = ring["grid"], ring["h"]
    fine_gain, beta = operating["fine_gain"], injection[0]
    offsets, keys, white, flicker = device
    bias_grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    h_grid = phasenoise.periodic_interp(grid, h, bias_grid)
    ring_free = phasenoise.ring_timing_psd(offsets, h_grid, white, flicker, len(RING_NODES))
    supply_freq, supply_density, out_freq, output = supply_output
    supply_free = phasenoise.supply_timing_psd(supply_freq, supply_density, gain, freq)
    ref_freq, ref_psd = reference
    for other in (supply_freq, out_freq, ref_freq):
        if not np.allclose(other, offsets):
            raise SimulationError("noise runs returned different frequency grids")

    # Close the tracking loop on a linear bang-bang gain. The sampler sees the
    # lock's dither as well as the noise, and both lower that gain.
    drift = fine_gain / F_REF
    dither = DITHER_STEPS * drift / (2 * beta)
    error = dither
    for _ in range(LOOP_ITERATIONS):
        loop_gain = phasenoise.bang_bang_gain(drift, KBB_TRACK, error)
        highpass = phasenoise.injection_highpass(offsets, beta, F_REF, loop_gain)
        wander = phasenoise.rms_jitter(offsets, (ring_free + supply_free) * highpass, *BAND)
        error = math.hypot(wander, dither)
    print(f"ratio {ratio}: tracking loop gain {loop_gain:.4f} a cycle, sampler error {error * 1e12:.3f} ps rms "
          f"({dither * 1e12:.3f} ps of it dither)", flush=True)

    sources = {
        "ring": ring_free * highpass,
        "supply": supply_free * highpass,
        "reference": ref_psd * phasenoise.injection_lowpass(offsets, beta, F_REF, loop_gain),
        "outbuf": output,
    }
    return {"ratio": ratio, "vring": tuning["vring"], "freq": freq, "gain": gain, "beta": beta,
            "coarse": operating["coarse"], "fine_gain": fine_gain, "lsb": operating["lsb"],
            "correction": injection[1], "null": injection[2], "offsets": offsets, "sources": sources,
            "ring_free": ring_free, "supply_free": supply_free, "isf": (grid, h), "loop_gain": loop_gain,
            "cycle_noise": cycle_noise(offsets, ring_free + supply_free)}


def cycle_noise(offsets, free):
    """rms of the free-running ring's timing step over one reference cycle,
    from its noise in the band."""
    step = 4 * np.sin(np.pi * offsets / F_REF) ** 2
    return phasenoise.rms_jitter(offsets, free * step, *BAND)


def write_spectra(estimate):
    """Timing noise by source, for the phase noise plot."""
    names = ["ring_free", "supply_free"] + list(estimate["sources"])
    columns = [estimate["offsets"]] + [estimate[name] for name in names[:2]] + list(estimate["sources"].values())
    path = run_folder() / f"spectra_n{estimate['ratio']}.csv"
    head = (f"corner {corner()}, ratio {estimate['ratio']}, f_osc {estimate['freq']:.6e} Hz, "
            f"beta {estimate['beta']}, tracking loop gain {estimate['loop_gain']:.5f}; "
            "timing noise in s^2/Hz, an estimate from simulated sensitivities and device noise\n"
            + ",".join(["offset_hz"] + names))
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=head, fmt="%.6e")


def model_parameters(points, bands, cycle_rms, correction):
    """The edge-by-edge model's parameters at this corner."""
    from model.parameters import Parameters

    frequency = ring_of_vring(points)
    table = [(float(frequency(low)), float(frequency(high))) for low, _, high in bands]
    return Parameters(f_min_hz=table[0][0], f_max_hz=table[-1][1], bands=table,
                      noise_rms=cycle_rms, seed=1, correction=correction,
                      temperature_nominal=float(os.environ.get("SIGNOFF_TEMP", "27")))


def lock_time(parameters, ratio, settle):
    """Reset to LOCKED with out_en through the logic, BIAS set to the measured
    settling; the time is None when the run never locks."""
    from model import cosim

    bias_time = math.ceil(settle * F_REF / BIAS_UNIT)
    if bias_time > BIAS_TIME_MAX:
        raise SimulationError(f"a settling of {settle * 1e6:.2f} us needs bias_time {bias_time}, "
                              f"above its largest value {BIAS_TIME_MAX}")
    writes = [(1, WINDOW_ADDRESS, (bias_time << 8) | WINDOW_RESET), (2, RATIO_ADDRESS, ratio)]
    folder = run_folder() / f"lock_n{ratio}"
    rows = cosim.run(parameters, LOCK_CYCLES, cosim.Start(), cosim.Events(writes=writes), folder)
    if len(rows) < LOCK_CYCLES // 2:
        raise SimulationError(f"the model ran {len(rows)} of {LOCK_CYCLES} cycles, see {folder}")
    return cosim.lock_time(rows), bias_time


def settling(operating):
    print("bias settling from bias_en", flush=True)
    return bias_settling(operating["coarse"], operating["lsb"])


def bypass(ring, operating):
    print("DAC current as the filter's bypass opens", flush=True)
    return bypass_step(ring["load"], operating["coarse"], operating["lsb"])


def range_ends(tuning, bands):
    """Ring runs at the vring of the lowest and highest code, where the runs
    so far don't reach them; returns every ring run."""
    points = dict(tuning["points"])
    for vring in (bands.min(), bands.max()):
        if not min(points) <= vring <= max(points):
            points[vring] = ring_frequency(f"ring_end_{len(points)}", vring, 1 / (RATIOS[-1] * F_REF))
    return points


def main():
    began = cpu_seconds()
    print(f"model bench, corner {corner()}, vdd {supply()} V", flush=True)
    print("Random jitter here is an estimate from simulated sensitivities and device noise, "
          "not a measured jitter.", flush=True)

    # Queue the decks on the workers, each of which runs one ngspice process
    # at a time, and print their lines in the order of a sequential run. The
    # ratios share their ring runs and the first ratio's band map, so the
    # queue order keeps every task behind the ones it waits for.
    first, last = RATIOS[0], RATIOS[-1]
    estimates = []
    with Tasks(WORKERS) as tasks:
        earlier = tasks.submit(f"tune {first}", ring_tuning, first, None)
        tasks.submit("reference", reference_noise, "ref", VRING_GUESSES[0])
        for ratio in RATIOS[1:]:
            earlier = tasks.submit(f"tune {ratio}", ring_tuning, ratio, earlier)
        for ratio in RATIOS:
            tasks.submit(f"kicks {ratio}", ring_kicks, tasks.futures[f"tune {ratio}"])
        # The first ratio's device noise waits for nothing that the band map
        # does not, so it keeps the other worker busy while the map runs.
        tasks.submit("bands", band_map, tasks.futures[f"tune {first}"], tasks.futures[f"kicks {first}"])
        tasks.submit(f"device noise {first}", ring_device_noise, tasks.futures[f"tune {first}"],
                     tasks.futures[f"kicks {first}"])
        for ratio in RATIOS:
            tuning, kicks = tasks.futures[f"tune {ratio}"], tasks.futures[f"kicks {ratio}"]
            operating = tasks.submit(f"operating {ratio}", operating_point, tuning, kicks, tasks.futures["bands"])
            tasks.submit(f"injection {ratio}", injection_block, tuning, operating)
        for ratio in RATIOS:
            tuning, kicks = tasks.futures[f"tune {ratio}"], tasks.futures[f"kicks {ratio}"]
            if ratio != first:
                tasks.submit(f"device noise {ratio}", ring_device_noise, tuning, kicks)
            tasks.submit(f"outputs {ratio}", supply_and_output, tuning, kicks, tasks.futures[f"operating {ratio}"])
        tasks.submit("settling", settling, tasks.futures[f"operating {last}"])
        tasks.submit("bypass", bypass, tasks.futures[f"kicks {last}"], tasks.futures[f"operating {last}"])
        tasks.submit("range ends", range_ends, tasks.futures[f"tune {last}"], tasks.futures["bands"])

        # reference path, shared by the ratios
        print("reference path edge noise", flush=True)
        reference = tasks.report("reference")
        for ratio in RATIOS:
            tuning = tasks.report(f"tune {ratio}")
            kicks = tasks.report(f"kicks {ratio}")
            device = tasks.report(f"device noise {ratio}")
            if ratio == first:
                tasks.report("bands")
            operating = tasks.report(f"operating {ratio}")
            injection = tasks.report(f"injection {ratio}")
            supply_output = tasks.report(f"outputs {ratio}")
            estimates.append(ring_estimate(tuning, kicks, operating, injection, device, supply_output, reference))
            print(f"cpu {cpu_seconds() - began:.1f} s", flush=True)

        worst = 0.0
        for estimate in estimates:
            ratio, offsets = estimate["ratio"], estimate["offsets"]
            for source, psd in estimate["sources"].items():
                print(f"rj_{source}_n{ratio}_ps = {phasenoise.rms_jitter(offsets, psd, *BAND) * 1e12:.4f}")
            print(f"rj_ring_free_n{ratio}_ps = {phasenoise.rms_jitter(offsets, estimate['ring_free'], *BAND) * 1e12:.4f}")
            print(f"fine_gain_n{ratio}_pct = {estimate['fine_gain'] * 100:.5f}")
            print(f"ring_gain_n{ratio}_mhz_per_v = {estimate['gain'] / 1e6:.2f}")
            print(f"tracking_loop_gain_n{ratio} = {estimate['loop_gain']:.5f}")
            write_spectra(estimate)
            rj = phasenoise.rms_jitter(offsets, sum(estimate["sources"].values()), *BAND)
            print(f"rj_n{ratio}_ps = {rj * 1e12:.4f}")
            print(f"beta_n{ratio} = {estimate['beta']:.4f}")
            print(f"null_n{ratio}_ps = {estimate['null'] * 1e12:.2f}")
            worst = max(worst, rj)
        beta_used = min(estimate["beta"] for estimate in estimates)
        print(f"beta_used = {beta_used:.4f}")
        print(f"beta_used is the lower of beta_n{first} and beta_n{last}, from the injection curves "
              f"run in this bench at corner {corner()}; each ratio's estimate uses its own beta", flush=True)
        print(f"rj_ps = {worst * 1e12:.4f}", flush=True)

        # bias settling at the highest ratio's code
        settle, final = tasks.report("settling")
        print(f"bias_settle_us = {settle * 1e6:.4f}", flush=True)
        step, largest = tasks.report("bypass")
        print(f"bypass_step_lsb = {step:.3f}", flush=True)
        print(f"bypass_largest_lsb = {largest:.3f}", flush=True)

        # ring frequency at the ends of the range, for the model's bands
        points = tasks.report("range ends")
        bands = tasks.futures["bands"].result()

    # run the logic against the model from reset
    worst_lock, unlocked = 0.0, []
    cycle_rms = max(estimate["cycle_noise"] for estimate in estimates)
    for ratio in LOCK_RATIOS:
        # Take the curve of the nearest measured ratio, and the weaker one between two.
        nearest = min(estimates, key=lambda estimate: (abs(estimate["ratio"] - ratio), estimate["beta"]))
        parameters = model_parameters(points, bands, cycle_rms, nearest["correction"])
        print(f"ratio {ratio}: model from reset, {parameters.f_min_hz / 1e6:.1f} to {parameters.f_max_hz / 1e6:.1f} MHz, "
              f"{cycle_rms * 1e12:.3f} ps rms a reference cycle, injection curve of N = {nearest['ratio']} "
              f"(beta {parameters.beta:.4f})", flush=True)
        time_to_lock, bias_time = lock_time(parameters, ratio, settle)
        print(f"bias_time_n{ratio} = {bias_time}", flush=True)
        if time_to_lock is None:
            print(f"ratio {ratio}: no lock within {LOCK_CYCLES} reference cycles", flush=True)
            unlocked.append(ratio)
            continue
        print(f"lock_time_n{ratio}_us = {time_to_lock * 1e6:.4f}")
        worst_lock = max(worst_lock, time_to_lock)

    # Leave lock_time_us out when a ratio never locks, so its row fails as not measured.
    print(f"unlocked_ratios = {len(unlocked)}")
    if not unlocked:
        print(f"lock_time_us = {worst_lock * 1e6:.4f}")
    print(f"cpu_minutes = {(cpu_seconds() - began) / 60:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
