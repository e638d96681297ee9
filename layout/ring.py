"""Ring cell layout"""

import sys

import gdstk

# device sizes: name, type, total width, length, fingers, drain, gate, source
# (a device with m > 1 in the schematic is given here by its total width)
DEVICES = {
    # ring stages, one row per node
    "ring_p": ("p", 10, 0.15, 4),
    "ring_n": ("n", 3, 0.3, 2),
    "cross": ("n", 0.8, 0.3, 1),
    "hold": ("n", 3, 0.15, 2),
    "buf_p": ("p", 2.5, 0.15, 2),
    "buf_n": ("n", 0.84, 0.15, 1),
    "switch_n": ("n", 8, 0.15, 4),
    "switch_p": ("p", 8, 0.15, 4),
    # sampler core
    "clk_p": ("p", 4, 0.15, 2),
    "clk_n": ("n", 6, 0.15, 4),
    "tail": ("p", 8, 0.15, 4),
    "pair": ("p", 10, 0.18, 4),
    "comp": ("p", 10, 0.18, 4),
    "latch_p": ("p", 3, 0.15, 2),
    "latch_n": ("n", 1.5, 0.15, 2),
    "reset": ("n", 0.5, 0.15, 1),
    "out_p": ("p", 0.84, 0.15, 1),
    "out_n": ("n", 0.84, 0.15, 1),
    "sr_p": ("p", 1, 0.15, 1),
    "sr_n": ("n", 1, 0.15, 1),
    # dummy sampler inputs
    "dummy": ("p", 20, 0.18, 8),
    # injection, enable and bb inverters
    "inv_inj_p": ("p", 2, 0.15, 2),
    "inv_inj_n": ("n", 1, 0.15, 1),
    "inv_en_p": ("p", 1.68, 0.15, 2),
    "inv_en_n": ("n", 0.84, 0.15, 1),
    "bb1_p": ("p", 0.84, 0.15, 1),
    "bb1_n": ("n", 0.42, 0.15, 1),
    "bb2_p": ("p", 1.68, 0.15, 2),
    "bb2_n": ("n", 0.84, 0.15, 1),
}

# layers
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM = (93, 44), (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# rule-derived spacings (um)
CUT = 0.17            # licon and mcon
SD = 0.29             # contacted source or drain: cut plus 0.06 to each gate
RISER = 0.23          # met1 riser width
PAD = 0.26            # met1 or met2 width at a via1
TRACK = 0.28          # met2 track height, enough for via2
GAP = 0.34            # between devices in a row
RAIL = (-1.1, -0.6)   # rail met1 in row coordinates
CHANNEL_CLEAR = 0.8   # tallest device's gate zone to the first track centre

RAILS = ("vss", "vdd", "vring")

lib = gdstk.Library()
top = lib.new_cell("ring")
risers = []           # (channel, net, x, y0, y1)
pins = {}             # net -> list of (channel, x)


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, x1, y, size=CUT, pitch=0.34):
    # fill a span with square cuts centred on y
    count = max(1, int((x1 - x0 - size) / pitch) + 1)
    start = (x0 + x1 - (count - 1) * pitch) / 2
    for index in range(count):
        x = start + index * pitch
        box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    box(MET1, x - PAD / 2, y - 0.16, x + PAD / 2, y + 0.16)
    box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    box(MET2, x - 0.185, y - TRACK / 2, x + 0.185, y + TRACK / 2)
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


