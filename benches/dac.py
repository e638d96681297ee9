"""Fine DAC linearity at its MSB transition."""

import sys

import numpy as np

from ilcm.codes import band_step
from ilcm.spice import SimulationError, corner, cpu_minutes, header, measures, netlist, run, supply

COARSE = 32
FINE_CODES = [0, 63, 64, 127]
FINE_TOP = 127
DRIVE_OHMS = 1000

# The logic hops a band up when the fine code reaches HOP_HIGH and down
# when it falls to HOP_LOW, and moves the fine code by its band step the
# other way.
HOP_LOW = 15
HOP_HIGH = 112
COARSE_TOP = 63

# Hold the DAC's output and dump nodes at the replica's voltage near coarse
# code 32, about 1.2 V at every corner. In saturation the DAC's current moves
# by less than a part in 10^4 over the spread of that voltage.
VCTL_HELD = 1.2

CODE_PORTS = ([f"coarse{bit}" for bit in range(5, -1, -1)]
              + [f"fine{bit}" for bit in range(6, -1, -1)])


def levels(fine, coarse=COARSE):
    bits = [(coarse >> bit) & 1 for bit in range(5, -1, -1)]
    bits += [(fine >> bit) & 1 for bit in range(6, -1, -1)]
    return dict(zip(CODE_PORTS, bits))


def hop_pairs(step):
    """Codes before and after every band hop: up from (c, HOP_HIGH) to
    (c + 1, HOP_HIGH - step), down from (c + 1, HOP_LOW) to (c, HOP_LOW + step)."""
    if not 0 < step <= min(HOP_HIGH, FINE_TOP - HOP_LOW):
        raise SimulationError(f"band step {step} leaves the fine code outside 0 to {FINE_TOP}")
    pairs = []
    for band in range(COARSE_TOP):
        pairs.append(("up", band, (band, HOP_HIGH), (band + 1, HOP_HIGH - step)))
        pairs.append(("down", band, (band + 1, HOP_LOW), (band, HOP_LOW + step)))
    return pairs


def hop_steps(current, pairs, lsb):
    """Move of the DAC current at each hop, in fine steps: (direction, band,
    move). A missing or unusable current fails."""
    if not np.isfinite(lsb) or lsb <= 0:
        raise SimulationError(f"fine step of {lsb} A: no hop can be read against it")
    steps = []
    for direction, band, before, after in pairs:
        for code in (before, after):
            value = current.get(code)
            if value is None or not np.isfinite(value) or value <= 0:
                raise SimulationError(f"DAC current at codes {code} is {value}")
        steps.append((direction, band, (current[after] - current[before]) / lsb))
    return steps


def worst_hop(steps):
    """The hop whose move is largest either way."""
    if not steps:
        raise SimulationError("no hops measured")
    return max(steps, key=lambda step: abs(step[2]))


def hop_codes(pairs):
    return sorted({code for _, _, before, after in pairs for code in (before, after)})


def deck(hops=()):
    high = supply()
    lines = ["* fine DAC currents at coarse code 32",
             f".include {header()}",
             f".include {netlist()}",
             # Tighten the tolerances, because a fine LSB is a few parts in 10^4 of the total.
             ".options reltol=1e-7 abstol=1e-16 vntol=1e-10",
             "Vdd vdd 0 {vdd}",
             "Vbias_en bias_en_src 0 {vdd}",
             f"Rbias_en bias_en_src bias_en {DRIVE_OHMS}",
             "Vring_en ring_en_src 0 {vdd}",
             f"Rring_en ring_en_src ring_en {DRIVE_OHMS}",
             "Xbias vdd 0 bias_en ring_en vbp bias",
             "Xdac vdd 0 vbp " + " ".join(CODE_PORTS) + " idac dump dac",
             "Vidac idac 0 1",
             "Vdump dump 0 1"]
    for port in CODE_PORTS:
        lines += [f"V{port} {port}_src 0 0", f"R{port} {port}_src {port} {DRIVE_OHMS}"]

    # one operating point a code, each printed at once
    lines.append(".control")
    for fine in FINE_CODES:
        lines += [f"alter Vidac dc={VCTL_HELD}", f"alter Vdump dc={VCTL_HELD}"]
        lines += [f"alter V{port} dc={high * level}" for port, level in levels(fine).items()]
        lines += ["op", f"let i_fine{fine} = i(vidac)", f"print i_fine{fine}"]
    for coarse, fine in hops:
        lines += [f"alter V{port} dc={high * level}" for port, level in levels(fine, coarse).items()]
        lines += ["op", f"let i_hop_{coarse}_{fine} = i(vidac)", f"print i_hop_{coarse}_{fine}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    step = band_step()
    print(f"dac bench, corner {corner()}, coarse code {COARSE}, hops by {step} fine codes", flush=True)
    pairs = hop_pairs(step)
    codes = hop_codes(pairs)
    log = run(deck(codes), "fine_msb")
    names = [f"i_fine{fine}" for fine in FINE_CODES]
    hop_names = {code: f"i_hop_{code[0]}_{code[1]}" for code in codes}
    current = measures(log, names + list(hop_names.values()))
    for name in names:
        if not np.isfinite(current[name]) or current[name] <= 0:
            raise SimulationError(f"{name} = {current[name]}: the DAC delivers no current")

    lsb = (current["i_fine127"] - current["i_fine0"]) / FINE_TOP
    if lsb <= 0:
        raise SimulationError(f"fine LSB of {lsb} A: the fine DAC does not rise with its code")
    dnl = (current["i_fine64"] - current["i_fine63"]) / lsb - 1

    for fine in FINE_CODES:
        print(f"i_fine{fine}_ua = {current[f'i_fine{fine}'] * 1e6:.6f}")
    print(f"lsb_na = {lsb * 1e9:.5f}")
    print(f"msb_dnl_signed_lsb = {dnl:.5f}")
    print(f"msb_dnl_lsb = {abs(dnl):.5f}")

    # band hops against the logic's band step
    steps = hop_steps({code: current[name] for code, name in hop_names.items()}, pairs, lsb)
    units = [step + move for direction, _, move in steps if direction == "up"]
    direction, band, move = worst_hop(steps)
    print(f"coarse unit over the {len(units)} band boundaries: {min(units):.3f} to {max(units):.3f} fine steps")
    print(f"largest hop move: {move:+.4f} fine steps, {direction} from band {band if direction == 'up' else band + 1}")
    print(f"coarse_unit_lsb = {np.mean(units):.3f}")
    print(f"band_step = {step}")
    print(f"hop_step_signed_lsb = {move:.4f}")
    print(f"hop_step_lsb = {abs(move):.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
