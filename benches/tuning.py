"""Ring tuning curves through the DAC."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ilcm import measure
from ilcm.spice import (SimulationError, corner, header, measures, netlist, read_table, run,
                        run_folder, supply)

COARSE_BITS = 6
FINE_BITS = 7
COARSE_TOP = 2 ** COARSE_BITS - 1
FINE_TOP = 2 ** FINE_BITS - 1
FINE_MSB = 2 ** (FINE_BITS - 1)

# codes whose transients give the ring's f(I) and vring(I)
CURVE_CODES = [(0, 0), (6, 64), (13, 64), (21, 64), (32, 64), (42, 64), (53, 64), (63, FINE_TOP)]

# bands whose fine MSB transition is simulated directly
MSB_BANDS = [0, 32, 63]

START = 20e-9
CYCLES = 24
LOWEST_MHZ = 350
STEPS_PER_CYCLE = 50
HIGHEST_MHZ = 1400
DRIVE_OHMS = 1000
VRING_START = 0.72
WORKERS = 2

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


def transient_deck(coarse, fine):
    stop = START + (CYCLES + 2) / (LOWEST_MHZ * 1e6)
    step = 1 / (HIGHEST_MHZ * 1e6 * STEPS_PER_CYCLE)
    lines = [f"* ring through the DAC at code {coarse},{fine}",
             f".include {header()}",
             f".include {netlist()}",
             ".options method=trap",
             "Vdd vdd 0 {vdd}",
             "Xbias vdd 0 bias_en vbp bias",
             "Xdac vdd 0 vbp " + " ".join(CODE_PORTS) + " vring_dac dac",
             "Vsense vring_dac vring 0",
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

    # Hold two ring nodes and vring in the operating point only, so the ring
    # starts at once and the DAC starts saturated. A stopped ring would let vring
    # rise until the DAC falls into triode, and the channel charge it gives back
    # on starting moves vbp by tens of millivolts for microseconds.
    lines.append(f".ic v(xring.p1)=0 v(xring.n1)={{vdd}} v(vring)={{{VRING_START}*vdd}}")

    lines += [".control",
              "save v(pa1) v(na1) v(vring) i(vsense)",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              "let diff = v(pa1) - v(na1)",
              "let iring = i(vsense)",
              f"wrdata {code_name(coarse, fine)}.txt diff v(vring) iring",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def ring_point(coarse, fine):
    """Frequency, mean vring and mean ring current at one code."""
    name = code_name(coarse, fine)
    run(transient_deck(coarse, fine), name)
    table = read_table(run_folder() / f"{name}.txt")
    time, diff = table["time"], table["diff"]

    # whole cycles after the start-up
    edges = measure.crossings(time, diff, 0.0, "rise")
    edges = edges[edges >= START]
    if edges.size < CYCLES + 1:
        raise SimulationError(f"{name}: {edges.size} ring cycles after {START * 1e9:.0f} ns, "
                              f"{CYCLES + 1} edges needed")
    first, last = edges[0], edges[CYCLES]
    freq = measure.frequency(time, diff, 0.0, first, last)
    vring = measure.window_mean(time, table["v(vring)"], first, last)
    current = measure.window_mean(time, table["iring"], first, last)
    print(f"  {name}: {freq / 1e6:.3f} MHz, {current * 1e6:.2f} uA, vring {vring:.4f} V", flush=True)
    return freq, vring, current


def dc_deck(vrings):
    """DAC output current of each bit alone, at each held vring."""
    lines = ["* DAC bit currents at held ring supplies",
             f".include {header()}",
             f".include {netlist()}",
             # Tighten the tolerances, because a fine LSB is a few parts in 10^4 of the total.
             ".options reltol=1e-7 abstol=1e-16 vntol=1e-10",
             "Vdd vdd 0 {vdd}",
             "Vdac vdd_dac 0 {vdd}",
             "Xbias vdd 0 bias_en vbp bias",
             "Xdac vdd_dac 0 vbp " + " ".join(CODE_PORTS) + " vring dac",
             "Vring vring 0 1"]
    lines += drive("bias_en", 1)
    for port in CODE_PORTS:
        lines += drive(port, 0)
    high = supply()
    names = []

    # Print each result at once, because every op starts a new plot.
    def record(name, expression="i(vring)"):
        names.append(name)
        return [f"let {name} = {expression}", f"print {name}"]

    lines.append(".control")
    for index, vring in enumerate(vrings):
        lines += [f"alter Vring dc={vring:.6f}", "op"] + record(f"i{index}_base")
        for port in CODE_PORTS:
            lines += [f"alter V{port} dc={high}", "op"] + record(f"i{index}_{port}")
            lines.append(f"alter V{port} dc=0")
        lines += [f"alter V{port} dc={high}" for port in CODE_PORTS]
        lines += ["op"] + record(f"i{index}_all") + record(f"i{index}_supply", "-i(vdac)")
        lines += record(f"i{index}_bias", "-i(vdd)")
        lines += [f"alter V{port} dc=0" for port in CODE_PORTS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def bit_currents(vrings):
    """Base and bit currents, one row per held vring; DAC current is into vring."""
    deck, names = dc_deck(vrings)
    log = run(deck, "dac_bits")
    values = measures(log, names)
    base, bits, whole, drawn = [], [], [], []
    for index in range(len(vrings)):
        # the held source sinks the DAC current, so its branch current is positive
        base.append(values[f"i{index}_base"])
        bits.append([values[f"i{index}_{port}"] - values[f"i{index}_base"] for port in CODE_PORTS])
        whole.append(values[f"i{index}_all"])
        drawn.append((values[f"i{index}_supply"], values[f"i{index}_bias"]))
    return np.array(base), np.array(bits), np.array(whole), np.array(drawn)


def ring_curve(results):
    """Frequency, vring and current of the curve codes, by rising current."""
    curve = np.array([results[code] for code in CURVE_CODES])
    curve = curve[np.argsort(curve[:, 2])]
    freq, vring, current = curve.T
    if np.any(np.diff(freq) <= 0):
        raise SimulationError("ring frequency does not rise with current")
    if np.any(np.diff(vring) <= 0):
        raise SimulationError("vring does not rise with ring current")
    return freq, vring, current


def code_currents(held, base, bits, vring, current):
    """Each code's current and vring where the DAC and the ring agree."""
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

    def ring_current(v):
        inside = np.interp(v, vring, current)
        below = current[0] + (v - vring[0]) * (current[1] - current[0]) / (vring[1] - vring[0])
        above = current[-1] + (v - vring[-1]) * (current[-1] - current[-2]) / (vring[-1] - vring[-2])
        return np.where(v < vring[0], below, np.where(v > vring[-1], above, inside))

    # Bisect for the vring at which the DAC and the ring carry the same
    # current: the DAC's falls and the ring's rises with vring.
    low = np.full((COARSE_TOP + 1, FINE_TOP + 1), held[0])
    high = np.full_like(low, held[-1])
    if np.any(dac_current(low) < ring_current(low)) or np.any(dac_current(high) > ring_current(high)):
        raise SimulationError("a code's operating point lies outside the held vring range")
    for _ in range(40):
        middle = (low + high) / 2
        above = dac_current(middle) > ring_current(middle)
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    operating = (low + high) / 2
    total = dac_current(operating)
    if total.min() < 0.97 * current[0] or total.max() > 1.03 * current[-1]:
        raise SimulationError(f"code currents of {total.min() * 1e6:.1f} to {total.max() * 1e6:.1f} uA "
                              f"fall outside the ring curve, {current[0] * 1e6:.1f} to {current[-1] * 1e6:.1f} uA")
    return total, operating


