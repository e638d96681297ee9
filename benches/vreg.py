"""Ring supply regulator bench."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ilcm import measure
from ilcm.spice import (SimulationError, corner, cpu_minutes, header, measures, netlist, read_table, run,
                        run_folder, supply)

COARSE_BITS = 6
FINE_BITS = 7
CODE_PORTS = ([f"coarse{bit}" for bit in range(COARSE_BITS - 1, -1, -1)]
              + [f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1)])
PHASES = ["pa1", "na1", "pa2", "na2", "pa3", "na3", "pa4", "na4", "pbo", "nbo"]
DRIVE_OHMS = 1000
WORKERS = 2

# Step fine4 alone (16 LSB) at mid band. One bit switches, so the step is free
# of the binary transition's glitch, and 1 mV stays well within small signal.
MID_CODE = (32, 64)
STEP_CODE = (32, 80)
TOP_CODE = (63, 127)

# load step drawn from vring at mid band
LOAD_UA = 50.0
EDGE = 100e-12

# Subtract a run without a step from each stepped run, because vring still
# creeps by a few tenths of a millivolt a hundred nanoseconds after the ring
# starts while the regulator's integrator takes out the start-up.
STEP_AT = 150e-9
STOP = 300e-9
TOP_STOP = 150e-9
BEFORE = 30e-9
FINAL = 30e-9
SETTLE_SHARE = 0.9
MAX_STEP = 14e-12


def code_levels(coarse, fine):
    levels = [(coarse >> bit) & 1 for bit in range(COARSE_BITS - 1, -1, -1)]
    levels += [(fine >> bit) & 1 for bit in range(FINE_BITS - 1, -1, -1)]
    return dict(zip(CODE_PORTS, levels))


def drive(port, level):
    """A logic level behind a source resistance."""
    return [f"V{port} {port}_src 0 {{{level}*vdd}}", f"R{port} {port}_src {port} {DRIVE_OHMS}"]


def stepped(port, first, second, at):
    """A logic level that steps once, behind a source resistance."""
    if first == second:
        return drive(port, first)
    return [f"V{port} {port}_src 0 pwl(0 {{{first}*vdd}} {at:.4e} {{{first}*vdd}} "
            f"{at + EDGE:.4e} {{{second}*vdd}})",
            f"R{port} {port}_src {port} {DRIVE_OHMS}"]


def chain(first, second=None, at=0.0):
    """Bias, DAC, regulator and ring with the ring's loads, codes stepping
    from first to second at the given time."""
    second = second or first
    lines = [f".include {header()}",
             f".include {netlist()}",
             ".options method=trap",
             "Vdd vdd 0 {vdd}",
             "Xbias vdd 0 bias_en ring_en vbp bias",
             "Xdac vdd 0 vbp " + " ".join(CODE_PORTS) + " idac vring dac",
             "Xvreg vdd 0 vbp bias_en idac vring_reg vchain vreg",
             "Vsense vring_reg vring 0",
             "Xring vdd 0 vring ring_en inj trk_clk bb " + " ".join(PHASES) + " ring",
             "Xtdc vdd 0 ref_b pa1 na1 pa2 na2 pa3 na3 pa4 na4 tdc3 tdc2 tdc1 tdc0 tdc",
             "Xoutbuf vdd 0 vring pbo nbo out_en clk_out clk_int outbuf",
             "Cload clk_out 0 100f",
             "Ccounter clk_int 0 20f",
             "Cwvring vring 0 12f",
             "Cwidac idac 0 6f",
             "Cwbb bb 0 12f"]
    lines += [f"Cw{phase} {phase} 0 6f" for phase in PHASES]
    for port in ("bias_en", "ring_en", "out_en"):
        lines += drive(port, 1)
    for port in ("inj", "trk_clk", "ref_b"):
        lines += drive(port, 0)
    before, after = code_levels(*first), code_levels(*second)
    for port in CODE_PORTS:
        lines += stepped(port, before[port], after[port], at)

    # Start the ring at once from two held nodes. The replica sets vctl, and the
    # regulator vring, whether the ring runs or not.
    lines.append(".ic v(xring.p1)=0 v(xring.n1)={vdd}")
    return lines


def transient(name, lines, stop):
    lines = [f"* regulator {name}"] + lines
    lines += [".control",
              "save v(pa1) v(na1) v(vring) v(idac) i(vsense)",
              f"tran {MAX_STEP:.4g} {stop:.4g} 0 {MAX_STEP:.4g}",
              "let diff = v(pa1) - v(na1)",
              "let iout = i(vsense)",
              f"wrdata {name}.txt diff v(vring) v(idac) iout",
              ".endc",
              ".end", ""]
    run("\n".join(lines), name)
    table = read_table(run_folder() / f"{name}.txt")
    return cycle_means(table)


def cycle_means(table):
    """Mean of vring, vctl and output current over each ring cycle."""
    time = table["time"]
    edges = measure.crossings(time, table["diff"], 0.0, "rise")
    if edges.size < 20:
        raise SimulationError(f"the ring ran only {edges.size} cycles")
    middle = (edges[:-1] + edges[1:]) / 2
    means = {"time": middle, "frequency": 1 / np.diff(edges)}
    for key, column in (("vring", "v(vring)"), ("vctl", "v(idac)"), ("current", "iout")):
        means[key] = np.array([measure.window_mean(time, table[column], start, stop)
                               for start, stop in zip(edges[:-1], edges[1:])])
    return means


def window(means, key, start, stop):
    inside = (means["time"] >= start) & (means["time"] <= stop)
    if np.count_nonzero(inside) < 3:
        raise SimulationError(f"fewer than three ring cycles between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return means[key][inside]


def relative(means, reference):
    """Cycle means of a stepped run less those of the same run without the step."""
    result = dict(means)
    for key in ("vring", "vctl", "current"):
        result[key] = means[key] - np.interp(means["time"], reference["time"], reference[key])
    return result


def step_response(means, at, stop):
    """Settling time to a share of the final value, and overshoot, of a step."""
    initial = float(np.mean(window(means, "vring", at - BEFORE, at)))
    final = float(np.mean(window(means, "vring", stop - FINAL, stop)))
    size = final - initial
    if abs(size) < 1e-4:
        raise SimulationError(f"the step moved vring by only {size * 1e3:.3f} mV")
    after = means["time"] > at
    time, value = means["time"][after], (means["vring"][after] - initial) / size
    outside = np.flatnonzero(np.abs(value - 1) > 1 - SETTLE_SHARE)
    if outside.size == 0:
        settle = time[0] - at
    elif outside[-1] + 1 >= time.size:
        raise SimulationError("vring had not settled by the end of the run")
    else:
        settle = time[outside[-1] + 1] - at
    overshoot = max(float(np.max(value)) - 1, 0.0)
    return settle, overshoot, size


def load_response(means, at, stop):
    """Output impedance at low frequency and at the step's peak deviation."""
    initial = float(np.mean(window(means, "vring", at - BEFORE, at)))
    final = float(np.mean(window(means, "vring", stop - FINAL, stop)))
    delivered = (float(np.mean(window(means, "current", stop - FINAL, stop)))
                 - float(np.mean(window(means, "current", at - BEFORE, at))))
    if delivered <= 0:
        raise SimulationError(f"the regulator's current changed by {delivered * 1e6:.2f} uA under a load step")
    after = means["time"] > at
    peak = float(np.max(np.abs(means["vring"][after] - initial)))
    return (initial - final) / delivered, peak / delivered


