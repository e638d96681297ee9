"""Ring tuning curves through the DAC."""

import sys

import numpy as np

from ilcm import measure
from ilcm.codes import band_step
from ilcm.spice import (SimulationError, corner, cpu_minutes, header, netlist, read_table, run, run_folder,
                        supply)

COARSE_BITS = 6
FINE_BITS = 7
COARSE_TOP = 2 ** COARSE_BITS - 1
FINE_TOP = 2 ** FINE_BITS - 1
FINE_MSB = 2 ** (FINE_BITS - 1)

# codes whose transients give the ring's f(I) and vring(I)
CURVE_CODES = [(0, 0), (6, 64), (13, 64), (21, 64), (32, 64), (42, 64), (53, 64), (63, FINE_TOP)]

# bands whose fine MSB transition is simulated directly
MSB_BANDS = [0, 32, 63]

# The regulator's integrator takes most of the ring's start-up step out
# within 40 ns, so a first run of that length only settles it. Every measured run
# starts the regulator from the state that the runs before it point to, and
# counts its cycles after a shorter start.
START = 40e-9
CARRIED_START = 15e-9
START_PAIR = 60e-9
# Cycles counted at a curve code, whose frequency only needs to be good to
# well below the fit's residual, and at each side of a fine MSB transition,
# whose difference is a few parts in 10^4.
CURVE_CYCLES = 16
CYCLES = 24
LOWEST_MHZ = 350
STEPS_PER_CYCLE = 50
HIGHEST_MHZ = 1400
DRIVE_OHMS = 1000

# A pair's run stops just past its window for a ring at a share of the
# frequency expected there, the curve's for the first run and the first run's
# for the second. An earlier stop changes no step before it, so the figures
# stay as they were. A run that falls short runs again to the old stop.
PAIR_MARGIN = 0.97
SECOND_MARGIN = 0.995
PAIR_PAST = 1.2

# vring movement over the first code's window after which it runs again
CREEP_LIMIT = 100e-6
AGAIN = 2
# share of the last frequency that the next code is counted for, and of the
# settling run's rough frequency, which reads up to 1.3% high at slow
LOWEST_MARGIN = 0.97
SETTLING_MARGIN = 0.9
# Regulator nets whose state carries from one run to the next. The replica
# node is left to the operating point, where it takes its own code's level:
# held at a shared level, its release at the start of a run reaches the slow
# compensation node through the amplifier's gain and leaves the two runs of a
# fine MSB pair settling apart.
CARRIED = ["vring", "xvreg.amp", "xvreg.gate", "xvreg.zero"]
FINAL_WINDOW = 3e-9
# coarse unit in fine units, the logic's band step, for the code's place
# along the curve
COARSE_IN_FINE = band_step()

# held replica voltages for the DC runs, below and above the ring curve
HELD_POINTS = 25
HELD_MARGIN = 0.08

CODE_PORTS = ([f"coarse{bit}" for bit in range(COARSE_BITS - 1, -1, -1)]
              + [f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1)])
PHASES = ["pa1", "na1", "pa2", "na2", "pa3", "na3", "pa4", "na4", "pbo", "nbo"]


def code_levels(coarse, fine):
    levels = [(coarse >> bit) & 1 for bit in range(COARSE_BITS - 1, -1, -1)]
    levels += [(fine >> bit) & 1 for bit in range(FINE_BITS - 1, -1, -1)]
    return dict(zip(CODE_PORTS, levels))


def code_name(coarse, fine):
    return f"c{coarse:02d}_f{fine:03d}"


def drive(port, level):
    """A logic level behind a source resistance."""
    return [f"V{port} {port}_src 0 {{{level}*vdd}}",
            f"R{port} {port}_src {port} {DRIVE_OHMS}"]


