"""Front-end core layout"""

import sys
from pathlib import Path

import klayout.db as db

# devices of circuits/core.spice, tia.spice and follower.spice
# MOS: model, w, l, nf, (drain, gate, source, body), in core net names
MOS = {
    "XMn1": ("nfet_01v8_lvt", 60, 0.25, 12, ("D1", "IN", "VSS", "VSS")),
    "XMnc": ("nfet_01v8", 20, 0.35, 4, ("OUT", "VBNCF", "D1", "VSS")),
    "XMp1": ("pfet_01v8", 100, 1, 10, ("P1", "VBPF", "VDDA", "VDDA")),
    "XMp1c": ("pfet_01v8", 100, 0.5, 10, ("OUT", "VBPCF", "P1", "VDDA")),
    "XMp2": ("pfet_01v8", 300, 1, 30, ("D1", "VBPF", "VDDA", "VDDA")),
    "XMp3": ("pfet_01v8", 130, 1, 13, ("D1", "GB0", "VDDA", "VDDA")),
    "XMp4": ("pfet_01v8", 270, 1, 27, ("D1", "GB1", "VDDA", "VDDA")),
    "XMg0": ("nfet_01v8", 1, 0.15, 1, ("GB0", "IB0", "VBPF", "VSS")),
    "XMh0": ("pfet_01v8", 1, 0.15, 1, ("GB0", "IB0", "VDDA", "VDDA")),
    "XMg1": ("nfet_01v8", 1, 0.15, 1, ("GB1", "IB1", "VBPF", "VSS")),
    "XMh1": ("pfet_01v8", 1, 0.15, 1, ("GB1", "IB1", "VDDA", "VDDA")),
    "XMb": ("nfet_01v8_lvt", 5, 0.15, 1, ("VDDA", "D1", "OUT", "VSS")),
    "XMpu": ("pfet_01v8", 120, 0.25, 12, ("OUT", "PU", "VDDA", "VDDA")),
    "XMs0": ("nfet_01v8_lvt", 24, 0.6, 4, ("N0", "RF0", "IN", "IN")),
    "XMs1": ("nfet_01v8_lvt", 48, 0.6, 8, ("N1", "RF1", "IN", "IN")),
    "XMs2": ("nfet_01v8_lvt", 10, 1, 2, ("N2", "RF1B", "IN", "IN")),
    "XMi1": ("nfet_01v8", 0.42, 0.15, 1, ("RF1B", "RF1", "VSS", "VSS")),
    "XMi2": ("pfet_01v8", 0.84, 0.15, 1, ("RF1B", "RF1", "VDDA", "VDDA")),
    "XMcl": ("nfet_01v8_lvt", 400, 0.15, 40, ("VDDA", "VCLAMPF", "IN", "IN")),
    "XMF": ("nfet_01v8_lvt", 320, 0.15, 32, ("VDDA", "OUT", "FOL", "FOL")),
    "XMS": ("nfet_01v8", 30, 1, 15, ("FOL", "VBNF", "VSS", "VSS")),
    "XMS0": ("nfet_01v8", 10, 1, 5, ("FOL", "G0", "VSS", "VSS")),
    "XMS1": ("nfet_01v8", 20, 1, 10, ("FOL", "G1", "VSS", "VSS")),
    "XPI0": ("pfet_01v8", 0.84, 0.15, 1, ("IB0N", "IB0", "VDDA", "VDDA")),
    "XNI0": ("nfet_01v8", 0.42, 0.15, 1, ("IB0N", "IB0", "VSS", "VSS")),
    "XNP0": ("nfet_01v8", 0.42, 0.15, 1, ("G0", "IB0", "VBNF", "VSS")),
    "XNO0": ("nfet_01v8", 0.42, 0.15, 1, ("G0", "IB0N", "VSS", "VSS")),
    "XPI1": ("pfet_01v8", 0.84, 0.15, 1, ("IB1N", "IB1", "VDDA", "VDDA")),
    "XNI1": ("nfet_01v8", 0.42, 0.15, 1, ("IB1N", "IB1", "VSS", "VSS")),
    "XNP1": ("nfet_01v8", 0.42, 0.15, 1, ("G1", "IB1", "VBNF", "VSS")),
    "XNO1": ("nfet_01v8", 0.42, 0.15, 1, ("G1", "IB1N", "VSS", "VSS")),
    "XCP": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPF", "VDDA", "VDDA")),
    "XCP2": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPF", "VDDA", "VDDA")),
    "XCP3": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPF", "VDDA", "VDDA")),
    "XCP4": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPF", "VDDA", "VDDA")),
    "XCP5": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPF", "VDDA", "VDDA")),
    "XCP6": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPF", "VDDA", "VDDA")),
    "XCP7": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPF", "VDDA", "VDDA")),
    "XCP8": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPF", "VDDA", "VDDA")),
    "XCP9": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPF", "VDDA", "VDDA")),
    "XCP10": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPF", "VDDA", "VDDA")),
    "XCPC": ("pfet_01v8", 13, 12, 1, ("VDDA", "VBPCF", "VDDA", "VDDA")),
    "XCNC": ("nfet_01v8", 12, 12, 1, ("VSS", "VBNCF", "VSS", "VSS")),
    "XCN": ("nfet_01v8", 12, 12, 1, ("VSS", "VBNF", "VSS", "VSS")),
    "XCN2": ("nfet_01v8", 12, 12, 1, ("VSS", "VBNF", "VSS", "VSS")),
    "XSN": ("nfet_01v8", 1, 1, 1, ("VDDA", "VBPC", "VBNF", "VSS")),
    "XCCL1": ("nfet_01v8", 12, 12, 1, ("VSS", "VCLAMPF", "VSS", "VSS")),
    "XCCL2": ("nfet_01v8", 12, 12, 1, ("VSS", "VCLAMPF", "VSS", "VSS")),
    "XCCL3": ("nfet_01v8", 12, 12, 1, ("VSS", "VCLAMPF", "VSS", "VSS")),
    "XCCL4": ("nfet_01v8", 12, 12, 1, ("VSS", "VCLAMPF", "VSS", "VSS")),
    "XCCL5": ("nfet_01v8", 12, 12, 1, ("VSS", "VCLAMPF", "VSS", "VSS")),
}

