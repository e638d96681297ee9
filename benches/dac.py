"""Fine DAC linearity at its MSB transition."""

import sys

import numpy as np

from ilcm.spice import SimulationError, corner, cpu_minutes, header, measures, netlist, run, supply

COARSE = 32
FINE_CODES = [0, 63, 64, 127]
FINE_TOP = 127
DRIVE_OHMS = 1000

# Hold the DAC's output and dump nodes at the replica's voltage near coarse
# code 32, about 1.2 V at every corner. In saturation the DAC's current moves
# by less than a part in 10^4 over the spread of that voltage.
VCTL_HELD = 1.2

CODE_PORTS = ([f"coarse{bit}" for bit in range(5, -1, -1)]
              + [f"fine{bit}" for bit in range(6, -1, -1)])


def levels(fine):
    bits = [(COARSE >> bit) & 1 for bit in range(5, -1, -1)]
    bits += [(fine >> bit) & 1 for bit in range(6, -1, -1)]
    return dict(zip(CODE_PORTS, bits))


def deck():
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
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    print(f"dac bench, corner {corner()}, coarse code {COARSE}", flush=True)
    log = run(deck(), "fine_msb")
    names = [f"i_fine{fine}" for fine in FINE_CODES]
    current = measures(log, names)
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
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