def transient_deck(coarse, fine, start=START, lowest=LOWEST_MHZ * 1e6, state=None, name=None, stop=None,
                   cycles=CYCLES):
    """Free-running ring at one code, counted from `start` for `cycles`
    cycles of a ring no slower than `lowest`, from the regulator state given."""
    name = name or code_name(coarse, fine)
    stop = stop or start + (cycles + 2) / lowest
    step = 1 / (HIGHEST_MHZ * 1e6 * STEPS_PER_CYCLE)
    lines = [f"* ring through the DAC at code {coarse},{fine}",
             f".include {header()}",
             f".include {netlist()}",
             ".options method=trap",
             "Vdd vdd 0 {vdd}",
             "Xbias vdd 0 bias_en ring_en vbp bias",
             "Xdac vdd 0 vbp " + " ".join(CODE_PORTS) + " idac vring_reg dac",
             "Xvreg vdd 0 vbp bias_en idac vring_reg vchain vreg",
             "Vsense vring_reg vring 0",
             "Xring vdd 0 vring ring_en inj trk_clk bb " + " ".join(PHASES) + " ring"]
    lines += drive("bias_en", 1) + drive("ring_en", 1) + drive("inj", 0) + drive("trk_clk", 0)
    for port, level in code_levels(coarse, fine).items():
        lines += drive(port, level)

    # TDC, output buffer and the top level's wire loads on the phase buffers
    lines += ["Xtdc vdd 0 ref_b pa1 na1 pa2 na2 pa3 na3 pa4 na4 tdc3 tdc2 tdc1 tdc0 tdc",
              "Xoutbuf vdd 0 vring pbo nbo out_en clk_out clk_int outbuf",
              "Cload clk_out 0 100f",
              "Ccounter clk_int 0 20f",
              "Cwvring vring 0 12f"]
    lines += drive("ref_b", 0) + drive("out_en", 1)
    for phase in PHASES:
        lines.append(f"Cw{phase} {phase} 0 6f")
    lines.append("Cwbb bb 0 12f")

    # Hold two ring nodes in the operating point only, so the ring starts at
    # once. The replica sets vctl whether the ring runs or not.
    held = "".join(f" v({net})={value:.6f}" for net, value in (state or {}).items())
    lines.append(".ic v(xring.p1)=0 v(xring.n1)={vdd}" + held)

    carried = " ".join(f"v({net})" for net in CARRIED[1:])
    lines += [".control",
              f"save v(pa1) v(na1) v(vring) v(idac) i(vsense) {carried}",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              "let diff = v(pa1) - v(na1)",
              "let iring = i(vsense)",
              f"wrdata {name}.txt diff v(vring) v(idac) iring {carried}",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


class ShortRun(SimulationError):
    """A run that ended before its window did."""


def ring_point(coarse, fine, start=START, lowest=LOWEST_MHZ * 1e6, state=None, name=None, cycles=CYCLES,
               stop=None):
    """Frequency, mean vring, mean vctl and mean ring current at one code,
    the regulator state that the run ended in, and how far vring moved over
    the window."""
    name = name or code_name(coarse, fine)
    run(transient_deck(coarse, fine, start, lowest, state, name, stop, cycles), name)
    table = read_table(run_folder() / f"{name}.txt")
    time, diff = table["time"], table["diff"]

    # whole cycles after the start-up
    edges = measure.crossings(time, diff, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        raise ShortRun(f"{name}: {edges.size} ring cycles after {start * 1e9:.0f} ns, "
                       f"{cycles + 1} edges needed")
    first, last = edges[0], edges[cycles]
    freq = measure.frequency(time, diff, 0.0, first, last)
    vring = measure.window_mean(time, table["v(vring)"], first, last)
    vctl = measure.window_mean(time, table["v(idac)"], first, last)
    current = measure.window_mean(time, table["iring"], first, last)
    middle = (first + last) / 2
    creep = (measure.window_mean(time, table["v(vring)"], middle, last)
             - measure.window_mean(time, table["v(vring)"], first, middle))
    print(f"  {name}: {freq / 1e6:.3f} MHz, {current * 1e6:.2f} uA, vring {vring:.4f} V, "
          f"vctl {vctl:.4f} V, vring moving {creep * 1e6:+.0f} uV over the window", flush=True)
    return (freq, vring, vctl, current), final_state(table), creep


def final_state(table):
    end = float(table["time"][-1])
    return {net: measure.window_mean(table["time"], table[f"v({net})"], end - FINAL_WINDOW, end) for net in CARRIED}


def settling_run(coarse, fine):
    """A run from the operating point that only brings the regulator near
    its state at a code: the state that it ends in, and a rough frequency
    from its second half."""
    name = code_name(coarse, fine) + "_settle"
    run(transient_deck(coarse, fine, name=name, stop=START), name)
    table = read_table(run_folder() / f"{name}.txt")
    edges = measure.crossings(table["time"], table["diff"], 0.0, "rise")
    edges = edges[edges >= START / 2]
    if edges.size < 3:
        raise SimulationError(f"{name}: the ring made {edges.size - 1} cycles in the second half of the run")
    rough = (edges.size - 1) / (edges[-1] - edges[0])
    print(f"  {name}: about {rough / 1e6:.1f} MHz while the regulator settles", flush=True)
    return rough, final_state(table)


def place(coarse, fine):
    """A code's place along the tuning curve, in nominal fine units."""
    return coarse * COARSE_IN_FINE + fine


def predicted_state(history, position):
    """Regulator state at a place on the curve, extrapolated along a line
    through the last two states, or the last state alone. The compensation
    node starts at the amplifier's output, where it settles with no current
    in its resistor, because its time constant of about 40 ns would leave
    vring moving through the run."""
    if not history:
        return None
    (x0, s0), (x1, s1) = history[-2:] if len(history) > 1 else history * 2
    if x1 == x0:
        state = dict(s1)
    else:
        state = {net: s1[net] + (s1[net] - s0[net]) * (position - x1) / (x1 - x0) for net in CARRIED}
    state["xvreg.zero"] = state["xvreg.amp"]
    return state


def ring_points(codes):
    """Transients of the curve codes, one at a time in rising order. A
    settling run from the operating point comes first; then each run starts
    from the state that the runs before it point to at its code, and counts
    its cycles as for a ring no slower than the code before it."""
    results, history = {}, []
    codes = sorted(codes)
    rough, final = settling_run(*codes[0])
    history.append((place(*codes[0]), final))
    lowest = SETTLING_MARGIN * rough
    for code in codes:
        position = place(*code)
        state = predicted_state(history, position)
        results[code], final, creep = ring_point(*code, CARRIED_START, lowest, state, cycles=CURVE_CYCLES)
        # Run the first code again from where it ended while vring still
        # moves, because the settling run can end far from its state.
        for _ in range(AGAIN):
            if len(history) > 1 or abs(creep) <= CREEP_LIMIT:
                break
            history = [(position, final)]
            state = predicted_state(history, position)
            results[code], final, creep = ring_point(*code, CARRIED_START, lowest, state, cycles=CURVE_CYCLES)
        if len(history) == 1 and history[0][0] == position:
            history.clear()
        history.append((position, final))
        lowest = LOWEST_MARGIN * results[code][0]
    return results


def msb_pairs(curve):
    """Transients at both sides of the fine MSB transition of each MSB band.
    Both runs of a pair start from their own operating point and count the
    same cycles after START, so that the regulator's start-up moves them
    alike and leaves their difference. Started from a carried state instead,
    the two runs settle apart by up to a fine step, because the amplifier
    multiplies any microvolts by which the start misses either code's own
    level into millivolts on the slow compensation node."""
    results = {}
    for band in MSB_BANDS:
        position = place(band, FINE_MSB - 1)
        places = sorted((place(*code), point[0]) for code, point in curve.items())
        expected = float(np.interp(position, *zip(*places)))
        lowest = SETTLING_MARGIN * expected
        slowest = PAIR_MARGIN * expected
        for fine in (FINE_MSB - 1, FINE_MSB):
            name = code_name(band, fine) + "_pair"
            stop = pair_stop(slowest)
            try:
                results[band, fine] = ring_point(band, fine, START_PAIR, lowest, None, name, stop=stop)[0]
            except ShortRun as error:
                print(f"  {error}: running it again to the longer stop", flush=True)
                results[band, fine] = ring_point(band, fine, START_PAIR, lowest, None, name)[0]
            slowest = SECOND_MARGIN * results[band, fine][0]
    return results


def pair_stop(slowest):
    """End of a pair's run: the first rising edge after START_PAIR comes
    within a cycle, and the window's last edge CYCLES cycles later."""
    return START_PAIR + (CYCLES + PAIR_PAST) / slowest


def dc_deck(low, high, points, ring):
    """DAC bit currents and the replica's current over a sweep of the held
    control voltage, one sweep for the base, each bit alone and every bit;
    with the ring as the regulator's load, the base sweep alone."""
    step = (high - low) / (points - 1)
    lines = ["* DAC bit currents and replica load at held control voltages",
             f".include {header()}",
             f".include {netlist()}",
             # Tighten the tolerances, because a fine LSB is a few parts in 10^4 of the total.
             ".options reltol=1e-7 abstol=1e-16 vntol=1e-10",
             "Vdd vdd 0 {vdd}",
             "Vdac vdd_dac 0 {vdd}",
             "Vreg vdd_reg 0 {vdd}",
             "Xbias vdd 0 bias_en ring_en vbp bias",
             "Xdac vdd_dac 0 vbp " + " ".join(CODE_PORTS) + " hold dump dac",
             # One held source sets the DAC output, its dump and the replica,
             # and a zero-volt source in each branch reads its current.
             "Vheld held 0 1",
             "Vhold hold held 0",
             "Vdump dump held 0",
             "Xvreg vdd_reg 0 vbp bias_en replica vring_reg vchain vreg",
             "Vreplica replica held 0",
             "Vpass vring_reg vring 0"]
    if ring:
        lines += ["Vlogic vdd_ring 0 {vdd}",
                  "Xring vdd_ring 0 vring ring_en inj trk_clk bb " + " ".join(PHASES) + " ring"]
        lines += drive("inj", 0) + drive("trk_clk", 0)
    lines += drive("bias_en", 1) + drive("ring_en", 1)
    for port in CODE_PORTS:
        lines += drive(port, 0)
    high_level = supply()
    sweep = f"dc Vheld {low:.9f} {high + step / 2:.9f} {step:.9f}"
    vectors = "i(vhold) i(vreplica) i(vreg) i(vpass) i(vdac) i(vdd)"

    lines.append(".control")
    if ring:
        lines += [sweep, f"wrdata dac_load.txt {vectors}"]
    else:
        lines += [sweep, f"wrdata dac_base.txt {vectors}"]
        for port in CODE_PORTS:
            lines += [f"alter V{port} dc={high_level}", sweep, f"wrdata dac_{port}.txt {vectors}",
                      f"alter V{port} dc=0"]
        lines += [f"alter V{port} dc={high_level}" for port in CODE_PORTS]
        lines += [sweep, f"wrdata dac_all.txt {vectors}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def swept(name, points):
    """Currents of one sweep of the held voltage, which must hold every point."""
    table = read_table(run_folder() / f"dac_{name}.txt")
    if table["v-sweep"].size != points:
        raise SimulationError(f"dac_{name}: {table['v-sweep'].size} points of the sweep, {points} expected")
    return table


def bit_currents(helds):
    """Held voltages as swept, base and bit currents, replica current and
    supply currents, one row per held vctl; DAC current is into the held node.
    The bits and the replica are swept without the ring, whose latched nodes
    make every point of a sweep fall back on gmin stepping, and the
    regulator's own current with the ring as its load."""
    helds = np.asarray(helds, dtype=float)
    points = helds.size
    run(dc_deck(helds[0], helds[-1], points, ring=False), "dac_bits")
    run(dc_deck(helds[0], helds[-1], points, ring=True), "dac_load")
    base_table = swept("base", points)
    held = base_table["v-sweep"]
    if np.max(np.abs(held - helds)) > 1e-6:
        raise SimulationError("the DC sweep missed the held voltages")
    # the held source sinks the DAC current, so its branch current is positive
    base = base_table["i(vhold)"]
    bits = np.array([swept(port, points)["i(vhold)"] - base for port in CODE_PORTS]).T
    every = swept("all", points)
    whole = every["i(vhold)"]
    replica = -base_table["i(vreplica)"]
    load = swept("load", points)
    drawn = np.array([-every["i(vdac)"], -every["i(vdd)"], -load["i(vreg)"] - load["i(vpass)"]]).T
    if np.any(replica <= 0) or np.any(np.diff(replica) <= 0):
        raise SimulationError("the replica's current does not rise with vctl")
    return held, base, bits, whole, replica, drawn


def ring_curve(results):
    """Frequency, vring, vctl and ring current of the curve codes, by rising vring."""
    curve = np.array([results[code] for code in CURVE_CODES])
    curve = curve[np.argsort(curve[:, 1])]
    freq, vring, vctl, current = curve.T
    if np.any(np.diff(freq) <= 0):
        raise SimulationError("ring frequency does not rise with vring")
    if np.any(np.diff(vctl) <= 0):
        raise SimulationError("vctl does not rise with vring")
    return freq, vring, vctl, current


def fit_logarithm(x, y, degree, label):
    """Polynomial fit of log(y) against x, with its largest relative residual."""
    fit = np.polyfit(x, np.log(y), degree)
    residual = float(np.max(np.abs(np.exp(np.polyval(fit, x)) / y - 1)))
    print(f"{label} fit residual {residual * 100:.4f} %", flush=True)
    return fit, residual


def code_vctl(held, base, bits, replica_fit):
    """Each code's DAC current and vctl, where the DAC and the replica agree."""
    weights = 1 << np.arange(FINE_BITS - 1, -1, -1)
    coarse_on = (np.arange(COARSE_TOP + 1)[:, None] & weights[None, -COARSE_BITS:]) > 0
    fine_on = (np.arange(FINE_TOP + 1)[:, None] & weights[None, :]) > 0

    def dac_current(v):
        total = np.interp(v, held, base)
        for k in range(COARSE_BITS):
            total = total + np.interp(v, held, bits[:, k]) * coarse_on[:, k][:, None]
        for k in range(FINE_BITS):
            total = total + np.interp(v, held, bits[:, COARSE_BITS + k]) * fine_on[:, k][None, :]
        return total

    def replica_current(v):
        return np.exp(np.polyval(replica_fit, v))

    # Bisect for the vctl at which the DAC and the replica carry the same
    # current: the DAC's falls and the replica's rises with vctl.
    low = np.full((COARSE_TOP + 1, FINE_TOP + 1), held[0])
    high = np.full_like(low, held[-1])
    if np.any(dac_current(low) < replica_current(low)) or np.any(dac_current(high) > replica_current(high)):
        raise SimulationError("a code's operating point lies outside the held vctl range")
    for _ in range(48):
        middle = (low + high) / 2
        above = dac_current(middle) > replica_current(middle)
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    operating = (low + high) / 2
    return dac_current(operating), operating


def main():
    print(f"tuning bench, corner {corner()}, vdd {supply()} V", flush=True)

    # simulate the ring through the DAC and the regulator
    codes = CURVE_CODES + [(band, fine) for band in MSB_BANDS for fine in (FINE_MSB - 1, FINE_MSB)]
    print(f"simulating {len(codes)} ring transients", flush=True)
    results = ring_points(CURVE_CODES)
    freq, vring, vctl, current = ring_curve(results)

    # fit f(vring) and the regulator's offset
    frequency_fit, residual = fit_logarithm(vring, freq, 3, "f(vring)")
    offset_fit = np.polyfit(vctl, vring - vctl, 2)
    print(f"regulator offset {np.min(vring - vctl) * 1e3:.2f} to {np.max(vring - vctl) * 1e3:.2f} mV", flush=True)

    # measure bit and replica currents at held vctl
    held = np.linspace(vctl.min() - HELD_MARGIN, vctl.max() + HELD_MARGIN, HELD_POINTS)
    print("simulating DAC bit and replica currents", flush=True)
    held, base, bits, whole, replica, drawn = bit_currents(held)
    superposition = np.max(np.abs(base + bits.sum(axis=1) - whole) / whole)
    print(f"superposition error {superposition * 100:.4f} %", flush=True)
    replica_fit, replica_residual = fit_logarithm(held, replica, 4, "replica I(vctl)")

    # solve every code's operating point
    code_current, code_control = code_vctl(held, base, bits, replica_fit)

    # simulate both sides of the fine MSB transitions
    pairs = msb_pairs(results)
    agreement = max(abs(code_control[code] - point[2]) for runs in (results, pairs) for code, point in runs.items())
    print(f"DC against transient vctl {agreement * 1e3:.3f} mV", flush=True)

    # map codes to vring and frequency
    code_vring = code_control + np.polyval(offset_fit, code_control)
    if code_vring.min() < vring.min() - 0.02 or code_vring.max() > vring.max() + 0.02:
        raise SimulationError(f"code vring of {code_vring.min():.4f} to {code_vring.max():.4f} V falls "
                              f"outside the ring curve, {vring.min():.4f} to {vring.max():.4f} V")
    log_fc = np.polyval(frequency_fit, code_vring)
    f_code = np.exp(log_fc)
    # The pairs read their frequencies while the regulator still settles, so
    # only the curve codes meet the model.
    model_error = max(abs(f_code[code] / results[code][0] - 1) for code in CURVE_CODES)
    print(f"model against transient frequency {model_error * 100:.4f} %", flush=True)
    fine_step = np.expm1(np.diff(log_fc, axis=1))
    coarse_step = np.expm1(np.diff(log_fc[:, 0]))
    overlap = (f_code[:-1, FINE_TOP] - f_code[1:, 0]) / (f_code[:-1, FINE_TOP] - f_code[:-1, 0])

    # take alpha against DAC current where the codes cross 800 MHz
    order = np.argsort(code_current, axis=None)
    log_i = np.log(code_current.ravel()[order])
    log_f = log_fc.ravel()[order]
    gain_fit = np.polyfit(log_i, log_f, 3)
    grid = np.linspace(log_i[0], log_i[-1], 2001)
    at = grid[int(np.argmin(np.abs(np.polyval(gain_fit, grid) - np.log(800e6))))]
    alpha = float(np.polyval(np.polyder(gain_fit), at))
    if not f_code.min() <= 800e6 <= f_code.max():
        print(f"note: 800 MHz lies outside the range, alpha taken at {np.exp(np.polyval(gain_fit, at)) / 1e6:.0f} MHz")

    # the ring's own gain against its supply current, for comparison
    ring_fit = np.polyfit(np.log(current), np.log(freq), 2)
    ring_at = np.log(np.interp(800e6, freq, current))
    alpha_ring = float(np.polyval(np.polyder(ring_fit), ring_at))

    # keep the frequency of every code for the datasheet's plot
    np.savetxt(run_folder() / "tuning_codes.csv", f_code / 1e6, delimiter=",", fmt="%.4f",
               header="frequency in MHz, one row a coarse code, one column a fine code")

    # find the highest vring that 800 MHz needs
    reaching = f_code >= 800e6
    vring_800 = float(code_vring[reaching].min()) if reaching.any() else float(code_vring.max())

    # check that the DAC is still saturated at the top code
    top = float(code_control.max())
    droop = 1 - np.interp(top, held, whole) / np.interp(top - 0.05, held, whole)

    # compare the fine MSB transitions with the model
    for band in MSB_BANDS:
        below, above = pairs[band, FINE_MSB - 1][0], pairs[band, FINE_MSB][0]
        predicted = f_code[band, FINE_MSB] / f_code[band, FINE_MSB - 1] - 1
        print(f"msb_step_sim_pct_c{band} = {(above / below - 1) * 100:.5f}")
        print(f"msb_step_model_pct_c{band} = {predicted * 100:.5f}")

    # Take supply power with every bit on, because steering keeps it for every code.
    dac_power = float(np.max(drawn[:, 0])) * supply()
    bias_power = float(np.max(drawn[:, 1])) * supply()
    regulator_power = float(np.max(drawn[:, 2])) * supply()

    print(f"dc_transient_mv = {agreement * 1e3:.4f}")
    print(f"model_transient_pct = {model_error * 100:.4f}")
    print(f"fit_residual_pct = {residual * 100:.4f}")
    print(f"superposition_pct = {superposition * 100:.4f}")
    print(f"bottom_coarse_step_pct = {coarse_step[0] * 100:.4f}")
    print(f"max_coarse_step_pct = {np.max(coarse_step) * 100:.4f}")
    print(f"vctl_max_v = {top:.4f}")
    print(f"vring_max_v = {code_vring.max():.4f}")
    print(f"headroom_v = {supply() - code_vring.max():.4f}")
    print(f"dac_droop_pct = {droop * 100:.4f}")
    print(f"vring_800_v = {vring_800:.4f}")
    print(f"headroom_800_v = {supply() - vring_800:.4f}")
    print(f"vring_c32_f0_v = {code_vring[32, 0]:.4f}")
    print(f"vring_c32_f127_v = {code_vring[32, FINE_TOP]:.4f}")
    print(f"dac_full_scale_ua = {code_current.max() * 1e6:.3f}")
    print(f"ring_current_max_ua = {current.max() * 1e6:.2f}")
    print(f"dac_power_mw = {dac_power * 1e3:.4f}")
    print(f"regulator_power_mw = {regulator_power * 1e3:.4f}")
    print(f"bias_power_mw = {bias_power * 1e3:.4f}")
    print(f"f_min_mhz = {f_code[0, 0] / 1e6:.3f}")
    print(f"f_max_mhz = {f_code[COARSE_TOP, FINE_TOP] / 1e6:.3f}")
    print(f"f_mid_mhz = {f_code[32, FINE_MSB] / 1e6:.3f}")
    print(f"range_ratio = {f_code[COARSE_TOP, FINE_TOP] / f_code[0, 0]:.4f}")
    print(f"alpha = {alpha:.4f}")
    print(f"alpha_ring = {alpha_ring:.4f}")
    print(f"overlap_frac = {np.min(overlap):.4f}")
    print(f"fine_step_pct = {np.max(fine_step) * 100:.5f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