# res_high_po: w, l, segments in series, (first, second)
RESISTORS = {
    "XR0": (0.69, 41.34, 1, ("IN", "OUT")),
    "XR1": (0.69, 41.79, 1, ("N0", "OUT")),
    "XR2": (0.69, 16.28, 1, ("N1", "OUT")),
    "XRP": (0.35, 18, 1, ("VBP", "VBPF")),
    "XRPC": (0.35, 200, 10, ("VBPC", "VBPCF")),
    "XRNC": (0.35, 200, 10, ("VBNC", "VBNCF")),
    "XRN": (0.35, 85, 10, ("VBN", "VBNF")),
    "XRCL": (0.35, 50, 3, ("VCLAMP", "VCLAMPF")),
    "XRpu": (0.35, 200, 10, ("VBPU", "PU")),
}

# cap_mim_m3_1: w, l, (top plate, bottom plate)
MIMS = {
    "XCf": (8.43, 8.43, ("OUT", "IN")),
    "XCpu": (8.5, 8.5, ("PU", "IN")),
    "XCinj": (6.92, 6.92, ("IN", "INJ")),
    "XCf2": (4.3, 4.3, ("OUT", "N2")),
}

PORTS = ["VDDA", "VSS", "IN", "INJ", "FOL", "RF1", "RF0", "IB1", "IB0",
         "VBP", "VBPC", "VBNC", "VBN", "VBPU", "VCLAMP"]

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "boundary": (235, 4),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

SD = 0.29             # source/drain column between gates
TRACK = 0.3           # met2 track width
WIDE_TRACK = 0.6
TRACK_SPACE = 0.3
WIDE_NETS = {"VDDA", "VSS"}
QUIET = ("IN", "D1", "OUT", "FOL")
QUIET_SPACE = 0.8     # space after a quiet net's track, which has no shield beside it
TRUNK = 0.4           # met3 trunk width
# Columns that keep met1 along their length: the large-hit current paths, and the sources of Mn1 and the
# follower, where an li column's few hundred ohms would degenerate gm. Every other column is li with a met1
# stub at its pin, because a small current crosses li harmlessly and li couples far less than met1.
STRAPPED = {"XMcl": ("VDDA", "IN"), "XMpu": ("OUT", "VDDA"), "XMn1": ("VSS",), "XMF": ("FOL",)}
TRUNK_PITCH = 0.8


def um(value):
    return int(round(value * 200)) * 5


