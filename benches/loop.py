"""Closed loop on transistors, co-simulated with the logic."""

import os
import sys
from pathlib import Path

import numpy as np

from benches.behavioural.cosim import OUTPUTS, TRACK, Preset, logic_lines, read_trace
from ilcm import measure
from ilcm.spice import SimulationError, header, netlist, read_table, run, run_folder, supply

ROOT = Path(__file__).resolve().parents[1]

F_REF = 50e6
T_REF = 1 / F_REF
CYCLES = 40
FIRST_JUDGED = 31
START_ERROR = 100e-12
FINE_OFFSET = 8
SETTLE = 12e-9
FREE_SETTLE = 5e-9
POINTS_PER_CYCLE = 60
# nominal coarse step in fine codes, for the first estimate of the fine gain
COARSE_IN_FINE = 80
TRIM_MID = 8

CODE_PORTS = (
    [f"coarse{bit}" for bit in range(5, -1, -1)]
    + [f"fine{bit}" for bit in range(6, -1, -1)]
    + [f"trk_trim{bit}" for bit in range(3, -1, -1)]
    + ["bias_en", "ring_en", "inj_en", "out_en"]
)
SENSE_PORTS = [f"tdc{bit}" for bit in range(3, -1, -1)] + [f"count{bit}" for bit in range(4, -1, -1)] + ["bb"]
TOP_PORTS = ["vdd", "vss", "ref_in", "clk_out", "clk_ctrl"] + CODE_PORTS + SENSE_PORTS


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def code_levels(coarse, fine, trim, inj_en):
    levels = bits(coarse, 6) + bits(fine, 7) + bits(trim, 4) + [1, 1, inj_en, 1]
    return dict(zip(CODE_PORTS, levels))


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


def reference_source(first_edge, cycles):
    """50 MHz reference with 200 ps edges through a 50 ohm source."""
    width = T_REF / 2 - 200e-12
    return (
        f"vref ref_src 0 pulse(0 {{vdd}} {first_edge:.6e} 200p 200p {width:.6e} {T_REF:.6e} {cycles + 1})\n"
        "rref ref_src ref_in 50\n"
    )


def fixed_codes(levels):
    """Code and enable inputs held by sources through 200 ohms."""
    lines = ["* fixed codes"]
    for port, level in levels.items():
        value = "{vdd}" if level else "0"
        lines.append(f"vcode_{port} src_{port} 0 {value}")
        lines.append(f"rcode_{port} src_{port} {port} 200")
    return "\n".join(lines) + "\n"


def ring_kick(prefix, vring):
    """Start the ring from one side.

    The regulator holds vring whether the ring runs or not, so vring is left
    to the operating point. Forcing it there would upset the regulator's
    integrator for a few hundred nanoseconds.
    """
    return f".ic v({prefix}xring.p1)=0 v({prefix}xring.n1)={{vdd}}\n"


