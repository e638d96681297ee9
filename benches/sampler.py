"""Tracking sampler at the lowest ring supply."""

import sys
from pathlib import Path

import numpy as np

from ilcm import measure
from ilcm.spice import (SimulationError, corner, cpu_minutes, header, measures, netlist, read_table,
                        run, run_folder, supply)

CODE_PORTS = [f"coarse{bit}" for bit in range(5, -1, -1)] + [f"fine{bit}" for bit in range(6, -1, -1)]
PHASES = ["pa1", "na1", "pa2", "na2", "pa3", "na3", "pa4", "na4"]
DRIVE_OHMS = 1000

# Ring at codes 0,0. The run stops just past its window for a ring of
# FIRST_MHZ, the fast corner's lowest frequency less a margin, and runs again
# for LOWEST_MHZ if the ring was slower. The stop moves no step before it.
START = 60e-9
CYCLES = 24
FIRST_MHZ = 400
PAST = 1.2
LOWEST_MHZ = 300
HIGHEST_MHZ = 1400
STEPS_PER_CYCLE = 50

# sampler cases
INPUT_MV = 2.0
COMMON_MODES = [0.4, 0.6]
PRIME_MV = 50.0
CLOCK_PERIOD = 10e-9
CLOCK_EDGE = 100e-12
CLOCK_OHMS = 200
CLOCK_DELAY = 1e-9
STEP = 2e-12
RESOLVE_LIMIT = 4e-9
WIRE_FF = 3.0
PHASE_BUFFER = Path("circuits/phasebuf.sp").resolve()


def drive(port, level):
    """A logic level behind a source resistance."""
    return [f"V{port} {port}_src 0 {{{level}*vdd}}", f"R{port} {port}_src {port} {DRIVE_OHMS}"]


class ShortRun(SimulationError):
    """A ring run that ended before its window did."""