class Block:
    """Shapes and pins of one device group, in its own coordinates."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.pins = []          # (net, x, y, direction, layer)
        self.nwell = False
        self.keepout = []       # boxes that no met3 trunk may cross

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pin(self, net, x, y, direction, layer="met1"):
        self.pins.append((net, x, y, direction, layer))

    def bbox(self, layers=None):
        boxes = [s for s in self.shapes if layers is None or s[0] in layers]
        return (min(b[1] for b in boxes), min(b[2] for b in boxes),
                max(b[3] for b in boxes), max(b[4] for b in boxes))

    def height(self):
        return self.bbox(("diff", "tap", "poly", "met1", "met4", "met3", "li"))[3]

    def mirrored(self):
        """The block upside down in its own height: gates below, pins pointing the other way."""
        flipped = Block(self.name)
        _, y0, _, y1 = self.bbox()
        for layer, a, b, c, d in self.shapes:
            flipped.rect(layer, a, y0 + y1 - d, c, y0 + y1 - b)
        for net, x, y, direction, layer in self.pins:
            flipped.pin(net, x, y0 + y1 - y, "up" if direction == "down" else "down", layer)
        flipped.nwell = self.nwell
        flipped.keepout = [(a, y0 + y1 - d, c, y0 + y1 - b) for a, b, c, d in self.keepout]
        return flipped

    def add(self, other, dx, dy):
        for layer, x0, y0, x1, y1 in other.shapes:
            self.rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for net, x, y, direction, layer in other.pins:
            self.pin(net, x + dx, y + dy, direction, layer)
        for x0, y0, x1, y1 in other.keepout:
            self.keepout.append((x0 + dx, y0 + dy, x1 + dx, y1 + dy))


def contacts(start, stop, size, space):
    """Centres of a row of cuts that fit between start and stop."""
    pitch = size + space
    count = max(1, int((stop - start - size) // pitch) + 1)
    first = round(((start + stop) / 2 - (count - 1) * pitch / 2) / 0.005)
    return [(first + i * round(pitch / 0.005)) * 0.005 for i in range(count)]


def sd_column(block, x, y0, y1, net, margin=0.06, strap=True):
    """Contacts and li over one diffusion column, met1 along it or only at its pin end, with its pin."""
    ys = contacts(y0 + margin, y1 - margin, 0.17, 0.17)
    for y in ys:
        block.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    li0, li1 = ys[0] - 0.165, ys[-1] + 0.165
    block.rect("li", x - 0.085, li0, x + 0.085, li1)
    if strap:
        for y in contacts(li0, li1, 0.17, 0.19):
            block.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        block.rect("met1", x - 0.115, li0 - 0.06, x + 0.115, li1 + 0.06)
        block.pin(net, x, li1 + 0.06, "down")
        return

    # met1 only at the pin end
    stub = min(li1, li0 + 0.45)
    for y in contacts(li0, stub, 0.17, 0.19):
        block.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    block.rect("met1", x - 0.115, li0 - 0.06, x + 0.115, stub + 0.06)
    block.pin(net, x, li0 - 0.06, "down")


def mos(name, model, wf, l, gates, sds, body, taps=("left", "right")):
    """Finger array: one diffusion, gates between sd columns, dummy poly and body taps at the ends."""
    block = Block(name)
    nf = len(gates)
    pitch = l + SD
    width = nf * pitch + SD
    pmos = model.startswith("pfet")
    implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")

    # diffusion and implant
    block.rect("diff", 0, 0, width, wf)
    block.rect(implant, -0.125, -0.125, width + 0.125, wf + 0.125)
    if model.endswith("lvt"):
        block.rect("lvtn", SD - 0.18, -0.18, width - SD + 0.18, wf + 0.18)

    # gates
    for i in range(nf):
        x0 = SD + i * pitch
        block.rect("poly", x0, -0.15, x0 + l, wf + 0.17)

    # source and drain columns
    for i, net in enumerate(sds):
        sd_column(block, SD / 2 + i * pitch, 0, wf, net, strap=net in STRAPPED.get(name, ()))

    # gate contacts: one bar for a common gate, else a head on each finger
    if len(set(gates)) == 1:
        bx0, bx1 = SD - 0.09, width - SD + 0.09
        block.rect("poly", bx0, wf + 0.17, bx1, wf + 0.50)
        centres = []
        for i in range(nf):
            g0 = SD + i * pitch
            centres += contacts(g0, g0 + l, 0.17, 0.17) if l > 0.6 else [g0 + l / 2]
        for x in centres:
            block.rect("licon", x - 0.085, wf + 0.25, x + 0.085, wf + 0.42)
        block.rect("npc", centres[0] - 0.185, wf + 0.15, centres[-1] + 0.185, wf + 0.52)
        lx0, lx1 = centres[0] - 0.165, centres[-1] + 0.165
        block.rect("li", lx0, wf + 0.25, lx1, wf + 0.42)
        for x in contacts(lx0 + 0.06, lx1 - 0.06, 0.17, 0.19):
            block.rect("mcon", x - 0.085, wf + 0.25, x + 0.085, wf + 0.42)
        block.rect("met1", lx0, wf + 0.22, lx1, wf + 0.45)
        block.pin(gates[0], (lx0 + lx1) / 2, wf + 0.45, "up")
    else:
        for i, net in enumerate(gates):
            x = SD + i * pitch + l / 2
            block.rect("poly", x - max(l, 0.33) / 2, wf + 0.17, x + max(l, 0.33) / 2, wf + 0.50)
            block.rect("licon", x - 0.085, wf + 0.25, x + 0.085, wf + 0.42)
            block.rect("li", x - 0.175, wf + 0.25, x + 0.175, wf + 0.42)
            block.rect("mcon", x - 0.085, wf + 0.25, x + 0.085, wf + 0.42)
            block.rect("met1", x - 0.15, wf + 0.22, x + 0.15, wf + 0.45)
            block.pin(net, x, wf + 0.45, "up")
        block.rect("npc", SD + l / 2 - 0.185, wf + 0.15, width - SD - l / 2 + 0.185, wf + 0.52)

    # dummy poly, body tap columns at the ends and a tap row under the diffusion
    row0, row1 = -0.45 - SD, -0.45
    columns = []
    for side in taps:
        if side == "left":
            dummy, tap = -0.1 - 0.15, -0.55 - SD
        else:
            dummy, tap = width + 0.1, width + 0.55
        block.rect("poly", dummy, -0.15, dummy + 0.15, wf + 0.17)
        block.rect("tap", tap, row0, tap + SD, wf)
        block.rect(tap_implant, tap - 0.125, row0 - 0.125, tap + SD + 0.125, wf + 0.125)
        sd_column(block, tap + SD / 2, row0, wf, body, margin=0.12)
        columns.append(tap)
    if taps:
        rx0 = min(columns)
        rx1 = max(columns) + SD if len(columns) > 1 else width
        block.rect("tap", rx0, row0, rx1, row1)
        block.rect(tap_implant, rx0 - 0.125, row0 - 0.125, rx1 + 0.125, row1 + 0.125)
        block.rect("li", rx0 + 0.06, row0 + 0.06, rx1 - 0.06, row1 - 0.06)
        end = rx1 - SD - 0.2 if len(columns) > 1 else rx1 - 0.12
        for x in contacts(rx0 + SD + 0.2, end, 0.17, 0.17):
            block.rect("licon", x - 0.085, row0 + 0.06, x + 0.085, row1 - 0.06)

    block.nwell = pmos
    return block


def single(name, taps=("left", "right"), body=None):
    model, w, l, nf, (d, g, s, b) = MOS[name]
    sds = [s if i % 2 == 0 else d for i in range(nf + 1)]
    return mos(name, model, w / nf, l, [g] * nf, sds, body or b, taps)


def spread(counts):
    """Interleave unit names so that each is spread evenly over the sequence."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for i in range(total):
        name = max(counts, key=lambda n: (counts[n] * (i + 1) / total - placed[n], counts[n]))
        placed[name] += 1
        order.append(name)
    return order


