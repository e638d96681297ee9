"""Ring DAC netlist writer."""

import sys

# usage: python3 circuits/make_dac.py COARSE_M BASE_M OUTPUT FINE_W
if len(sys.argv) != 5:
    sys.exit("usage: make_dac.py COARSE_M BASE_M OUTPUT FINE_W")
COARSE_M = int(sys.argv[1])     # coarse devices in a coarse unit
BASE_M = int(sys.argv[2])       # coarse devices in the base cell
OUT = sys.argv[3]
FINE_W, FINE_L = float(sys.argv[4]), 20
COARSE_W, COARSE_L = 3, 8       # coarse device


def fet(name, d, g, s, b, kind, w, l, m=1, note=""):
    w = float(w)
    ad = f"{0.29 * w:.4g}"
    pd = f"{2 * (w + 0.29):.4g}"
    w = f"{w:g}"
    mult = f" m={m} mult={m}" if m != 1 else ""
    tail = f" $ {note}" if note else ""
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={w} l={l} "
            f"ad={ad} as={ad} pd={pd} ps={pd}{mult}{tail}")


lines = ["* steered-current ring supply DAC",
         "* Written by circuits/make_dac.py (python3 circuits/make_dac.py 15 564 circuits/dac.sp 3); edit the script, not this file.",
         ".subckt dac vdd vss vbp coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 "
         "fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring", ""]

lines += ["* base cell, always on",
          fet("MB", "vring", "vbp", "vdd", "vdd", "pfet", COARSE_W, COARSE_L, BASE_M,
              "sets f(0,0), same device as the coarse unit"), ""]


def num(value):
    return f"{value:g}"


def bit(name, weight, src_w, src_l, src_m, sw_w, sw_m, drv_scale, route_um, src_note, sw_note, stack=False):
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
    if stack:
        out.append(fet(f"MS{name}", f"{name}_s", "vbp", f"{name}_m", "vdd", "pfet", src_w, src_l, src_m, src_note))
        out.append(fet(f"MT{name}", f"{name}_m", "vbp", "vdd", "vdd", "pfet", src_w, src_l, src_m,
                       "upper half of the stack"))
    else:
        out.append(fet(f"MS{name}", f"{name}_s", "vbp", "vdd", "vdd", "pfet", src_w, src_l, src_m, src_note))
    out.append(fet(f"MO{name}", "vring", f"{name}_o", f"{name}_s", "vdd", "pfet", sw_w, 0.15, sw_m, sw_note))
    out.append(fet(f"MX{name}", "vss", f"{name}_d", f"{name}_s", "vdd", "pfet", sw_w, 0.15, sw_m, "dump switch, same as the output switch"))
    # wire
    wire = num(round(2 + 0.1 * route_um, 1))
    out.append(f"C{name}_in {name} vss 7f $ wire")
    out.append(f"C{name}_n {name}_n vss 3f $ wire")
    out.append(f"C{name}_d {name}_d vss {wire}f $ wire")
    out.append(f"C{name}_o {name}_o vss {wire}f $ wire")
    out.append(f"C{name}_s {name}_s vss {wire}f $ wire")
    if stack:
        out.append(f"C{name}_m {name}_m vss 2.5f $ wire")
    return out + [""]


for b in range(6, -1, -1):
    weight = 2 ** b
    sw_m = max(1, weight // 8)
    lines += bit(f"fine{b}", weight, FINE_W, FINE_L, weight, 1, sw_m, 1, 10 + 4 * weight,
                 "lower half of the fine unit, 120 um2 in all for the MSB DNL" if b == 0 else f"{weight} fine units, lower half",
                 "output switch, drop under 10 mV", stack=True)

for b in range(5, -1, -1):
    weight = 2 ** b
    lines += bit(f"coarse{b}", weight, COARSE_W, COARSE_L, COARSE_M * weight, 2, weight,
                 max(1, weight // 2), 20 + 8 * weight,
                 ("coarse unit, 15 devices make 77 fine units so bands overlap by 39%" if b == 0
                  else f"{weight} coarse units"),
                 "output switch, drop under 20 mV at full current")

lines += ["* shared routes",
          "Cvbp vbp vss 40f $ wire",
          "Cvring vring vss 30f $ wire",
          ".ends dac"]

open(OUT, "w").write("\n".join(lines) + "\n")