def main():
    print(f"tuning bench, corner {corner()}, vdd {supply()} V", flush=True)

    # simulate the ring through the DAC
    codes = list(dict.fromkeys(CURVE_CODES + [(band, fine) for band in MSB_BANDS
                                               for fine in (FINE_MSB - 1, FINE_MSB)]))
    print(f"simulating {len(codes)} ring transients", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(codes, pool.map(lambda code: ring_point(*code), codes)))
    freq, vring, current = ring_curve(results)

    # fit f(I) in log-log
    log_i, log_f = np.log(current), np.log(freq)
    fit = np.polyfit(log_i, log_f, 3)
    residual = np.max(np.abs(np.exp(np.polyval(fit, log_i) - log_f) - 1))
    print(f"f(I) fit residual {residual * 100:.3f} %", flush=True)

    # measure bit currents at held vring
    held = np.linspace(vring.min() - 0.1, vring.max() + 0.1, 7)
    print("simulating DAC bit currents", flush=True)
    base, bits, whole, drawn = bit_currents(held)
    superposition = np.max(np.abs(base + bits.sum(axis=1) - whole) / whole)
    print(f"superposition error {superposition * 100:.4f} %", flush=True)

    # solve every code's operating point
    code_current, code_vring = code_currents(held, base, bits, vring, current)
    agreement = max(abs(code_current[code] / results[code][2] - 1) for code in codes)
    print(f"DC against transient current {agreement * 100:.3f} %", flush=True)

    # map codes to frequency
    log_fc = np.polyval(fit, np.log(code_current))
    f_code = np.exp(log_fc)
    fine_step = np.expm1(np.diff(log_fc, axis=1))
    coarse_step = np.expm1(np.diff(log_fc[:, 0]))
    overlap = (f_code[:-1, FINE_TOP] - f_code[1:, 0]) / (f_code[:-1, FINE_TOP] - f_code[:-1, 0])

    # take alpha where the fit crosses 800 MHz
    grid = np.linspace(log_i.min(), log_i.max(), 2001)
    at = grid[int(np.argmin(np.abs(np.polyval(fit, grid) - np.log(800e6))))]
    alpha = float(np.polyval(np.polyder(fit), at))
    if not freq.min() <= 800e6 <= freq.max():
        print(f"note: 800 MHz lies outside the range, alpha taken at {np.exp(np.polyval(fit, at)) / 1e6:.0f} MHz")

    # keep the frequency of every code for the datasheet's plot
    np.savetxt(run_folder() / "tuning_codes.csv", f_code / 1e6, delimiter=",", fmt="%.4f",
               header="frequency in MHz, one row a coarse code, one column a fine code")

    # find the highest vring that 800 MHz needs
    reaching = f_code >= 800e6
    vring_800 = float(code_vring[reaching].min()) if reaching.any() else float(code_vring.max())

    # compare the fine MSB transitions with the model
    for band in MSB_BANDS:
        below, above = results[(band, FINE_MSB - 1)][0], results[(band, FINE_MSB)][0]
        predicted = f_code[band, FINE_MSB] / f_code[band, FINE_MSB - 1] - 1
        print(f"msb_step_sim_pct_c{band} = {(above / below - 1) * 100:.5f}")
        print(f"msb_step_model_pct_c{band} = {predicted * 100:.5f}")

    # Take supply power with every bit on, because steering keeps it for every code.
    dac_power = float(np.max(drawn[:, 0])) * supply()
    bias_power = float(np.max(drawn[:, 1])) * supply()

    print(f"dc_transient_pct = {agreement * 100:.4f}")
    print(f"superposition_pct = {superposition * 100:.4f}")
    print(f"bottom_coarse_step_pct = {coarse_step[0] * 100:.4f}")
    print(f"max_coarse_step_pct = {np.max(coarse_step) * 100:.4f}")
    print(f"vring_max_v = {code_vring.max():.4f}")
    print(f"vring_800_v = {vring_800:.4f}")
    print(f"headroom_800_v = {supply() - vring_800:.4f}")
    print(f"vring_c32_f0_v = {code_vring[32, 0]:.4f}")
    print(f"vring_c32_f127_v = {code_vring[32, FINE_TOP]:.4f}")
    print(f"dac_full_scale_ua = {code_current.max() * 1e6:.2f}")
    print(f"dac_power_mw = {dac_power * 1e3:.4f}")
    print(f"bias_power_mw = {bias_power * 1e3:.4f}")
    print(f"f_min_mhz = {f_code[0, 0] / 1e6:.3f}")
    print(f"f_max_mhz = {f_code[COARSE_TOP, FINE_TOP] / 1e6:.3f}")
    print(f"f_mid_mhz = {f_code[32, FINE_MSB] / 1e6:.3f}")
    print(f"range_ratio = {f_code[COARSE_TOP, FINE_TOP] / f_code[0, 0]:.4f}")
    print(f"alpha = {alpha:.4f}")
    print(f"overlap_frac = {np.min(overlap):.4f}")
    print(f"fine_step_pct = {np.max(fine_step) * 100:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