def current_sources():
    """I1 and I2 units in two interdigitated rows; XMp1's drains are paired on their own columns."""
    pairs = 40
    p1_pairs = [round((k + 0.5) * pairs / 5) for k in range(5)]
    others = spread({"XMp2": 30, "XMp3": 13, "XMp4": 27})
    fingers = []
    for pair in range(pairs):
        fingers += ["XMp1", "XMp1"] if pair in p1_pairs else [others.pop(0), others.pop(0)]
    rows = []
    for row in range(2):
        units = fingers[row * 40:(row + 1) * 40]
        gates = [MOS[u][4][1] for u in units]
        sds = []
        for i in range(41):
            sds.append("VDDA" if i % 2 == 0 else MOS[units[i - 1]][4][0])
        for i in range(1, 41, 2):
            assert MOS[units[i - 1]][4][0] == MOS[units[i]][4][0]
        rows.append(mos(f"I1I2_{row}", "pfet_01v8", 10, 1, gates, sds, "VDDA"))
    return rows


def sink_array():
    """Follower sink units of XMS, XMS0 and XMS1 in one array."""
    units = spread({"XMS": 15, "XMS0": 5, "XMS1": 10})
    gates = [MOS[u][4][1] for u in units]
    sds = ["VSS" if i % 2 == 0 else "FOL" for i in range(31)]
    return mos("sink", "nfet_01v8", 2, 1, gates, sds, "VSS")