def transient(stop, step_max, vectors, name):
    return "\n".join([
        ".options method=trap klu",
        ".control",
        f"tran 1p {stop:.6e} 0 {step_max:.3e}",
        "rusage all",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n"


def wire_loads():
    """The top level's wire loads on the nets that the free-running deck keeps.

    The phase buffers run from vring, so every femtofarad on their outputs
    takes current from the ring and lowers its frequency.
    """
    kept = {"vring", "vbp", "pbo", "nbo", "clk_int", "ref_b", "inj", "trk_clk"}
    kept |= {f"{side}a{stage}" for side in "pn" for stage in range(1, 5)}
    lines = []
    for line in (ROOT / "circuits" / "ilcm_analog.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("cw_") and words[1] in kept:
            lines.append(line)
    if len(lines) != len(kept):
        raise SimulationError(f"found {len(lines)} wire loads for {len(kept)} nets in ilcm_analog.sp")
    return "\n".join(lines)


def free_run(coarse, fine, name, vring_guess):
    """Free-running frequency and ring supply at one code.

    Only the bias, DAC and ring run here, with the TDC and output buffer as
    their loads. The counter and reference path sit behind buffers and do not
    move the ring's frequency, and leaving them out makes each point about
    twice as cheap.
    """
    stop = 20e-9
    levels = code_levels(coarse, fine, TRIM_MID, 0)
    deck = "\n".join([
        f"free run {name}",
        models(),
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "xbias vdd vss bias_en vbp bias",
        "xdac vdd vss vbp " + " ".join(CODE_PORTS[:13]) + " idac vring dac",
        "xvreg vdd vss vbp bias_en idac vring vreg",
        "xring vdd vss vring ring_en inj trk_clk bb pa1 na1 pa2 na2 pa3 na3 pa4 na4 pbo nbo ring",
        "xtdc vdd vss ref_b pa1 na1 pa2 na2 pa3 na3 pa4 na4 tdc3 tdc2 tdc1 tdc0 tdc",
        "xoutbuf vdd vss vring pbo nbo out_en clk_out clk_int outbuf",
        "cload clk_out 0 100f",
        "ccounter clk_int 0 20f",
        wire_loads(),
        "vref ref_b 0 0",
        "vinj inj 0 0",
        "vtrk trk_clk 0 0",
        "",
    ]) + "\n"
    deck += fixed_codes({port: level for port, level in levels.items() if port != "inj_en"})
    deck += ring_kick("", vring_guess)
    deck += transient(stop, 20e-12, ["v(clk_out)", "v(vring)"], name)
    run(deck, name)
    table = read_table(run_folder() / f"{name}.txt")
    frequency = measure.frequency(table["time"], table["v(clk_out)"], supply() / 2, start=FREE_SETTLE)
    vring = measure.window_mean(table["time"], table["v(vring)"], FREE_SETTLE, stop)
    print(f"coarse {coarse:2d} fine {fine:3d}: {frequency / 1e6:9.3f} MHz, vring {vring:.3f} V", flush=True)
    return frequency, vring


def find_zero_detuning(target):
    """Band and fine code whose free-running frequency is nearest the target.

    Bands are bracketed by false position on their mid fine code, then the
    fine code follows from the local fine gain.
    """
    guess = 0.65 * supply()
    measured = {}

    def at(coarse, fine=64):
        if (coarse, fine) not in measured:
            measured[coarse, fine] = free_run(coarse, fine, f"free_{coarse}_{fine}", guess)
        return measured[coarse, fine][0]

    low, high = 0, 63
    if at(low) > target or at(high) < target:
        raise SimulationError(f"{target / 1e6:.0f} MHz lies outside bands 0 to 63 at fine code 64")
    while high - low > 1:
        estimate = low + (target - at(low)) / (at(high) - at(low)) * (high - low)
        middle = min(max(int(round(estimate)), low + 1), high - 1)
        if at(middle) <= target:
            low = middle
        else:
            high = middle
    band = low if target - at(low) <= at(high) - target else high
    slope = (at(high) - at(low)) / COARSE_IN_FINE

    fine = 64
    for attempt in range(3):
        estimate = int(round(fine + (target - at(band, fine)) / slope))
        estimate = min(max(estimate, 0), 127)
        if estimate == fine:
            break
        slope = (at(band, estimate) - at(band, fine)) / (estimate - fine) or slope
        fine = estimate
    frequency, vring = measured[band, fine]
    return band, fine, frequency, slope, vring


def injection_timing(coarse, fine, vring):
    """Ring crossings of stage 1 and the delay from the reference to the pulse centre."""
    probe_edge = SETTLE + 4e-9
    stop = probe_edge + 1.5e-9
    deck = deck_head("injection timing")
    deck += reference_source(probe_edge, 0)
    deck += fixed_codes(code_levels(coarse, fine, TRIM_MID, 1))
    deck += "".join(f"cgate_{port} {port} 0 2f\n" for port in SENSE_PORTS + ["clk_ctrl"])
    deck += ring_kick("xana.", vring)
    deck += transient(stop, 10e-12, ["v(ref_in)", "v(xana.inj)", "v(xana.xring.p1)", "v(xana.xring.n1)"], "timing")
    run(deck, "timing")
    table = read_table(run_folder() / "timing.txt")
    time = table["time"]
    level = supply() / 2
    reference = measure.crossings(time, table["v(ref_in)"], level, "rise")
    pulse_rise = measure.crossings(time, table["v(xana.inj)"], level, "rise")
    pulse_fall = measure.crossings(time, table["v(xana.inj)"], level, "fall")
    if len(reference) != 1 or len(pulse_rise) != 1 or len(pulse_fall) != 1:
        raise SimulationError("expected one reference edge and one injection pulse in the timing run")
    centre = (pulse_rise[0] + pulse_fall[0]) / 2
    difference = table["v(xana.xring.p1)"] - table["v(xana.xring.n1)"]
    ring = measure.crossings(time, difference, 0.0, "rise")
    ring = ring[(ring > SETTLE / 2) & (ring < probe_edge)]
    if len(ring) < 4:
        raise SimulationError("the ring did not oscillate before the probe edge")
    period = float(np.mean(np.diff(ring)))
    print(f"injection pulse = {(pulse_fall[0] - pulse_rise[0]) * 1e12:.1f} ps wide,"
          f" centre {(centre - reference[0]) * 1e12:.1f} ps after ref_in", flush=True)
    return ring[-1], period, centre - reference[0], reference[0] - probe_edge


def closed_loop(ratio, coarse, fine, vring, timing):
    """Whole deck in tracking, fine code off and the reference late by the start error."""
    last_crossing, period, pulse_delay, source_delay = timing
    wanted = SETTLE + 2e-9
    crossing = last_crossing + np.ceil((wanted - last_crossing) / period) * period
    first_edge = crossing + START_ERROR - pulse_delay - source_delay
    stop = first_edge + CYCLES * T_REF + 2e-9

    preset = Preset(ratio=ratio, coarse=coarse, fine=fine, trim=TRIM_MID, mode=TRACK, skip=2)
    nodes = {bit: f"drive_{bit}" for bit in OUTPUTS}
    nodes["rst_n"] = "reset_n"

    deck = deck_head(f"closed loop, ratio {ratio}")
    deck += reference_source(first_edge, CYCLES)
    deck += "vreset reset_n 0 {vdd}\n"
    deck += logic_lines(preset, vdd=supply(), nodes=nodes)
    deck += "* logic outputs through their source impedance, logic input gates\n"
    for bit in OUTPUTS:
        deck += f"rdrive_{bit} drive_{bit} {bit} 200\n"
    for port in SENSE_PORTS + ["clk_ctrl"]:
        deck += f"cgate_{port} {port} 0 2f\n"
    deck += ring_kick("xana.", vring)
    step_max = 1 / (ratio * F_REF) / POINTS_PER_CYCLE
    deck += transient(stop, step_max, ["v(ref_in)", "v(clk_out)", "i(vsupply)"], "loop")
    log = run(deck, "loop")
    return log, stop


def simulation_cost(log):
    """Accepted time points and transient analysis time from ngspice's rusage."""
    found = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        found[name.strip()] = value.strip()
    try:
        return int(found["Accepted timepoints"]), float(found["Transient analysis time"])
    except (KeyError, ValueError) as exc:
        raise SimulationError("ngspice printed no usage figures") from exc


def main():
    ratio = int(round(float(os.environ.get("SIGNOFF_RATIO", "16"))))
    target = ratio * F_REF
    print(f"ratio {ratio}, target {target / 1e6:.0f} MHz, corner {os.environ.get('SIGNOFF_CORNER')}", flush=True)

    band, fine_zero, frequency, slope, vring = find_zero_detuning(target)
    fine_start = fine_zero + FINE_OFFSET
    print(f"zero detuning: coarse {band}, fine {fine_zero}, {frequency / 1e6:.3f} MHz", flush=True)
    print(f"loop start: fine {fine_start}, reference {START_ERROR * 1e12:.0f} ps late", flush=True)

    timing = injection_timing(band, fine_start, vring)
    log, stop = closed_loop(ratio, band, fine_start, vring, timing)

    table = read_table(run_folder() / "loop.txt")
    level = supply() / 2
    reference = measure.crossings(table["time"], table["v(ref_in)"], level, "rise")
    output = measure.crossings(table["time"], table["v(clk_out)"], level, "rise")
    if len(reference) < CYCLES + 1:
        raise SimulationError(f"{len(reference)} reference edges, expected {CYCLES + 1}")
    reference = reference[: CYCLES + 1]
    start, end = reference[FIRST_JUDGED - 1], reference[CYCLES]
    output_period = T_REF / ratio

    locked = measure.locked_cycles(reference, output, ratio, output_period / 8)
    power = measure.average_power(table["time"], table["i(vsupply)"], supply(), start, end)

    # An unlocked output has no grid of edges and no carrier to refer a spur
    # to, so those figures are left out, and their rows fail as not measured.
    judged = output[(output >= start) & (output < end)]
    figures = {}
    try:
        figures["edge_dev_pp_ps"] = f"{measure.edge_deviation_pp(judged, output_period) * 1e12:.2f}"
    except ValueError as error:
        print(f"edge deviation not measured: {error}")
    try:
        figures["spur_dbc"] = f"{measure.spur_dbc(table['time'], table['v(clk_out)'], F_REF, target, start, end):.2f}"
    except ValueError as error:
        print(f"spur not measured: {error}")

    trace = read_trace(log)
    if len(trace) < CYCLES:
        raise SimulationError(f"the logic traced {len(trace)} cycles, expected {CYCLES}")
    print("cycle  fine  integrator  bb  slot")
    for row in trace[:CYCLES]:
        print(f"{row['cycle']:5d} {row['fine']:5d} {row['integrator']:11d} {row['bb']:3d} {row['slot']:5d}")
    slots = sorted({row["slot"] for row in trace[FIRST_JUDGED - 1:CYCLES]})
    print(f"tdc slots in lock: {slots}")

    points, seconds = simulation_cost(log)
    print(f"points_per_ring_cycle = {points / (stop * target):.1f}")
    print(f"ms_per_point = {seconds / points * 1e3:.3f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")

    print(f"fine_zero = {fine_zero}")
    print(f"trim = {TRIM_MID}")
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