def quiescent_deck():
    lines = ["* regulator quiescent current",
             f".include {header()}",
             f".include {netlist()}",
             "Vdd vdd 0 {vdd}",
             "Vreg vdd_reg 0 {vdd}",
             "Vdac vdd_dac 0 {vdd}",
             "Xbias vdd 0 bias_en ring_en vbp bias",
             "Xdac vdd_dac 0 vbp " + " ".join(CODE_PORTS) + " idac vring dac",
             "Xvreg vdd_reg 0 vbp bias_en idac vring_reg vchain vreg",
             "Vsense vring_reg vring 0",
             "Xring vdd 0 vring ring_en inj trk_clk bb " + " ".join(PHASES) + " ring"]
    for port in ("bias_en", "ring_en"):
        lines += drive(port, 1)
    for port in ("inj", "trk_clk"):
        lines += drive(port, 0)
    for port, level in code_levels(*MID_CODE).items():
        lines += drive(port, level)
    lines += [".control", "op",
              "let quiescent = -i(vreg) - i(vsense)", "print quiescent",
              "let dac = -i(vdac)", "print dac",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    print(f"vreg bench, corner {corner()}, vdd {supply()} V", flush=True)

    print("simulating the quiescent point", flush=True)
    values = measures(run(quiescent_deck(), "quiescent"), ["quiescent", "dac"])
    if not values["quiescent"] > 0:
        raise SimulationError(f"regulator quiescent current of {values['quiescent']} A")

    print("simulating the fine step, the load step and the top code", flush=True)
    load = chain(MID_CODE)
    load += [f"Iload vring 0 pwl(0 0 {STEP_AT:.4e} 0 {STEP_AT + EDGE:.4e} {LOAD_UA * 1e-6:.4e})"]
    jobs = [("mid_code", chain(MID_CODE), STOP),
            ("fine_step", chain(MID_CODE, STEP_CODE, STEP_AT), STOP),
            ("load_step", load, STOP),
            ("top_code", chain(TOP_CODE), TOP_STOP)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        reference, fine, loaded, top = pool.map(lambda job: transient(*job), jobs)

    settle, overshoot, size = step_response(relative(fine, reference), STEP_AT, STOP)
    print(f"fine step of {size * 1e3:.3f} mV on vring", flush=True)
    z_low, z_peak = load_response(relative(loaded, reference), STEP_AT, STOP)
    vring_top = float(np.mean(window(top, "vring", TOP_STOP - FINAL, TOP_STOP)))
    vctl_top = float(np.mean(window(top, "vctl", TOP_STOP - FINAL, TOP_STOP)))
    mid = float(np.mean(window(reference, "vring", STOP - FINAL, STOP)))
    mid_vctl = float(np.mean(window(reference, "vctl", STOP - FINAL, STOP)))

    print(f"vring_mid_v = {mid:.4f}")
    print(f"offset_mid_mv = {(mid - mid_vctl) * 1e3:.3f}")
    print(f"z_vring_low_ohm = {z_low:.3f}")
    print(f"z_vring_peak_ohm = {z_peak:.3f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"overshoot_pct = {overshoot * 100:.2f}")
    print(f"vctl_top_v = {vctl_top:.4f}")
    print(f"vring_max_v = {vring_top:.4f}")
    print(f"headroom_v = {supply() - vring_top:.4f}")
    print(f"regulator_power_mw = {values['quiescent'] * supply() * 1e3:.4f}")
    print(f"dac_power_mw = {values['dac'] * supply() * 1e3:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