class Row:
    """One row of devices of one type, its rail and taps, facing a channel."""

    def __init__(self, kind, rail, y, sign, channel):
        self.kind, self.rail, self.y, self.sign, self.channel = kind, rail, y, sign, channel
        self.x = 0.0
        self.start = None
        self.tallest = 0.0

    def v(self, value):
        return self.y + self.sign * value

    def box(self, layer, x0, v0, x1, v1):
        box(layer, x0, self.v(v0), x1, self.v(v1))

    def riser(self, net, x, v):
        # met1 from a terminal to the channel, joined to the net's track there
        risers.append((self.channel, net, x, self.v(v), self.sign))
        pins.setdefault(net, []).append((self.channel, x))

    def device(self, size, drain, gate, source, at=None):
        kind, width, length, fingers = DEVICES[size]
        assert kind == self.kind
        if at is not None:
            self.x = at
        x0 = self.x
        if self.start is None:
            self.start = x0
        finger = round(width / fingers, 3)
        pitch = length + SD
        column = [x0 + SD / 2 + index * pitch for index in range(fingers + 1)]
        gates = [c + SD / 2 + length / 2 for c in column[:-1]]
        shorted = drain == source
        is_source = [shorted or index % 2 == 0 for index in range(fingers + 1)]
        gate_to_rail = gate in RAILS
        gate_x = column[-1] + pitch if gate_to_rail else x0 + SD / 2 + 2 * pitch
        self.tallest = max(self.tallest, finger)

        # diffusion and gates
        length_sd = fingers * length + (fingers + 1) * SD
        self.box(DIFF, x0, 0, x0 + length_sd, finger)
        top_gate = finger + 0.49
        for g in gates:
            self.box(POLY, g - length / 2, -0.13, g + length / 2, top_gate)
        self.box(POLY, gates[0] - 0.215, finger + 0.16, gates[-1] + 0.215, top_gate)
        self.box(NPC, gates[0] - 0.315, finger + 0.14, gates[-1] + 0.315, finger + 0.51)
        for g in gates:
            self.box(LICON, g - 0.085, finger + 0.24, g + 0.085, finger + 0.41)
        self.box(LI, gates[0] - 0.215, finger + 0.24, max(gates[-1] + 0.215, gate_x + 0.145), finger + 0.41)

        # contacts on every source and drain column
        count = max(1, int((finger - 0.16 - CUT) / 0.34) + 1)
        span = count * CUT + (count - 1) * CUT
        first = (finger - span) / 2
        for c, source_column in zip(column, is_source):
            for index in range(count):
                v = first + index * 0.34
                self.box(LICON, c - 0.085, v, c + 0.085, v + CUT)
            self.box(LI, c - 0.085, -0.40 if source_column else 0, c + 0.085, finger)
            if source_column:
                self.box(MCON, c - 0.085, -0.40, c + 0.085, -0.23)
            else:
                self.box(MCON, c - 0.085, finger - 0.22, c + 0.085, finger - 0.05)

        # source strap below, drain strap over the diffusion
        sources = [c for c, s in zip(column, is_source) if s]
        drains = [c for c, s in zip(column, is_source) if not s]
        self.box(MET1, sources[0] - 0.145, -0.43, sources[-1] + 0.145, -0.20)
        if source == self.rail:
            self.box(MET1, sources[0] - 0.145, RAIL[1], sources[-1] + 0.145, -0.20)
        else:
            self.riser(source, column[0], -0.43)
        if drains:
            self.box(MET1, drains[0] - 0.145, finger - 0.25, drains[-1] + 0.145, finger - 0.02)
            self.riser(drain, column[1], finger - 0.25)

        # gate contact: up to the channel, or down to the rail
        self.box(MCON, gate_x - 0.085, finger + 0.24, gate_x + 0.085, finger + 0.41)
        self.box(MET1, gate_x - 0.145, finger + 0.21, gate_x + 0.145, finger + 0.44)
        if gate_to_rail:
            assert gate == self.rail
            self.box(MET1, gate_x - RISER / 2, RAIL[1], gate_x + RISER / 2, finger + 0.44)
        else:
            self.riser(gate, gate_x, finger + 0.21)

        self.x = max(x0 + length_sd, gate_x + 0.145) + GAP
        self.end = self.x - GAP
        return gate_x

    def finish(self, x0=None, x1=None):
        # rail, taps and implants under the whole row
        x0 = self.start - 0.3 if x0 is None else x0
        x1 = self.end + 0.3 if x1 is None else x1
        self.box(MET1, x0, RAIL[0], x1, RAIL[1])
        self.box(TAP, x0 + 0.1, -1.055, x1 - 0.1, -0.645)
        self.box(LI, x0 + 0.14, -0.935, x1 - 0.14, -0.765)
        cuts(LICON, x0 + 0.25, x1 - 0.25, self.v(-0.85), pitch=0.51)
        cuts(MCON, x0 + 0.25, x1 - 0.25, self.v(-0.85), pitch=0.51)
        device_implant, tap_implant = (PSDM, NSDM) if self.kind == "p" else (NSDM, PSDM)
        self.box(tap_implant, x0 - 0.03, -1.2, x1 + 0.03, -0.52)
        self.box(device_implant, x0 - 0.03, -0.52, x1 + 0.03, self.tallest + 0.125)
        if self.kind == "p":
            self.box(NWELL, x0 - 0.2, -1.24, x1 + 0.2, self.tallest + 0.2)
        label(self.rail, MET1, (x0 + 0.5, self.v(sum(RAIL) / 2)))
        return x0, x1


