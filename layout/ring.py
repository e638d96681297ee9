"""Ring cell layout"""

import sys

import gdstk

# device sizes: type, total width and length in um, fingers, and the schematic's devices
# (a device with m > 1 in the schematic has its total width here)
DEVICES = {
    # ring stages, holds and phase buffers
    "ring_p": ("p", 10, 0.15, 4),       # XMPiP, XMPiN
    "ring_n": ("n", 3, 0.3, 2),         # XMNiP, XMNiN
    "cross": ("n", 0.8, 0.3, 1),        # XMXiP, XMXiN
    "hold": ("n", 3, 0.15, 2),          # XMST1P, XMST2N, XMSD*
    "buf_p": ("p", 2.5, 0.15, 1),       # phasebuf XMP
    "buf_n": ("n", 0.84, 0.15, 1),      # phasebuf XMN
    "switch_n": ("n", 10, 0.15, 4),      # XMINJ
    "switch_p": ("p", 10, 0.15, 4),      # XMINJP
    # sampler core
    "clk_p": ("p", 4, 0.15, 2),         # XMCP
    "clk_n": ("n", 6, 0.15, 4),         # XMCN
    "tail": ("p", 8, 0.15, 4),          # XMT
    "pair": ("p", 10, 0.18, 4),         # XMP1, XMP2
    "comp": ("p", 10, 0.18, 4),         # XMK1, XMK2
    "latch_p": ("p", 3, 0.15, 2),       # XML1, XML2
    "latch_n": ("n", 1.5, 0.15, 2),     # XML3, XML4
    "reset": ("n", 0.5, 0.15, 1),       # XMR1 to XMR4
    "out_p": ("p", 0.84, 0.15, 1),      # XMIP1, XMIP2
    "out_n": ("n", 0.84, 0.15, 1),      # XMIN1, XMIN2
    "sr_p": ("p", 1, 0.15, 1),          # XMQP*, XMBP*
    "sr_n": ("n", 1, 0.15, 1),          # XMQN*, XMBN*
    # dummy sampler inputs
    "dummy": ("p", 20, 0.18, 8),        # XMDP2, XMDN2, XMDP4, XMDN4
    # injection, enable and bb inverters
    "inv_inj_p": ("p", 2.5, 0.15, 2),     # XMIVP
    "inv_inj_n": ("n", 1.25, 0.15, 1),     # XMIVN
    "inv_en_p": ("p", 1.68, 0.15, 2),   # XMENP
    "inv_en_n": ("n", 0.84, 0.15, 1),   # XMENN
    "bb1_p": ("p", 0.84, 0.15, 1),      # XMB1P
    "bb1_n": ("n", 0.42, 0.15, 1),      # XMB1N
    "bb2_p": ("p", 1.68, 0.15, 2),      # XMB2P
    "bb2_n": ("n", 0.84, 0.15, 1),      # XMB2N
}