def gate_caps(name, names):
    """Equal MOS gate capacitors on one line as one array."""
    model, w, l, nf, (d, g, s, b) = MOS[names[0]]
    assert all(MOS[n] == MOS[names[0]] for n in names) and d == s == b
    return mos(name, model, w, l, [g] * len(names), [s] * (len(names) + 1), b)


def resistor(block, x, y, w, length):
    """res_high_po with 2 um heads, met1 pads at both ends; returns the two pad centres."""
    head = 2.08
    top_y = y + length + 2 * head
    block.rect("poly", x - w / 2, y, x + w / 2, top_y)
    block.rect("polyres", x - w / 2, y + head, x + w / 2, y + head + length)
    block.rect("npc", x - w / 2 - 0.095, y - 0.095, x + w / 2 + 0.095, top_y + 0.095)
    for h0 in (y, y + head + length):
        block.rect("licon", x - 0.095, h0 + (0.08 if h0 == y else 0), x + 0.095,
                   h0 + (head if h0 == y else 2.0))
        li0, li1 = (h0, h0 + head + 0.08) if h0 == y else (h0 - 0.08, h0 + head)
        block.rect("li", x - w / 2, li0, x + w / 2, li1)
        columns = [x] if w < 0.6 else [x - 0.18, x + 0.18]
        for cx in columns:
            for cy in contacts(li0 + 0.085, li1 - 0.085, 0.17, 0.19):
                block.rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        block.rect("met1", x - w / 2 + 0.05, li0 + 0.025, x + w / 2 - 0.05, li1 - 0.025)
    return (x, y + 0.5), (x, top_y - 0.5)


def resistor_group(name, w, chains, dummy_length):
    """Unit resistors of one width side by side, chains in series by met1 links, dummies at both ends."""
    block = Block(name)
    pitch = w + 0.48
    wm = w - 0.1
    x = 0.0
    units = [("dummy", dummy_length, None)]
    for chain in chains:
        _, length, segments, nets = RESISTORS[chain]
        for k in range(segments):
            units.append((chain, round(length / segments / 0.005) * 0.005, (k, segments, nets)))
    units.append(("dummy", dummy_length, None))
    top = 0.0
    for chain, length, info in units:
        low, high = resistor(block, x, 0, w, length)
        top = max(top, high[1] + 0.5)
        if info is None:
            block.pin("VSS", x, low[1], "down")
            block.pin("VSS", x, high[1], "up")
        else:
            k, segments, (first, second) = info
            if k == 0:
                block.pin(first, x, low[1], "down")
            if k == segments - 1:
                if k % 2 == 0:
                    block.pin(second, x, high[1], "up")
                else:
                    block.pin(second, x, low[1], "down")
            if k < segments - 1:
                ly = high[1] if k % 2 == 0 else low[1]
                block.rect("met1", x - wm / 2, ly - 0.4, x + pitch + wm / 2, ly + 0.4)
        x += pitch
    x_end = x - pitch
    margin = 0.46 if w < 0.6 else 0.29
    block.rect("rpm", -w / 2 - margin, -0.2, x_end + w / 2 + margin, top + 0.2)
    block.rect("psdm", -w / 2 - 0.11, -0.11, x_end + w / 2 + 0.11, top + 0.11)
    return block


def mim(name):
    """cap_mim_m3_1: bottom plate on met3, top plate out on met4 to met3, both pins above."""
    w, l, (top, bottom) = MIMS[name]
    block = Block(name)
    block.rect("capm", 0, 0, w, l)
    block.rect("met3", -0.2, -0.2, w + 0.2, l + 0.2)
    block.rect("met4", 0.2, 0.2, w - 0.2, l - 0.2)
    for x in contacts(0.34, w - 0.34, 0.2, 0.2):
        for y in contacts(0.34, l - 0.34, 0.2, 0.2):
            block.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # bottom plate up at its left edge
    land = l + 0.2 + 1.3
    block.rect("met3", -0.2, l, 0.2, land + 0.6)
    block.pin(bottom, 0.0, land + 0.6, "up", "met3")

    # top plate up on met4, then down to met3 clear of the plate
    block.rect("met4", w / 2 - 0.3, l - 0.2, w / 2 + 0.3, land + 0.6)
    block.rect("via3", w / 2 - 0.1, land + 0.2, w / 2 + 0.1, land + 0.4)
    block.rect("met3", w / 2 - 0.3, land, w / 2 + 0.3, land + 0.6)
    block.pin(top, w / 2, land + 0.6, "up", "met3")
    block.keepout.append((-0.2 - 1.5, -0.2, w + 0.2 + 1.5, land + 0.6))
    return block