def label(net, layer, point):
    top.add(gdstk.Label(net, point, layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def channel(name, bottom, order, spacing):
    """Track centres of one channel, from its lowest track upward."""
    tracks, y = {}, bottom
    for net in order:
        if net is None:
            y += spacing
            continue
        if isinstance(net, tuple):
            for shared in net:
                tracks[shared] = y
        else:
            tracks[net] = y
        y += TRACK + spacing
    return tracks, y


def route(name, tracks, links, ports, equal=()):
    """Risers, via1s and met2 tracks of one channel."""
    spans = {}
    for chan, net, x, y, sign in risers:
        if chan != name or net in RAILS:
            continue
        yt = tracks[net]
        box(MET1, x - RISER / 2, y, x + RISER / 2, yt)
        near = [v for v in spans.get(net, []) if abs(v - x) < 0.45]
        if near:
            # share the via of a riser just beside this one
            box(MET1, min(x, near[0]) - PAD / 2, yt - 0.16, max(x, near[0]) + PAD / 2, yt + 0.16)
            continue
        via1(x, yt)
        spans.setdefault(net, []).append(x)
    for net, x in links.items():
        if net in tracks:
            spans.setdefault(net, []).append(x)
            via2(x, tracks[net])
    if equal:
        length = max(max(spans[n]) - min(spans[n]) for n in equal)
        for net in equal:
            spans[net].append(min(spans[net]) + length)
    for net, xs in spans.items():
        yt = tracks[net]
        box(MET2, min(xs) - 0.16, yt - TRACK / 2, max(xs) + 0.16, yt + TRACK / 2)
        if net in ports:
            label(net, MET2, ((min(xs) + max(xs)) / 2, yt))


def check_risers():
    # two nets' risers in one channel must not meet
    clash = []
    for a in range(len(risers)):
        for b in range(a + 1, len(risers)):
            ca, na, xa, ya, sa = risers[a]
            cb, nb, xb, yb, sb = risers[b]
            if ca != cb or na == nb or abs(xa - xb) >= PAD + 0.14:
                continue
            ta, tb = TRACKS[ca][na], TRACKS[cb][nb]
            la, ha = sorted((ya, ta + sa * 0.16))
            lb, hb = sorted((yb, tb + sb * 0.16))
            if la < hb + 0.14 and lb < ha + 0.14:
                clash.append((ca, na, round(xa, 3), nb, round(xb, 3)))
    return clash


NEXT = {"p1": "p2", "p2": "p3", "p3": "p4", "p4": "n1", "n1": "n2", "n2": "n3", "n3": "n4", "n4": "p1"}
PREVIOUS = {b: a for a, b in NEXT.items()}
OTHER = {"p1": "n1", "n1": "p1", "p2": "n2", "n2": "p2", "p3": "n3", "n3": "p3", "p4": "n4", "n4": "p4"}
BUFFER_A = {node: ("pa" if node[0] == "p" else "na") + node[1] for node in NEXT}
BUFFER_B = {"p1": "sp1", "n1": "sn1", "p2": "bp2", "n2": "bn2", "p3": "pbo", "n3": "nbo", "p4": "bp4", "n4": "bn4"}
HALVES = ["n1", "p1", "n2", "p2", "n4", "p4", "n3", "p3"]
RING_NODES = list(NEXT)


def tallest(*sizes):
    return max(round(DEVICES[s][1] / DEVICES[s][3], 3) for s in sizes)


# ring stripe: NMOS row, channel, PMOS row on vring
ring_n = Row("n", "vss", 0.0, 1, "ring")
ring_order = ["outA", "outB", "en_b", "inj", "p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4", "inj_n"]
bottom = tallest("ring_n", "cross", "hold", "buf_n", "switch_n") + CHANNEL_CLEAR
TRACKS = {}
shared = [tuple(BUFFER_A.values()), tuple(BUFFER_B.values())]
TRACKS["ring"], height = channel("ring", bottom, shared + ring_order[2:], 0.3)
ring_p = Row("p", "vring", height - 0.3 + CHANNEL_CLEAR + tallest("ring_p", "buf_p", "switch_p"), -1, "ring")

# eight node halves, with the injection switch between stage 1's two
links = {}
for node in HALVES:
    start = ring_n.x
    if node == "p1":
        ring_p.device("switch_p", "p1", "inj_n", "n1", at=start)
        gate = ring_n.device("switch_n", "p1", "inj", "n1", at=start)
        links["inj"], links["inj_n"] = gate - 0.88, gate + 0.88
        start = ring_n.x = max(ring_n.x, ring_p.x)
    ring_n.device("ring_n", node, PREVIOUS[node], "vss", at=start)
    ring_p.device("ring_p", node, PREVIOUS[node], "vring", at=start + 0.3)
    ring_n.device("cross", node, OTHER[node], "vss")
    gate = ring_n.device("hold", node, "en_b" if node in ("p1", "n2") else "vss", "vss")
    if node == "p1":
        links["en_b"] = gate
    for buffer in (BUFFER_A, BUFFER_B):
        x = max(ring_n.x, ring_p.x)
        ring_n.device("buf_n", buffer[node], node, "vss", at=x)
        ring_p.device("buf_p", buffer[node], node, "vring", at=x)
    if node[1] != "3":
        links[BUFFER_B[node]] = x + SD / 2 + DEVICES["buf_n"][2] + SD
    ring_n.x = ring_p.x = max(ring_n.x, ring_p.x)


# sampler stripe: NMOS row, channel, PMOS row on vdd
sampler_order = ["bn2", "bp2", "bn4", "bp4", "nq", "nqb", "trk_clk", "ring_en", "bbn", "bb", "setb", "resetb",
                 "q", "qb", "outn", "outp", "clkb", "xn", "xp", "tail", "inj", "inj_n", "en_b", "sn1", "sp1"]
sampler_n = Row("n", "vss", ring_p.y + 2.74, 1, "sampler")
bottom = sampler_n.y + tallest("clk_n", "latch_n", "sr_n", "inv_inj_n") + CHANNEL_CLEAR
TRACKS["sampler"], height = channel("sampler", bottom, sampler_order, 0.14)
sampler_p = Row("p", "vdd", height - 0.14 + CHANNEL_CLEAR + tallest("dummy", "pair", "tail"), -1, "sampler")

# input pair between the two stage-1 buffers B
middle = (links["sn1"] + links["sp1"]) / 2
sampler_p.x = middle - 6.1
for size, drain, gate, source in (("comp", "clkb", "sn1", "clkb"), ("pair", "xn", "sn1", "tail"),
                                  ("tail", "tail", "clkb", "vdd"), ("pair", "xp", "sp1", "tail"),
                                  ("comp", "clkb", "sp1", "clkb"), ("latch_p", "outn", "outp", "xn"),
                                  ("latch_p", "outp", "outn", "xp"), ("clk_p", "clkb", "trk_clk", "vdd")):
    sampler_p.device(size, drain, gate, source)
sampler_n.x = middle - 6.1
for size, drain, gate, source in (("reset", "xn", "clkb", "vss"), ("latch_n", "outn", "outp", "vss"),
                                  ("reset", "outn", "clkb", "vss"), ("clk_n", "clkb", "trk_clk", "vss"),
                                  ("reset", "outp", "clkb", "vss"), ("latch_n", "outp", "outn", "vss"),
                                  ("reset", "xp", "clkb", "vss")):
    sampler_n.device(size, drain, gate, source)

# output inverters, set-reset latch, bb driver, injection and enable inverters
x = max(sampler_n.x, sampler_p.x)
for p_size, n_size, drain, gate, n_source in (("out_p", "out_n", "setb", "outp", "vss"),
                                               ("out_p", "out_n", "resetb", "outn", "vss"),
                                               ("sr_p", "sr_n", "q", "setb", "nq"),
                                               ("sr_p", "sr_n", "qb", "resetb", "nqb"),
                                               ("bb1_p", "bb1_n", "bbn", "q", "vss"),
                                               ("bb2_p", "bb2_n", "bb", "bbn", "vss"),
                                               ("inv_inj_p", "inv_inj_n", "inj_n", "inj", "vss"),
                                               ("inv_en_p", "inv_en_n", "en_b", "ring_en", "vss")):
    sampler_p.device(p_size, drain, gate, "vdd", at=x)
    sampler_n.device(n_size, drain, gate, n_source, at=x)
    x = max(sampler_n.x, sampler_p.x)
sampler_p.device("sr_p", "q", "qb", "vdd")
sampler_n.device("sr_n", "nq", "qb", "vss")
x = max(sampler_n.x, sampler_p.x)
sampler_p.device("sr_p", "qb", "q", "vdd", at=x)
sampler_n.device("sr_n", "nqb", "q", "vss", at=x)

# dummy sampler inputs on the other buffers B
for net in ("bn2", "bp2", "bn4", "bp4"):
    sampler_p.device("dummy", "vdd", net, "vdd", at=max(sampler_p.x, links[net] - 1.025))

clash = check_risers()
if clash:
    sys.exit(f"risers meet: {clash}")

# rails, taps and wells of both stripes over one width
right = max(ring_n.end, sampler_n.end, sampler_p.end) + 0.6
for row in (ring_n, ring_p, sampler_n, sampler_p):
    row.finish(-1.2, right)

# channels and the links between them on met3
PORTS = set(BUFFER_A.values()) | {"pbo", "nbo", "inj", "trk_clk", "ring_en", "bb"}
route("ring", TRACKS["ring"], links, PORTS, equal=RING_NODES)
route("sampler", TRACKS["sampler"], links, PORTS - {"inj"}, equal=("sn1", "sp1"))
for net, x in links.items():
    box(MET3, x - 0.165, TRACKS["ring"][net], x + 0.165, TRACKS["sampler"][net])

# vss rails joined at the left end
for row in (ring_n, sampler_n):
    y = row.v(sum(RAIL) / 2)
    via1(-0.8, y)
    box(MET2, -0.985, y - 0.185, -0.615, y + 0.185)
    via2(-0.8, y)
box(MET3, -0.965, ring_n.v(sum(RAIL) / 2), -0.635, sampler_n.v(sum(RAIL) / 2))

lib.write_gds(sys.argv[1])