# layers
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM = (93, 44), (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# rule-derived spacings (um)
CUT = 0.17            # licon and mcon
SD = 0.29             # contacted source or drain: cut plus 0.06 to each gate
RISER = 0.23          # met1 riser width
PAD = 0.26            # met1 or met2 width at a via1
TRACK = 0.28          # met2 track height, enough for via2
GAP = 0.3             # between devices in a row
RAIL = (-1.1, -0.6)   # rail met1 in row coordinates
WELL_EDGE = 1.24      # n-well and tap implant beyond the rail side, in row coordinates
IMPLANT_EDGE = 1.2
CHANNEL_CLEAR = 0.75  # facing diffusion edge to the nearest track centre

RAILS = ("vss", "vdd", "vring")

lib = gdstk.Library()
top = lib.new_cell("ring")
risers = []           # (channel, net, x, y, direction toward the channel)
links = []            # (net, x, y) of met3 from a via stack up to the sampler channel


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
    """One row of devices of one type, its rail and taps, facing a channel.

    Row coordinates (v) run from the rail side toward the channel, and every
    diffusion ends at v = height, so that all gate contacts and drain straps
    line up along the channel.
    """

    def __init__(self, kind, rail, y, sign, channel, height):
        self.kind, self.rail, self.y, self.sign, self.channel = kind, rail, y, sign, channel
        self.height = height
        self.x = 0.0
        self.start = None

    def v(self, value):
        return self.y + self.sign * value

    def box(self, layer, x0, v0, x1, v1):
        box(layer, x0, self.v(v0), x1, self.v(v1))

    def riser(self, net, x, v):
        # met1 from a terminal to the channel, joined to the net's track there
        risers.append((self.channel, net, x, self.v(v), self.sign))

    def band(self, x0, x1):
        # met1 along the drain straps
        self.box(MET1, x0, self.height - 0.25, x1, self.height - 0.02)

    def jog(self, x):
        # met1 from the drain straps up to a gate contact
        self.box(MET1, x - RISER / 2, self.height - 0.25, x + RISER / 2, self.height + 0.44)

    def gate_bridge(self, x0, x1):
        # li between two gate strips
        self.box(LI, x0, self.height + 0.24, x1, self.height + 0.41)

    def via_stack(self, net, x, gate=False):
        # via1 and via2 on a drain strap or a gate contact, and met3 on to the far channel
        y = self.v(self.height + 0.325 if gate else self.height - 0.135)
        via1(x, y)
        box(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        via2(x, y)
        links.append((net, x, y))

    def device(self, size, drain, gate, source, at=None, rise="dgs", gate_column=None, drain_column=0,
               source_column=0):
        # rise: terminals with a riser to the channel (d, g, s), a gate contact
        # for a jog (j), or a via stack up from the gate (v); drain_column and
        # source_column pick a riser's column among the drains or sources
        kind, width, length, fingers = DEVICES[size]
        assert kind == self.kind
        if at is not None:
            self.x = at
        x0 = self.x
        if self.start is None:
            self.start = x0
        finger = round(width / fingers, 3)
        assert abs(finger * 200 - round(finger * 200)) < 1e-6, f"{size}: finger off the 5 nm grid"
        top_v, bottom_v = self.height, self.height - finger
        pitch = length + SD
        column = [x0 + SD / 2 + index * pitch for index in range(fingers + 1)]
        gates = [c + SD / 2 + length / 2 for c in column[:-1]]
        shorted = drain == source
        is_source = [shorted or index % 2 == 0 for index in range(fingers + 1)]
        gate_to_rail = gate in RAILS
        # the gate rises beside the source column when the source is a rail
        if gate_column is None:
            gate_column = 0 if source == self.rail else 2
        gate_x = column[gate_column] if gate_column < 0 else x0 + SD / 2 + gate_column * pitch

        # diffusion and gates
        length_sd = fingers * length + (fingers + 1) * SD
        self.box(DIFF, x0, bottom_v, x0 + length_sd, top_v)
        top_gate = top_v + 0.49
        for g in gates:
            self.box(POLY, g - length / 2, bottom_v - 0.13, g + length / 2, top_gate)
        self.box(POLY, gates[0] - 0.215, top_v + 0.16, gates[-1] + 0.215, top_gate)
        self.box(NPC, gates[0] - 0.315, top_v + 0.14, gates[-1] + 0.315, top_v + 0.51)
        for g in gates:
            self.box(LICON, g - 0.085, top_v + 0.24, g + 0.085, top_v + 0.41)
        strip = (min(gates[0] - 0.215, gate_x - 0.145), max(gates[-1] + 0.215, gate_x + 0.145))
        self.box(LI, strip[0], top_v + 0.24, strip[1], top_v + 0.41)

        # contacts on every source and drain column
        count = max(1, int((finger - 0.16 - CUT) / 0.34) + 1)
        span = count * CUT + (count - 1) * CUT
        first = bottom_v + (finger - span) / 2
        for c, is_source_column in zip(column, is_source):
            for index in range(count):
                v = first + index * 0.34
                self.box(LICON, c - 0.085, v, c + 0.085, v + CUT)
            self.box(LI, c - 0.085, -0.40 if is_source_column else bottom_v, c + 0.085, top_v)
            if is_source_column:
                self.box(MCON, c - 0.085, -0.40, c + 0.085, -0.23)
            else:
                self.box(MCON, c - 0.085, top_v - 0.22, c + 0.085, top_v - 0.05)

        # source strap below, drain strap over the diffusion
        sources = [c for c, s in zip(column, is_source) if s]
        drains = [c for c, s in zip(column, is_source) if not s]
        self.box(MET1, sources[0] - 0.145, -0.43, sources[-1] + 0.145, -0.20)
        if source == self.rail:
            self.box(MET1, sources[0] - 0.145, RAIL[1], sources[-1] + 0.145, -0.20)
        elif "s" in rise:
            self.riser(source, sources[source_column], -0.43)
        if drains:
            self.band(drains[0] - 0.145, drains[-1] + 0.145)
            if "d" in rise:
                self.riser(drain, drains[drain_column], top_v - 0.25)

        # gate contact: up to the channel, down to the rail, or none where li joins the gate
        if "g" in rise or "j" in rise or "v" in rise or gate_to_rail:
            self.box(MCON, gate_x - 0.085, top_v + 0.24, gate_x + 0.085, top_v + 0.41)
            self.box(MET1, gate_x - 0.145, top_v + 0.21, gate_x + 0.145, top_v + 0.44)
        if gate_to_rail:
            assert gate == self.rail == source
            self.box(MET1, gate_x - RISER / 2, -0.2, gate_x + RISER / 2, top_v + 0.44)
        elif "g" in rise:
            self.riser(gate, gate_x, top_v + 0.21)
        elif "v" in rise:
            self.via_stack(gate, gate_x, gate=True)

        self.x = max(x0 + length_sd, gate_x + 0.145) + GAP
        self.end = self.x - GAP
        return {"gate": gate_x, "drain": column[1], "strip": strip,
                "band": (drains[0] - 0.145, drains[-1] + 0.145) if drains else None}

    def finish(self, x0, x1):
        # rail, taps and implants under the whole row
        self.box(MET1, x0, RAIL[0], x1, RAIL[1])
        self.box(TAP, x0 + 0.1, -1.055, x1 - 0.1, -0.645)
        self.box(LI, x0 + 0.14, -0.935, x1 - 0.14, -0.765)
        cuts(LICON, x0 + 0.25, x1 - 0.25, self.v(-0.85), pitch=0.51)
        cuts(MCON, x0 + 0.25, x1 - 0.25, self.v(-0.85), pitch=0.51)
        device_implant, tap_implant = (PSDM, NSDM) if self.kind == "p" else (NSDM, PSDM)
        self.box(tap_implant, x0 - 0.03, -IMPLANT_EDGE, x1 + 0.03, -0.52)
        self.box(device_implant, x0 - 0.03, -0.52, x1 + 0.03, self.height + 0.125)
        if self.kind == "p":
            self.box(NWELL, x0 - 0.2, -WELL_EDGE, x1 + 0.2, self.height + 0.2)
        label(self.rail, MET1, (x0 + 0.5, self.v(sum(RAIL) / 2)))


def label(net, layer, point):
    top.add(gdstk.Label(net, point, layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def channel(bottom, order, spacing=0.14):
    """Track centres of one channel, from its lowest track upward."""
    return {net: bottom + index * (TRACK + spacing) for index, net in enumerate(order)}


def route(name, tracks, links, ports, equal=()):
    """Risers, via1s and met2 tracks of one channel; nets with no track join straight across."""
    spans, direct = {}, {}
    for chan, net, x, y, sign in risers:
        if chan != name:
            continue
        if net not in tracks:
            direct.setdefault(net, []).append((x, y))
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
    for net, x, y in links:
        spans.setdefault(net, []).append(x)
        via2(x, tracks[net])
    if equal:
        # lengthen the shorter tracks to the longest, inward from the cell's ends
        length = max(max(spans[n]) - min(spans[n]) for n in equal)
        left = min(min(spans[n]) for n in equal)
        right = max(max(spans[n]) for n in equal)
        for net in equal:
            start = min(max(spans[net]) - length, right - length)
            spans[net].append(max(start, left))
            spans[net].append(max(start, left) + length)
    for net, xs in spans.items():
        yt = tracks[net]
        box(MET2, min(xs) - 0.16, yt - TRACK / 2, max(xs) + 0.16, yt + TRACK / 2)
        if net in ports:
            label(net, MET2, ((min(xs) + max(xs)) / 2, yt))
    for net, ends in direct.items():
        x = ends[0][0]
        assert all(abs(e[0] - x) < 0.01 for e in ends), net
        ys = [e[1] for e in ends]
        box(MET1, x - RISER / 2, min(ys), x + RISER / 2, max(ys))
        if net in ports:
            label(net, MET1, (x, sum(ys) / 2))


def check_risers():
    # two nets' risers in one channel must not meet
    reach = {}
    for chan, net, x, y, sign in risers:
        if net not in TRACKS[chan]:
            reach.setdefault((chan, net), []).append(y)
    clash = []
    for a in range(len(risers)):
        for b in range(a + 1, len(risers)):
            ca, na, xa, ya, sa = risers[a]
            cb, nb, xb, yb, sb = risers[b]
            if ca != cb or na == nb or abs(xa - xb) >= PAD + 0.14:
                continue
            spans = []
            for chan, net, y, sign in ((ca, na, ya, sa), (cb, nb, yb, sb)):
                if net in TRACKS[chan]:
                    spans.append(sorted((y, TRACKS[chan][net] + sign * 0.16)))
                else:
                    spans.append((min(reach[chan, net]), max(reach[chan, net])))
            (la, ha), (lb, hb) = spans
            if la < hb + 0.14 and lb < ha + 0.14:
                clash.append((ca, na, round(xa, 3), nb, round(xb, 3)))
    return clash


NEXT = {"p1": "p2", "p2": "p3", "p3": "p4", "p4": "n1", "n1": "n2", "n2": "n3", "n3": "n4", "n4": "p1"}
PREVIOUS = {b: a for a, b in NEXT.items()}
OTHER = {"p1": "n1", "n1": "p1", "p2": "n2", "n2": "p2", "p3": "n3", "n3": "p3", "p4": "n4", "n4": "p4"}
BUFFER_A = {node: ("pa" if node[0] == "p" else "na") + node[1] for node in NEXT}
BUFFER_B = {"p1": "sp1", "n1": "sn1", "p2": "bp2", "n2": "bn2", "p3": "pbo", "n3": "nbo", "p4": "bp4", "n4": "bn4"}
HALVES = ["n1", "p1", "n4", "p4", "n2", "p2", "p3", "n3"]
# Ring tracks go in phase order, so that neighbouring tracks are 45 degrees
# apart and never a node beside its complement, with p1 and n1 each between
# two ring tracks.
RING_NODES = ["n4", "n1", "p2", "n3", "p4", "p1", "n2", "p3"]
BUFFER_B_LOADS = ("sn1", "sp1", "bn2", "bp2", "bn4", "bp4")
PORTS = set(BUFFER_A.values()) | {"pbo", "nbo", "inj", "trk_clk", "ring_en", "bb"}
TRACKS = {}


def tallest(*sizes):
    return max(round(DEVICES[s][1] / DEVICES[s][3], 3) for s in sizes)


# ring stripe: NMOS row, channel, PMOS row on vring
height = tallest("ring_n", "cross", "hold", "buf_n", "switch_n")
ring_n = Row("n", "vss", 0.0, 1, "ring", height)
TRACKS["ring"] = channel(height + CHANNEL_CLEAR, RING_NODES)
height = tallest("ring_p", "buf_p", "switch_p")
ring_p = Row("p", "vring", max(TRACKS["ring"].values()) + CHANNEL_CLEAR + height, -1, "ring", height)

# eight node halves, with the injection switch between stage 1's two. The
# switch moves right by one buffer column, which centres it between the
# drains of the two buffers B, since the reversed p1 half has its drain a
# column in.
SWITCH_OFFSET = DEVICES["buf_n"][2] + SD
for node in HALVES:
    start = ring_n.x
    if node == "p1":
        # Source and drain change places between the two halves of the switch,
        # so that p1 and n1 each take five of its ten contact columns. inj and
        # inj_n come down on met3 straight onto the gates.
        start += SWITCH_OFFSET
        ring_p.device("switch_p", "p1", "inj_n", "n1", at=start, rise="dsv", gate_column=1, drain_column=-1)
        ring_n.device("switch_n", "n1", "inj", "p1", at=start, rise="dsv", gate_column=-2, source_column=-1)
        start = ring_n.x = max(ring_n.x, ring_p.x)

    # NMOS drains joined along their straps, on to both buffers' gates. The
    # node rises from the hold device, and from the far drain of the stage
    # PMOS, away from the stage's gate riser, which carries the node before.
    # The p1 half is the n1 half reversed, so that stage 1 and the sampler's
    # two inputs lie mirrored about the switch.
    mirror = node == "p1"

    def hold_device():
        if node in ("p1", "n2"):
            return ring_n.device("hold", node, "en_b", "vss", rise="dv", gate_column=2)
        return ring_n.device("hold", node, "vss", "vss", rise="d")

    def buffer_pair(buffer, rise):
        x = max(ring_n.x, ring_p.x)
        column = 2 if mirror else 0
        return (ring_n.device("buf_n", buffer[node], node, "vss", at=x, rise=rise, gate_column=column),
                ring_p.device("buf_p", buffer[node], node, "vring", at=x, rise=rise, gate_column=column))

    def stage_devices():
        stage = ring_n.device("ring_n", node, PREVIOUS[node], "vss", rise="g")
        return ring_p.device("ring_p", node, PREVIOUS[node], "vring", at=stage["gate"] - SD / 2, drain_column=-1)

    ring_n.x = ring_p.x = start
    if mirror:
        b_n, b_p = buffer_pair(BUFFER_B, "d")
        a_n, a_p = buffer_pair(BUFFER_A, "dj")
        ring_n.x = max(ring_n.x, ring_p.x)
        ring_n.device("cross", node, OTHER[node], "vss", rise="g")
        ring = stage_devices()
        hold = hold_device()
    else:
        hold = hold_device()
        ring = stage_devices()
        ring_n.device("cross", node, OTHER[node], "vss", rise="g")
        a_n, a_p = buffer_pair(BUFFER_A, "dj")
        b_n, b_p = buffer_pair(BUFFER_B, "d")
    for row, a, b, first in ((ring_n, a_n, b_n, hold), (ring_p, a_p, b_p, ring)):
        if mirror:
            row.band(a["gate"] - RISER / 2, first["band"][1])
            row.gate_bridge(b["strip"][1] - 0.1, a["strip"][0] + 0.1)
        else:
            row.band(first["band"][0], a["gate"] + RISER / 2)
            row.gate_bridge(a["strip"][1] - 0.1, b["strip"][0] + 0.1)
        row.jog(a["gate"])

    # buffer B of stages 1, 2 and 4 leaves on met3 from its PMOS drain
    if node[1] != "3":
        ring_p.via_stack(BUFFER_B[node], b_p["drain"])
    ring_n.x = ring_p.x = max(ring_n.x, ring_p.x)

# sampler stripe: NMOS row, channel, PMOS row on vdd
# The sampler's two inputs run between static tracks, ring_en, en_b and bb.
sampler_order = ["nq", "nqb", "trk_clk", "bbn", "setb", "resetb", "q", "qb", "outn", "outp",
                 "clkb", "xn", "xp", "tail", "inj", "inj_n", "ring_en", "sn1", "en_b", "sp1", "bb",
                 "bn4", "bp4", "bn2", "bp2"]
height = tallest("clk_n", "latch_n", "sr_n", "inv_inj_n")
sampler_n = Row("n", "vss", ring_p.y + WELL_EDGE + 0.3 + IMPLANT_EDGE, 1, "sampler", height)
TRACKS["sampler"] = channel(sampler_n.y + height + CHANNEL_CLEAR, sampler_order)
height = tallest("dummy", "pair", "tail")
sampler_p = Row("p", "vdd", max(TRACKS["sampler"].values()) + CHANNEL_CLEAR + height, -1, "sampler", height)

# input pair centred between the two stage-1 buffers B
link_x = {net: x for net, x, y in links}
core = ("comp", "pair", "tail", "pair", "comp")
width = sum(DEVICES[s][3] * DEVICES[s][2] + (DEVICES[s][3] + 1) * SD for s in core) + (len(core) - 1) * GAP
sampler_p.x = sampler_n.x = (link_x["sn1"] + link_x["sp1"] - width) / 2
for size, drain, gate, source in (("comp", "clkb", "sn1", "clkb"), ("pair", "xn", "sn1", "tail"),
                                  ("tail", "tail", "clkb", "vdd"), ("pair", "xp", "sp1", "tail"),
                                  ("comp", "clkb", "sp1", "clkb"), ("latch_p", "outn", "outp", "xn"),
                                  ("latch_p", "outp", "outn", "xp"), ("clk_p", "clkb", "trk_clk", "vdd")):
    sampler_p.device(size, drain, gate, source)
for size, drain, gate, source in (("reset", "xn", "clkb", "vss"), ("latch_n", "outn", "outp", "vss"),
                                  ("reset", "outn", "clkb", "vss"), ("clk_n", "clkb", "trk_clk", "vss"),
                                  ("reset", "outp", "clkb", "vss"), ("latch_n", "outp", "outn", "vss"),
                                  ("reset", "xp", "clkb", "vss")):
    sampler_n.device(size, drain, gate, source)

# output inverters, set-reset latch, bb driver, injection and enable inverters,
# with the dummy sampler inputs put in among them, each as near as it can go
# to the met3 from its buffer B
dummies = sorted((link_x[net], net) for net in ("bn2", "bp2", "bn4", "bp4"))
for p_size, n_size, drain, gate, n_drain, n_source in (
        ("out_p", "out_n", "setb", "outp", "setb", "vss"), ("out_p", "out_n", "resetb", "outn", "resetb", "vss"),
        ("sr_p", "sr_n", "q", "setb", "q", "nq"), ("sr_p", "sr_n", "q", "qb", "nq", "vss"),
        ("sr_p", "sr_n", "qb", "resetb", "qb", "nqb"), ("sr_p", "sr_n", "qb", "q", "nqb", "vss"),
        ("bb1_p", "bb1_n", "bbn", "q", "bbn", "vss"), ("bb2_p", "bb2_n", "bb", "bbn", "bb", "vss"),
        ("inv_inj_p", "inv_inj_n", "inj_n", "inj", "inj_n", "vss"),
        ("inv_en_p", "inv_en_n", "en_b", "ring_en", "en_b", "vss")):
    kind, width, length, fingers = DEVICES[p_size]
    while dummies and max(sampler_n.x, sampler_p.x) + fingers * length + (fingers + 1) * SD + GAP > dummies[0][0]:
        x, net = dummies.pop(0)
        sampler_p.device("dummy", "vdd", net, "vdd", at=max(sampler_p.x, x - SD / 2))
    x = max(sampler_n.x, sampler_p.x)
    sampler_p.device(p_size, drain, gate, "vdd", at=x)
    sampler_n.device(n_size, n_drain, gate, n_source, at=x)
for x, net in dummies:
    sampler_p.device("dummy", "vdd", net, "vdd", at=max(sampler_p.x, x - SD / 2))

clash = check_risers()
if clash:
    sys.exit(f"risers meet: {clash}")

# rails, taps and wells of both stripes over one width
right = max(ring_n.end, sampler_n.end, sampler_p.end) + 0.6
for row in (ring_n, ring_p, sampler_n, sampler_p):
    row.finish(-1.2, right)

# channels and the links between them on met3
route("ring", TRACKS["ring"], [], PORTS, equal=RING_NODES)
route("sampler", TRACKS["sampler"], links, PORTS, equal=BUFFER_B_LOADS)
for net, x, y in links:
    box(MET3, x - 0.165, y, x + 0.165, TRACKS["sampler"][net])
crowded = [(a, b) for a, b in zip(sorted(links, key=lambda l: l[1]), sorted(links, key=lambda l: l[1])[1:])
           if b[1] - a[1] < 0.63]
if crowded:
    sys.exit(f"met3 links too close: {crowded}")

# vss rails joined at the left end
for row in (ring_n, sampler_n):
    y = row.v(sum(RAIL) / 2)
    via1(-0.8, y)
    box(MET2, -0.985, y - 0.185, -0.615, y + 0.185)
    via2(-0.8, y)
box(MET3, -0.965, ring_n.v(sum(RAIL) / 2), -0.635, sampler_n.v(sum(RAIL) / 2))

lib.write_gds(sys.argv[1])
