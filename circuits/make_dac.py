"""Ring DAC netlist writer."""

import sys

# usage: python3 circuits/make_dac.py COARSE_M BASE_M OUTPUT FINE_W FINE_L FINE_STACK
if len(sys.argv) != 7:
    sys.exit("usage: make_dac.py COARSE_M BASE_M OUTPUT FINE_W FINE_L FINE_STACK")
COARSE_M = int(sys.argv[1])     # coarse devices in a coarse unit
BASE_M = int(sys.argv[2])       # coarse devices in the base cell
OUT = sys.argv[3]
FINE_W, FINE_L = float(sys.argv[4]), float(sys.argv[5])
FINE_STACK = int(sys.argv[6])   # fine devices in series in a fine unit
COARSE_W, COARSE_L = 3, 8       # coarse device
COMMAND = "python3 circuits/make_dac.py " + " ".join(sys.argv[1:])


def fet(name, d, g, s, b, kind, w, l, m=1, note=""):
    w = float(w)
    ad = f"{0.29 * w:.4g}"
    pd = f"{2 * (w + 0.29):.4g}"
    w = f"{w:g}"
    mult = f" m={m} mult={m}" if m != 1 else ""
    tail = f" $ {note}" if note else ""
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={w} l={l} "
            f"ad={ad} as={ad} pd={pd} ps={pd}{mult}{tail}")


lines = ["* steered-current DAC for the ring supply regulator",
         f"* Written by circuits/make_dac.py ({COMMAND}); edit the script, not this file.",
         ".subckt dac vdd vss vbp coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 "
         "fine6 fine5 fine4 fine3 fine2 fine1 fine0 idac dump", ""]

lines += ["* base cell, always on",
          fet("MB", "idac", "vbp", "vdd", "vdd", "pfet", COARSE_W, COARSE_L, BASE_M,
              "sets f(0,0) through the replica, same device as the coarse unit"), ""]


def num(value):
    return f"{value:g}"


def bit(name, weight, src_w, src_l, src_m, sw_w, sw_m, drv_scale, route_um, src_note, sw_note, stack=1):
    out = [f"* {name}"]
    # input inverter, then two drivers so both switch gates turn within one inverter delay
    out.append(fet(f"MI{name}P", f"{name}_n", name, "vdd", "vdd", "pfet", 0.84, 0.15, 1, "input inverter, minimum load on the logic"))
    out.append(fet(f"MI{name}N", f"{name}_n", name, "vss", "vss", "nfet", 0.42, 0.15, 1, "input inverter"))
    dw_p = num(round(0.84 * drv_scale, 2))
    dw_n = num(round(0.42 * drv_scale, 2))
    note = "minimum, the switches are small" if drv_scale == 1 else f"{drv_scale}x minimum for the switch gates"
    out.append(fet(f"MD{name}P", f"{name}_d", f"{name}_n", "vdd", "vdd", "pfet", dw_p, 0.15, 1, note))
    out.append(fet(f"MD{name}N", f"{name}_d", f"{name}_n", "vss", "vss", "nfet", dw_n, 0.15, 1, note))
    out.append(fet(f"ME{name}P", f"{name}_o", f"{name}_d", "vdd", "vdd", "pfet", dw_p, 0.15, 1, note))
    out.append(fet(f"ME{name}N", f"{name}_o", f"{name}_d", "vss", "vss", "nfet", dw_n, 0.15, 1, note))
    # source and switch pair
    nodes = [f"{name}_s"] + [f"{name}_m{k}" for k in range(1, stack)] + ["vdd"]
    out.append(fet(f"MS{name}", nodes[0], "vbp", nodes[1], "vdd", "pfet", src_w, src_l, src_m, src_note))
    for k in range(1, stack):
        out.append(fet(f"MT{name}{k}", nodes[k], "vbp", nodes[k + 1], "vdd", "pfet", src_w, src_l, src_m,
                       "next device of the stack"))
    # Steer the unused current into dump, which the top level ties to vring. The
    # cell's source node then stays at the same level in both states, so a
    # switching bit shares no charge with the small idac node.
    out.append(fet(f"MO{name}", "idac", f"{name}_o", f"{name}_s", "vdd", "pfet", sw_w, 0.15, sw_m, sw_note))
    out.append(fet(f"MX{name}", "dump", f"{name}_d", f"{name}_s", "vdd", "pfet", sw_w, 0.15, sw_m, "dump switch, same as the output switch"))
    # wire
    wire = num(round(2 + 0.1 * route_um, 1))
    out.append(f"C{name}_in {name} vss 7f $ wire")
    out.append(f"C{name}_n {name}_n vss 3f $ wire")
    out.append(f"C{name}_d {name}_d vss {wire}f $ wire")
    out.append(f"C{name}_o {name}_o vss {wire}f $ wire")
    out.append(f"C{name}_s {name}_s vss {wire}f $ wire")
    for k in range(1, stack):
        out.append(f"C{name}_m{k} {name}_m{k} vss 2.5f $ wire")
    return out + [""]


for b in range(6, -1, -1):
    weight = 2 ** b
    area = FINE_W * FINE_L * FINE_STACK
    lines += bit(f"fine{b}", weight, FINE_W, FINE_L, weight, 1, 1, 1, 10 + 4 * weight,
                 (f"fine unit, {area:g} um2 of gate in the stack for the MSB DNL" if b == 0
                  else f"{weight} fine units, bottom of the stack"),
                 "output switch, drop under 1 mV at 2 uA", stack=FINE_STACK)

for b in range(5, -1, -1):
    weight = 2 ** b
    lines += bit(f"coarse{b}", weight, COARSE_W, COARSE_L, COARSE_M * weight, 1, max(1, weight // 4),
                 max(1, weight // 8), 12 + 4 * weight,
                 (f"coarse unit, {COARSE_M} devices make 65.9 to 66.2 fine units at the corners, the logic's band step of 66" if b == 0
                  else f"{weight} coarse units"),
                 "output switch, drop under 10 mV at full current")

lines += ["* shared routes",
          "Cdump dump vss 20f $ wire",
          "Cvbp vbp vss 40f $ wire",
          "Cidac idac vss 20f $ wire",
          ".ends dac"]

open(OUT, "w").write("\n".join(lines) + "\n")