def ring_deck(stop):
    step = 1 / (HIGHEST_MHZ * 1e6 * STEPS_PER_CYCLE)
    lines = ["* ring through the DAC and the regulator at codes 0,0",
             f".include {header()}",
             f".include {netlist()}",
             ".options method=trap",
             "Vdd vdd 0 {vdd}",
             "Xbias vdd 0 bias_en ring_en vbp bias",
             "Xdac vdd 0 vbp " + " ".join(CODE_PORTS) + " idac vring dac",
             "Xvreg vdd 0 vbp bias_en idac vring vchain vreg",
             "Xring vdd 0 vring ring_en inj trk_clk bb " + " ".join(PHASES) + " pbo nbo ring"]
    lines += drive("bias_en", 1) + drive("ring_en", 1) + drive("inj", 0) + drive("trk_clk", 0)
    for port in CODE_PORTS:
        lines += drive(port, 0)

    # load the phases with the TDC samplers, the output buffer and the logic
    for index in range(4):
        positive, negative = PHASES[2 * index], PHASES[2 * index + 1]
        lines += [f"Xtdc{index} vdd 0 ref_b {positive} {negative} tq{index} tqb{index} saff",
                  f"Cw{positive} {positive} 0 6f", f"Cw{negative} {negative} 0 6f"]
    lines += drive("ref_b", 0)
    lines += ["Cpbo pbo 0 24f", "Cnbo nbo 0 24f", "Cbb bb 0 14f"]

    # Start the ring at once from two held nodes.
    lines.append(".ic v(xring.p1)=0 v(xring.n1)={vdd}")

    lines += [".control",
              "save v(pa1) v(na1) v(vring)",
              f"tran {step:.4g} {stop:.4g}",
              "let diff = v(pa1) - v(na1)",
              "wrdata ring.txt diff v(vring)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def lowest_vring():
    """Mean vring over whole ring cycles at codes 0,0."""
    try:
        return ring_vring(START + (CYCLES + PAST) / (FIRST_MHZ * 1e6))
    except ShortRun as error:
        print(f"{error}: running it again to the longer stop", flush=True)
        return ring_vring(START + (CYCLES + 2) / (LOWEST_MHZ * 1e6))


def ring_vring(stop):
    """Mean vring over whole ring cycles of one run that stops at `stop`."""
    run(ring_deck(stop), "ring")
    table = read_table(run_folder() / "ring.txt")
    time, diff = table["time"], table["diff"]
    edges = measure.crossings(time, diff, 0.0, "rise")
    edges = edges[edges >= START]
    if edges.size < CYCLES + 1:
        raise ShortRun(f"ring: {edges.size} cycles after {START * 1e9:.0f} ns, {CYCLES + 1} edges needed")
    first, last = edges[0], edges[CYCLES]
    freq = measure.frequency(time, diff, 0.0, first, last)
    vring = measure.window_mean(time, table["v(vring)"], first, last)
    print(f"ring at codes 0,0: {freq / 1e6:.2f} MHz, vring {vring:.4f} V", flush=True)
    return vring


def buffer_include():
    """The phase buffer's schematic, where the ring in the netlist is drawn.

    An extracted ring is flat, so its buffers leave no subcircuit behind.
    Its buffers are the schematic's devices (lvs holds them to it)."""
    if ".subckt phasebuf" in netlist().read_text().lower():
        return []
    return [f".include {PHASE_BUFFER}"]


def drive_deck(vring):
    """Phase buffer currents into a held output at each common mode."""
    lines = ["* phase buffer drive at the lowest ring supply",
             f".include {header()}",
             f".include {netlist()}",
             *buffer_include(),
             f"Vring vring 0 {vring:.6f}",
             "Vin in 0 0",
             "Xbuffer vring 0 in out phasebuf",
             "Vout out 0 0",
             ".control"]
    names = []
    for share in COMMON_MODES:
        for level, side in ((0, "up"), (1, "down")):
            name = f"i_{side}_{int(share * 100)}"
            names.append(name)
            lines += [f"alter Vin dc={level * vring:.6f}", f"alter Vout dc={share * vring:.6f}", "op",
                      f"let {name} = abs(i(vout))", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def source_ohms(vring):
    """Large-signal output resistance of the phase buffer, its weaker side."""
    deck, names = drive_deck(vring)
    values = measures(run(deck, "drive"), names)
    weakest = min(values.values())
    if not weakest > 0:
        raise SimulationError("the phase buffer drives no current at the lowest ring supply")
    ohms = min(COMMON_MODES) * vring / weakest
    print(f"phase buffer drive down to {weakest * 1e6:.3f} uA, source resistance {ohms / 1e3:.1f} kOhm",
          flush=True)
    return ohms


def cases():
    """Input steps: a priming decision, then each common mode with both signs."""
    steps = [(COMMON_MODES[0], -PRIME_MV)]
    for share in COMMON_MODES:
        steps += [(share, INPUT_MV), (share, -INPUT_MV)]
    return steps


def resolve_deck(vring, ohms):
    steps = cases()
    stop = CLOCK_DELAY + len(steps) * CLOCK_PERIOD
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE

    # Change the inputs in the middle of each low phase.
    positive, negative = [], []
    for index, (share, millivolts) in enumerate(steps):
        level = share * vring
        plus, minus = level + millivolts / 2e3, level - millivolts / 2e3
        at = CLOCK_DELAY + index * CLOCK_PERIOD - CLOCK_PERIOD / 4
        if index:
            positive.append(f"{at - CLOCK_EDGE:.6e} {previous[0]:.6f}")
            negative.append(f"{at - CLOCK_EDGE:.6e} {previous[1]:.6f}")
            positive.append(f"{at:.6e} {plus:.6f}")
            negative.append(f"{at:.6e} {minus:.6f}")
        else:
            positive.append(f"0 {plus:.6f}")
            negative.append(f"0 {minus:.6f}")
        previous = (plus, minus)

    lines = ["* tracking sampler, 2 mV at two common modes",
             f".include {header()}",
             f".include {netlist()}",
             ".options method=trap",
             "Vdd vdd 0 {vdd}",
             f"Vvring vring 0 {vring:.6f}",
             f"Vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
             f"{high:.4e} {CLOCK_PERIOD:.4e})",
             f"Rclk clk_src clk {CLOCK_OHMS}",
             "Cclk clk 0 5f",
             f"Vp inp_src 0 pwl({' '.join(positive)})",
             f"Vn inn_src 0 pwl({' '.join(negative)})",
             f"Rp inp_src inp {ohms:.1f}",
             f"Rn inn_src inn {ohms:.1f}",
             "Xsampler vdd 0 clk inp inn q qb saff"]

    # Load each input as buffer B loads it in the ring: its drain and the wire.
    for node in ("inp", "inn"):
        lines += [f"XMP{node} {node} vring vring vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58",
                  f"XMN{node} {node} 0 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08",
                  f"Cw{node} {node} 0 {WIRE_FF}f"]

    # the bb buffer of the ring and its wire
    lines += ["XMBP bbn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
              "XMBN bbn q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
              "Cq q 0 2f",
              "Cqb qb 0 2f"]

    lines += [".control",
              "save v(clk) v(q) v(qb) v(inp) v(inn)",
              f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
              "wrdata resolve.txt v(clk) v(q) v(qb) v(inp) v(inn)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def resolve_times(vring, ohms):
    """Clock to the deciding output at half supply, for each case."""
    run(resolve_deck(vring, ohms), "resolve")
    table = read_table(run_folder() / "resolve.txt")
    time = table["time"]
    half = supply() / 2
    clock = measure.crossings(time, table["v(clk)"], half, "rise")
    steps = cases()
    if clock.size < len(steps):
        raise SimulationError(f"{clock.size} clock edges for {len(steps)} decisions")

    results = []
    for index, (share, millivolts) in enumerate(steps):
        edge = clock[index]
        deciding = table["v(q)"] if millivolts > 0 else table["v(qb)"]
        rises = measure.crossings(time, deciding, half, "rise")
        rises = rises[(rises > edge) & (rises < edge + RESOLVE_LIMIT)]

        # the outputs must hold the decision up to the next clock edge
        before_next = edge + CLOCK_PERIOD - 0.2e-9
        settled = np.interp(before_next, time, table["v(q)"]) > half
        right = settled == (millivolts > 0)
        label = f"{share:.1f} vring, {millivolts:+.0f} mV"
        if not right:
            raise SimulationError(f"sampler at {label}: wrong decision")

        # The priming decision may find its output already high from the start.
        if index == 0:
            continue
        if rises.size == 0:
            raise SimulationError(f"sampler at {label}: no decision")
        delay = rises[0] - edge
        print(f"case {label}: resolved in {delay * 1e9:.3f} ns", flush=True)
        results.append(delay)
    return results


def main():
    print(f"sampler bench, corner {corner()}, vdd {supply()} V", flush=True)

    print("finding the lowest ring supply", flush=True)
    vring = lowest_vring()

    print("finding the phase buffer source resistance", flush=True)
    ohms = source_ohms(vring)

    print("simulating the tracking sampler", flush=True)
    delays = resolve_times(vring, ohms)

    print(f"vring_min_v = {vring:.4f}")
    print(f"resolve_ns = {max(delays) * 1e9:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