def pocket(name, devices, tie):
    """Deep n-well pocket: the devices in an isolated p-well tapped to tie, nwell ring with its tap to VDDA."""
    block = Block(name)
    layers = ("diff", "tap", "nsdm", "psdm", "lvtn", "poly")
    hole = db.Region()

    # devices in a row, neighbours sharing one tap column
    x = 0.0
    sides = [("left",)] * (len(devices) - 1) + [("left", "right")]
    for device, taps in zip(devices, sides):
        inner = single(device, taps, body=tie)
        x0, y0, x1, y1 = inner.bbox(layers)
        block.add(inner, x - x0, 0)

        # p-well around each device alone, so a short one leaves none above it
        hole.insert(db.Box(um(x - 0.35), um(y0 - 0.35), um(x + x1 - x0 + 0.35), um(y1 + 0.35)))
        x += x1 - x0 + 0.4
    hole.merge()
    ring = 1.45

    def band(inner, outer):
        return hole.sized(um(outer)) - hole.sized(um(inner))

    def rects(layer, region):
        for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            b = polygon.bbox()
            block.rect(layer, b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)

    rects("nwell", band(0.0, ring))
    rects("dnwell", hole.sized(um(ring - 0.4)))

    # n-tap ring in the middle of the nwell ring
    mid = ring / 2
    rects("tap", band(mid - SD / 2, mid + SD / 2))
    rects("li", band(mid - SD / 2 + 0.06, mid + SD / 2 - 0.06))
    rects("nsdm", band(mid - SD / 2 - 0.125, mid + SD / 2 + 0.125))
    for polygon in hole.sized(um(mid)).each():
        points = [(p.x / 1000, p.y / 1000) for p in polygon.each_point_hull()]
        for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
            if ay == by:
                for xc in contacts(min(ax, bx) + 0.3, max(ax, bx) - 0.3, 0.17, 0.17):
                    block.rect("licon", xc - 0.085, ay - 0.085, xc + 0.085, ay + 0.085)
            else:
                for yc in contacts(min(ay, by) + 0.3, max(ay, by) - 0.3, 0.17, 0.17):
                    block.rect("licon", ax - 0.085, yc - 0.085, ax + 0.085, yc + 0.085)
    outline = hole.bbox()
    t = (outline.left / 1000 - mid - SD / 2, outline.bottom / 1000 - mid - SD / 2)

    # ring to VDDA at its lower left corner
    cx = t[0] + SD / 2
    for y in contacts(t[1] + 0.3, t[1] + 3.0, 0.17, 0.19):
        block.rect("mcon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
    block.rect("met1", cx - 0.115, t[1] + 0.24, cx + 0.115, t[1] + 3.06)
    block.pin("VDDA", cx, t[1] + 3.06, "down")
    return block


class Band:
    """A row of blocks with met2 tracks below and above; met1 pins drop onto their net's track."""

    def __init__(self, name, blocks, gaps=()):
        self.name = name
        self.block = Block(name)
        x = 0.0
        for index, item in enumerate(blocks):
            gap = gaps[index] if index < len(gaps) else 0.6
            if isinstance(item, tuple):
                inner, dx, dy = item
                self.block.add(inner, dx, dy)
                continue
            x0 = item.bbox(("diff", "tap", "nsdm", "psdm", "lvtn", "nwell", "poly", "met1", "met3"))[0]
            self.block.add(item, x - x0, 0)
            if item.nwell:
                self.block.nwell = True
            x = self.block.bbox()[2] + gap
        self.extra = []
        self.height = self.block.height()

    def region_nets(self, direction):
        nets = []
        for net, *_, d, layer in self.block.pins:
            if d == direction and net not in nets:
                nets.append(net)
        return sorted(nets, key=track_order)


def track_order(net):
    if net == "IN":
        return (0, net)
    if net in QUIET:
        return (1, net)
    if net == "VDDA":
        return (2, net)
    return (3, net)


def track_space(net):
    return QUIET_SPACE if net in QUIET else TRACK_SPACE


def region_depth(nets):
    return sum((WIDE_TRACK if n in WIDE_NETS else TRACK) + track_space(n) for n in nets)


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def label(self, layer, x, y, text):
        self.top.shapes(self.index[layer + ".label"]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def via1(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def build(path):
    out = Layout()

    small_n = [single(n, ("left",)) for n in ("XMg0", "XMg1", "XMi1", "XNI0", "XNP0", "XNO0", "XNI1", "XNP1", "XNO1", "XSN")]
    small_p = [single(n, ("left",)) for n in ("XMh0", "XMh1", "XMi2", "XPI0", "XPI1")]
    rows = current_sources()

    # Rf column at the left, IN and the switch ends below and OUT above
    rf = resistor_group("Rf", 0.69, ["XR0", "XR1", "XR2"], 41.79)
    filters = resistor_group("filters", 0.35, ["XRP", "XRPC", "XRNC", "XRN", "XRCL", "XRpu"], 20)
    clamp = [n for n in MOS if n.startswith("XCCL")]
    vbp_caps = [n for n in MOS if n.startswith("XCP") and n != "XCPC"]

    # Cinj over the gate capacitors below the input pocket, its plates up towards it
    mims = [mim("XCinj")]
    gate_cap_row = [single("XCN"), single("XCN2"), single("XCNC"), gate_caps("XCCL", clamp)]
    mim_x = [2.0]

    # Cf2, Cf and Cpu above the input pocket, with a gap between Cf and Cpu for the IN trunk
    in_pocket = pocket("in_pocket", ["XMcl", "XMs0", "XMs1", "XMs2"], "IN")
    pocket_top = in_pocket.bbox(("nwell",))[3]
    over_pocket = []
    x = 0.5
    for name, gap in (("XCf2", 1.6), ("XCf", 5.6), ("XCpu", 0.0)):
        block = mim(name)
        over_pocket.append((block, x, pocket_top + 1.0))
        x += block.bbox(("met3",))[2] - block.bbox(("met3",))[0] + gap

    # NMOS row upside down, so Mn1's gate meets the pockets below and D1 and OUT the loads above
    nmos = [single("XMn1"), single("XMnc"), single("XMb"), sink_array()] + small_n
    bands = [
        Band("caps", gate_cap_row + [(m, mim_x[i], 0.3) for i, m in enumerate(mims)]),
        Band("pockets", [in_pocket, pocket("fol_pocket", ["XMF"], "FOL"), filters], gaps=(6.0, 1.0)),
        Band("nmos", [b.mirrored() for b in nmos]),
        Band("pmos_a", [single("XMpu"), single("XMp1c"), rows[0]] + small_p),
        Band("pmos_b", [rows[1], single("XCPC"), gate_caps("XCP_b", vbp_caps[:2])]),
        Band("pmos_c", [gate_caps("XCP_c", vbp_caps[2:])]),
    ]
    for block, x, y in over_pocket:
        bands[1].block.add(block, x, y)

    # vertical positions: tracks below, devices, tracks above
    # The Rf column stands at the left from the tracks under the pockets up beside the NMOS row.
    x0, _, x1, _ = rf.bbox()
    res_x = -3.0 - (x1 - x0)
    pockets, nmos_band = bands[1], bands[2]
    rf_nets = {d: {n for n, *_, dd, _ in rf.pins if dd == d} for d in ("down", "up")}
    rf_top = max(py for *_, py, dd, _ in rf.pins if dd == "up")
    pad = 0.0
    for attempt in range(2):
        y = 0.0
        for band in bands:
            nets = set(band.region_nets("down")) | (rf_nets["down"] if band is pockets else set())
            band.base = y + region_depth(nets) + 0.6
            band.height = band.block.height() + (pad if band is pockets else 0.0)
            band.top_y = band.base + band.height
            nets = set(band.region_nets("up")) | (rf_nets["up"] if band is nmos_band else set())
            y = band.top_y + region_depth(nets) + 1.0
        pad = max(0.0, pad + pockets.base + rf_top - nmos_band.top_y)

    # Rf pins join the pockets band below and the NMOS band above
    for layer, a, b, c, d in rf.shapes:
        out.rect(layer, a - x0 + res_x, b + pockets.base, c - x0 + res_x, d + pockets.base)
    for net, px, py, direction, layer in rf.pins:
        target = pockets if direction == "down" else nmos_band
        target.extra.append((net, px - x0 + res_x, py + pockets.base, direction, layer))

    # draw the bands
    pins = []
    for band in bands:
        for layer, a, b, c, d in band.block.shapes:
            out.rect(layer, a, b + band.base, c, d + band.base)
        if band.block.nwell:
            x0, y0, x1, y1 = band.block.bbox(("diff", "tap"))
            out.rect("nwell", x0 - 0.3, y0 + band.base - 0.3, x1 + 0.3, y1 + band.base + 0.3)
        for net, px, py, direction, layer in band.block.pins:
            pins.append((band, net, px, py + band.base, direction, layer))
        for net, px, py, direction, layer in band.extra:
            pins.append((band, net, px, py, direction, layer))

    # tracks: one per net in each region
    regions = {}
    for band, net, px, py, direction, layer in pins:
        regions.setdefault((band.name, direction), {}).setdefault(net, []).append((px, py, layer))
    track_y = {}
    band_of = {b.name: b for b in bands}
    for (name, direction), nets in regions.items():
        band = band_of[name]
        ordered = sorted(nets, key=track_order)
        if direction == "down":
            yy = band.base - 0.6
            for net in ordered:
                width = WIDE_TRACK if net in WIDE_NETS else TRACK
                yy -= width / 2
                track_y[(name, direction, net)] = (yy, width)
                yy -= width / 2 + track_space(net)
        else:
            yy = band.top_y + 0.6
            for net in ordered:
                width = WIDE_TRACK if net in WIDE_NETS else TRACK
                yy += width / 2
                track_y[(name, direction, net)] = (yy, width)
                yy += width / 2 + track_space(net)

    # pins onto their tracks
    for band, net, px, py, direction, layer in pins:
        ty, _ = track_y[(band.name, direction, net)]
        if layer == "met1":
            out.rect("met1", px - 0.115, py, px + 0.115, ty)
            out.via1(px, ty)
        else:
            out.rect("met3", px - 0.2, py, px + 0.2, ty)
            out.via2(px, ty)

    # trunks on met3 join the tracks of one net
    # MIMs and their met3 pins keep the trunks out, each over its own height only
    keepout = [(a, b + band.base, c, d + band.base) for band in bands for a, b, c, d in band.block.keepout]
    for band, net, px, py, direction, layer in pins:
        if layer == "met3":
            ty, _ = track_y[(band.name, direction, net)]
            keepout.append((px - 0.2, min(py, ty) - 0.2, px + 0.2, max(py, ty) + 0.2))
    used = []
    extent = max(b.block.bbox()[2] for b in bands)
    grid = [round(0.8 + i * TRUNK_PITCH, 3) for i in range(int((extent + 30) / TRUNK_PITCH))]

    def free(x, low, high):
        if any(a - 0.5 <= x <= c + 0.5 and b - 0.5 <= high and low <= d + 0.5 for a, b, c, d in keepout):
            return False
        return all(abs(x - u) > TRUNK_PITCH * 0.9 or high < b - 1.0 or low > c + 1.0 for u, b, c in used)

    spans = {}
    for (name, direction, net), (ty, width) in track_y.items():
        spans.setdefault(net, []).append((name, direction, ty, width))
    trunk_x = {}
    for net in sorted(spans, key=lambda n: (n != "IN", n)):
        if len(spans[net]) < 2:
            continue
        xs = [p[2] for p in pins if p[1] == net]
        want = sum(xs) / len(xs)
        count = 3 if net in ("VDDA", "VSS") else 1
        chosen = []
        targets = [want] if count == 1 else [min(xs) + (max(xs) - min(xs)) * f for f in (0.1, 0.5, 0.9)]
        low = min(s[2] for s in spans[net]) - 0.3
        high = max(s[2] for s in spans[net]) + 0.3
        for target in targets:
            x = min((g for g in grid if free(g, low, high)), key=lambda g: abs(g - target))
            used.append((x, low, high))
            if net in QUIET:
                used.append((x - TRUNK_PITCH, low, high))
                used.append((x + TRUNK_PITCH, low, high))
            chosen.append(x)
        trunk_x[net] = chosen

    for (name, direction, net), (ty, width) in track_y.items():
        xs = [p[2] for p in pins if p[1] == net and p[0].name == name and p[4] == direction]
        xs += trunk_x.get(net, [])
        out.rect("met2", min(xs) - 0.3, ty - width / 2, max(xs) + 0.3, ty + width / 2)
        for x in trunk_x.get(net, []):
            out.via2(x, ty)
    for net, xs in trunk_x.items():
        ys = [s[2] for s in spans[net]]
        for x in xs:
            out.rect("met3", x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2)

    # port labels on a track of each port
    for net in PORTS:
        name, direction, ty, width = sorted(spans[net], key=lambda s: s[2])[0]
        xs = [p[2] for p in pins if p[1] == net and p[0].name == name and p[4] == direction]
        out.label("met2", min(xs), ty, net)

    out.top.shapes(out.index["boundary"]).insert(out.top.bbox())
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    out.layout.write(str(path))
    box = out.top.dbbox()
    print(f"core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2 -> {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
