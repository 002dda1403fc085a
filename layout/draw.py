"""Layout of the charge amplifier's drawn leaf blocks: cal_cap, slow_reset, csa_amp.

Each block is drawn from the kit's PCells with straight wires, and written as a
GDS whose top cell carries the block's name and its ports labelled on metal.
"""

import argparse
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "PolyRes": (128, 0),
}
PIN = 2


class Block:
    """A top cell with helpers for boxes, PCell instances and port labels, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.lanes = []

    def layer(self, name, purpose=0):
        number, _ = LAYERS[name]
        return self.layout.layer(number, purpose)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def port(self, name, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer(layer, PIN)).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layer(layer, PIN)).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))

    def place(self, pcell, x, y, **params):
        # One variant a parameter set: the PCell code runs once for each.
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def shapes(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(self.layer(name)))
        return sorted(region.each(), key=lambda box: box.bbox().left)

    def stack(self, bottom, top, x, y):
        self.place("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)

        # The PCell's inner pads are below the minimum metal area, so each gets a taller one.
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        for name in metals[metals.index(bottom) + 1:metals.index(top)]:
            if name != "Metal5":
                self.box(name, x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    def lane(self, net, x, y, layer, width=0.2):
        self.lanes.append((net, x, y, layer, width))

    def mos(self, kind, x, edge, w, l, ng, drain, gate, source, channel_above):
        """A transistor whose gate and fingers reach the channel on lanes.

        The lanes are Metal3 from a row below the channel and Metal1 from a row above it.
        """
        finger = w / ng
        cell = self.place(kind, x, edge - finger if channel_above else edge, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        scale = self.layout.dbu
        strips = sorted({box.bbox().center().x * scale for box in self.shapes(cell, "Metal1")})
        right = max(box.bbox().right for box in self.shapes(cell, "GatPoly")) * scale

        # gate bar and its contact left of the fingers
        bar = edge + 0.29 if channel_above else edge - 0.29
        self.box("GatPoly", x - 0.55, bar - 0.15, x + right, bar + 0.15)
        self.box("Cont", x - 0.45, bar - 0.08, x - 0.29, bar + 0.08)
        self.box("Metal1", x - 0.52, bar - 0.16, x - 0.22, bar + 0.16)
        if channel_above:
            self.stack("Metal1", "Metal3", x - 0.37, bar)
            self.lane(gate, x - 0.37, bar, "Metal3")
        else:
            self.lane(gate, x - 0.37, bar, "Metal1")

        # sources and drains alternate from the left
        for index, strip in enumerate(strips):
            net = drain if index % 2 else source
            if channel_above:
                self.stack("Metal1", "Metal3", x + strip, edge - 0.15)
                self.lane(net, x + strip, edge - 0.15, "Metal3")
            else:
                self.lane(net, x + strip, edge + 0.2, "Metal1", 0.16)
        return x + (strips[-1] + 0.08)

    def tap(self, kind, x, edge, net, channel_above):
        if channel_above:
            self.place(kind, x, edge - 1)
            self.stack("Metal1", "Metal3", x + 0.5, edge - 0.5)
            self.lane(net, x + 0.5, edge - 0.5, "Metal3")
        else:
            self.place(kind, x, edge)
            self.lane(net, x + 0.5, edge + 0.5, "Metal1", 0.3)
        return x + 1

    def row(self, kind, devices, edge, channel_above, gap=1.2):
        """Devices left to right; ("tap", net) is a well or substrate tap, ("well", net) starts an NWell."""
        x, start, height = 0.0, 0.0, 1.0
        for device in devices:
            if device[0] == "well":
                self.box("NWell", start - 1.0, edge - 0.8, x, edge + height + 0.8)
                x += 3.0  # leaves the 1.8 um of PWell that NW.b1 asks between wells on different nets
                start = x
            elif device[0] == "tap":
                x = self.tap("ntap1" if kind == "pmos" else "ptap1", x, edge, device[1], channel_above) + gap
            else:
                _, w, l, ng, drain, gate, source = device
                height = max(height, w / ng)
                x = self.mos(kind, x, edge, w, l, ng, drain, gate, source, channel_above) + gap
        if kind == "pmos":
            self.box("NWell", start - 1.0, edge - 0.8, x, edge + height + 0.8)
        return x

    def channel(self, tracks, bottom, ports, left):
        """Metal2 tracks, one a net from the bottom up, and every lane run straight to its own."""
        middle = {}
        y = bottom
        for net, width in tracks:
            middle[net] = y + width / 2
            y += width + 0.4
        for net, x, start, layer, width in self.lanes:
            track = middle[net]
            self.box(layer, x - width / 2, start, x + width / 2, track - 0.1 if track < start else track + 0.1)
            if layer == "Metal1":
                self.stack("Metal1", "Metal2", x, track)
            else:
                self.stack("Metal2", layer, x, track)
        for net, width in tracks:
            if net is None:
                continue
            xs = [x for name, x, *_ in self.lanes if name == net]
            low = left if net in ports else min(xs) - 0.3
            self.box("Metal2", low, middle[net] - width / 2, max(xs) + 0.3, middle[net] + width / 2)
            if net in ports:
                self.port(net, "Metal2", left, middle[net] - width / 2, left + 1, middle[net] + width / 2)

    def resistor(self, kind, x, y, w, length, count, ends):
        """Straight segments in series, joined on Metal1 at alternate ends. An even count ends both at the bottom."""
        for index in range(count):
            cell = self.place(kind, x + 2.0 * index, y, w=f"{w:g}u", l=f"{length:g}u")
        heads = sorted((box.bbox() for box in self.shapes(cell, "Metal1")), key=lambda box: box.bottom)
        low, high = heads[0], heads[-1]
        scale = self.layout.dbu
        for index in range(count - 1):
            head = high if index % 2 == 0 else low
            self.box("Metal1", x + 2.0 * index + 0.02, y + head.bottom * scale, x + 2.0 * index + 1.98 + w,
                     y + head.top * scale)
        for net, index in zip(ends, (0, count - 1)):
            self.lane(net, x + 2.0 * index + w / 2, y + low.center().y * scale, "Metal1", 0.3)
        return x + 2.0 * count

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


def cal_cap():
    """4 x 4 units of 100 fF in a ring of dummies, top plates on a and bottom plates on b.

    The bottom plates are one Metal5 plane on b. Each dummy's top plate drops to
    that plane through a TopVia1 on its outer side, so the dummies are shorted and
    the active units all face the same neighbours. The top plates join in a
    TopMetal1 mesh, and a leaves on TopMetal2 above the ring.
    """
    size = {
        "unit": 8.1,      # MIM side: the schematic's unit of 100 fF
        "gap": 2.4,       # MIM to MIM: a dummy's drop and TopMetal1 spacing fit
        "active": 4,      # units a side
        "strap": 2.0,     # TopMetal1 mesh
        "drop": 2.0,      # a dummy's TopMetal1 tab along its edge
        "exit": 3.0,      # TopMetal2 out to the port a
    }
    unit, gap, active = size["unit"], size["gap"], size["active"]
    pitch = unit + gap
    count = active + 2
    block = Block("cal_cap")

    # units
    for column in range(count):
        for row in range(count):
            block.place("cmim", column * pitch, row * pitch, w=f"{unit}u", l=f"{unit}u")

    # bottom plates: one plane with room for the dummies' drops
    margin = 1.8
    span = (count - 1) * pitch + unit
    block.box("Metal5", -margin, -margin, span + margin, span + margin)

    # dummies: top plate down to the plane through a TopVia1 just outside the MIM, on the outer side
    half = size["drop"] / 2
    for column in range(count):
        for row in range(count):
            if 1 <= column <= active and 1 <= row <= active:
                continue
            if row in (0, count - 1):
                dx, dy = 0, (1 if row else -1)
            else:
                dx, dy = (1 if column else -1), 0
            x = column * pitch + unit / 2 * (1 + dx)
            y = row * pitch + unit / 2 * (1 + dy)
            wide, high = half * abs(dy), half * abs(dx)
            block.box("TopMetal1", x - dx - wide, y - dy - high, x + 1.53 * dx + wide, y + 1.53 * dy + high)
            block.box("TopVia1", x + 0.9 * dx - 0.21, y + 0.9 * dy - 0.21, x + 0.9 * dx + 0.21, y + 0.9 * dy + 0.21)

    # top plates: mesh over the active units
    low, high = pitch + 0.27, active * pitch + unit - 0.27
    half = size["strap"] / 2
    for index in range(1, active + 1):
        middle = index * pitch + unit / 2
        block.box("TopMetal1", low, middle - half, high, middle + half)
        block.box("TopMetal1", middle - half, low, middle + half, high)

    # a: TopMetal2 from the second row's first unit out over the ring
    middle = 2 * pitch + unit / 2
    half = size["exit"] / 2
    x_via = pitch + unit / 2
    block.box("TopVia2", x_via - 0.45, middle - 0.45, x_via + 0.45, middle + 0.45)
    block.box("TopMetal2", -margin, middle - half, x_via + half, middle + half)
    block.port("a", "TopMetal2", -margin, middle - half, -margin + size["exit"], middle + half)

    # b: the plane's right edge
    block.port("b", "Metal5", span + margin - 1, middle - half, span + margin, middle + half)
    return block


def slow_reset():
    """Two rows of transistors about a channel of Metal2 tracks, the passives to the right.

    The NMOS row lies below the channel and the PMOS row above it in one NWell on
    vdd. Each finger runs straight to its net's track. C_sr, C_h and C_x have their
    bottom plates on vss, and the replica's two rppd stand beside them.
    """
    nmos = [  # name, w, l, ng, drain, gate, source
        ("tap", "vss"), ("xi2", 0.5, 0.13, 1, "rst_b", "rst", "vss"), ("xi4", 0.5, 0.13, 1, "release_b", "release", "vss"),
        ("xi6", 0.5, 0.13, 1, "hold_off_b", "hold_off", "vss"), ("xgs3", 1, 0.13, 1, "gs_b", "rst", "gsn"),
        ("xgs4", 1, 0.13, 1, "gsn", "mode", "vss"), ("xgs6", 1, 0.13, 1, "gs", "gs_b", "vss"),
        ("xho", 2, 0.13, 1, "g", "hold_off", "vss"), ("tap", "vss"), ("xsw", 6, 0.13, 1, "inp", "g", "out"),
        ("xsci", 40, 0.13, 8, "inp", "gs", "out"), ("xrep", 12, 0.13, 1, "rep", "rep", "reps"),
        ("xrepx", 160, 0.13, 16, "repx", "repx", "reps"), ("tap", "vss"),
    ]
    pmos = [
        ("tap", "vdd"), ("xi1", 1, 0.13, 1, "rst_b", "rst", "vdd"), ("xi3", 1, 0.13, 1, "release_b", "release", "vdd"),
        ("xi5", 1, 0.13, 1, "hold_off_b", "hold_off", "vdd"), ("xgs1", 1, 0.13, 1, "gs_b", "rst", "vdd"),
        ("xgs2", 1, 0.13, 1, "gs_b", "mode", "vdd"), ("xgs5", 2, 0.13, 1, "gs", "gs_b", "vdd"), ("tap", "vdd"),
        ("xpb", 2, 0.5, 1, "ib", "ib", "vdd"), ("xpr", 3.2, 0.5, 1, "rep", "ib", "vdd"),
        ("xpx", 0.8, 0.5, 1, "repx", "ib", "vdd"),
        ("xhv", 2, 0.13, 1, "g", "rst_b", "vdd"), ("xj1", 2, 0.13, 1, "g", "rst", "gh"),
        ("xj2", 2, 0.13, 1, "gh", "hold_off", "h"), ("xhr", 2, 0.13, 1, "h", "rst_b", "rep"),
        ("xhp", 1, 0.13, 1, "h", "hold_off_b", "vdd"), ("xs1", 1, 0.13, 1, "h", "release_b", "s"),
        ("xs2", 1, 0.13, 1, "s", "release", "repx"), ("tap", "vdd"),
    ]
    tracks = [  # net and width, from the NMOS row up
        ("vss", 0.6), ("out", 0.6), ("inp", 0.6), ("gs", 0.3), ("g", 0.3), ("gsn", 0.3), ("gs_b", 0.3),
        ("reps", 0.3), ("rep", 0.3), ("repx", 0.6), ("s", 0.3), ("release_b", 0.3), ("hold_off_b", 0.3),
        ("rst_b", 0.3), ("rst", 0.3), ("release", 0.3), ("hold_off", 0.3), ("mode", 0.3), ("ib", 0.3),
        ("gh", 0.3), ("h", 0.3), ("vdd", 0.6),
    ]
    size = {
        "gap": 1.2,          # Activ to the next device's gate contact
        "hold": 26.0,        # C_h side, about 1 pF
        "step": 17.7,        # C_sr side
        "level": 58.0,       # C_x side, on repx
        "segment": 33.25,    # rppd: four straight segments in series make the schematic's 133 um
    }
    ports = ["inp", "out", "rst", "release", "hold_off", "mode", "ib", "vdd", "vss"]
    block = Block("slow_reset")

    # NMOS row below the channel, PMOS row above it
    edge = 1.0 + sum(width + 0.4 for _, width in tracks) + 0.8
    right = max(block.row("nmos", nmos, 0.0, True), block.row("pmos", pmos, edge, False)) + 1.0

    # C_sr next to its switches, then C_h: top plates down on TopMetal1, bottom plates on Metal5 to vss
    x = right + 2.0
    for net, side in (("s", size["step"]), ("h", size["hold"]), ("repx", size["level"])):
        bottom = edge + 1.5
        block.place("cmim", x, bottom, w=f"{side}u", l=f"{side}u")
        block.lane(net, x + 1.5, bottom + 2.0, "TopMetal1", 1.64)
        block.lane("vss", x + side - 1.0, bottom - 0.3, "Metal5", 1.0)
        x += side + 3.0

    # replica resistors, outside the NWell: segments joined at alternate ends
    for _ in range(2):
        x = block.resistor("rppd", x, edge + 0.6, 1.0, size["segment"], 4, ("reps", "vss")) + 1.0

    block.channel(tracks, 1.0, ports, -2.0)
    return block


def csa_amp():
    """The folded cascode in two rows about a Metal2 channel, its capacitors to the left and above.

    The input pair sits in an NWell of its own on tail, as A B B A in halves of
    40 fingers between shorted dummies, with well taps between them all. The
    sinks m3 and m4 share a centroid too, in quarters A B B A B A A B. A tap
    stands between the large devices' pieces for the latch-up rules. The bias
    filters' resistors stand right of the rows.
    """
    half = (400, 0.3, 40)
    sinks = {"A": ("xm3", 90, 2, 9, "fl", "ns", "vss"), "B": ("xm4", 90, 2, 9, "fr", "ns", "vss")}
    pmos = [  # name, w, l, ng, drain, gate, source
        ("tap", "vdd"), ("xmi1", 1, 0.13, 1, "mode_b", "mode", "vdd"), ("xpb", 2, 0.5, 1, "ib", "ib", "vdd"),
        ("xpn", 4, 0.5, 1, "nb", "pg", "vdd"), ("xpc", 2, 0.5, 1, "vcn", "pg", "vdd"),
        ("xa1", 2, 0.5, 1, "at", "pg", "vdd"), ("xpp", 1, 2, 1, "vcp", "vcp", "vdd"), ("tap", "vdd"),
        ("xtail", 250, 0.5, 25, "tail", "pg", "vdd"), ("xtails", 40, 0.5, 4, "tails", "pg", "vdd"),
        ("xtailsw", 20, 0.13, 2, "tail", "mode", "tails"), ("tap", "vdd"),
        ("well", "tail"), ("tap", "tail"), ("dummy", 20, 0.3, 2, "tail", "tail", "tail"),
        ("xm1", *half, "fl", "inn", "tail"), ("tap", "tail"), ("xm2", *half, "fr", "inp", "tail"), ("tap", "tail"),
        ("xm2", *half, "fr", "inp", "tail"), ("tap", "tail"), ("xm1", *half, "fl", "inn", "tail"),
        ("dummy", 20, 0.3, 2, "tail", "tail", "tail"), ("tap", "tail"),
        ("well", "vdd"), ("tap", "vdd"), ("xa2", 8, 1, 1, "an", "fl", "at"), ("xa3", 8, 1, 1, "vreg", "fr", "at"),
        ("xm7", 30, 0.75, 3, "sl", "xl", "vdd"), ("xm9", 20, 0.5, 2, "xl", "vcp", "sl"), ("tap", "vdd"),
        ("xm10", 20, 0.5, 2, "out", "vcp", "sr"), ("xm8", 30, 0.75, 3, "sr", "xl", "vdd"), ("tap", "vdd"),
        ("xm11", 80, 0.13, 8, "pe", "mode_b", "vdd"), ("xm12", 30, 0.13, 3, "out", "xl", "pe"), ("tap", "vdd"),
    ]
    nmos = [
        ("tap", "vss"), ("xmi2", 0.5, 0.13, 1, "mode_b", "mode", "vss"), ("xnc", 2, 2, 1, "vcn", "vcn", "vss"),
        ("xnp", 5, 2, 1, "vcp", "nb", "vss"), ("xnb", 10, 2, 1, "nb", "nb", "vss"),
        ("xbpg", 1, 0.13, 1, "pg", "bypass", "ib"), ("xbns", 1, 0.13, 1, "ns", "bypass", "nb"),
        ("xbcn", 1, 0.13, 1, "vcnf", "bypass", "vcn"),
        ("xa4", 2, 4, 1, "an", "an", "vss"), ("xa5", 2, 4, 1, "vreg", "an", "vss"),
        ("xsca", 4, 0.13, 1, "cag", "mode_b", "vss"), ("xscb", 1, 0.13, 1, "cag", "mode", "vreg"), ("tap", "vss"),
        *(item for sink in "ABBABAAB" for item in (sinks[sink], ("tap", "vss"))),
        ("xm5", 20, 1, 2, "xl", "vcnf", "fl"), ("xm6", 40, 1, 4, "out", "vreg", "fr"), ("tap", "vss"),
        ("xm15", 20, 0.13, 4, "out", "rst", "nr"), ("xm13", 20, 0.13, 4, "nr", "mode", "ne"),
        ("xm14", 50, 2, 5, "ne", "nb", "vss"), ("tap", "vss"), ("xm14", 50, 2, 5, "ne", "nb", "vss"), ("tap", "vss"),
        ("xm14", 50, 2, 5, "ne", "nb", "vss"), ("tap", "vss"), ("xswl", 60, 0.13, 6, "csl", "mode", "vss"),
        ("tap", "vss"),
    ]
    # The fold nodes' poles set the phase margin, so fl and fr keep clear of their neighbours (None is a gap).
    # Tail lies next to the PMOS row, so the pair's drain and source lanes run side by side the least.
    tracks = [  # net and width, from the NMOS row up
        ("vss", 0.8), ("ne", 0.6), ("nr", 0.6), ("csl", 0.6), (None, 1.0), ("fl", 0.6), (None, 1.6), ("fr", 0.6), (None, 1.0),
        ("nb", 0.3), ("ns", 0.3), ("vcn", 0.3), ("vcnf", 0.3), ("cag", 0.3), ("vreg", 0.3), ("an", 0.3),
        ("out", 0.8), ("xl", 0.3), ("sl", 0.6), ("sr", 0.6), ("vcp", 0.3), ("at", 0.3), ("inp", 0.3),
        ("inn", 0.3), ("pe", 0.6), ("rst", 0.3), ("mode", 0.3), ("mode_b", 0.3), ("bypass", 0.3), ("pg", 0.3), ("ib", 0.3), ("vdd", 0.8),
        ("tails", 0.6), ("tail", 0.6),
    ]
    size = {
        "load": (60.0, 80.0, 4),       # xcsl: the schematic's three 80 um squares as four units under MIM.g
        "segments": 4,                 # each filter resistor in straight pieces, as the replica's in slow_reset
    }
    capacitors = [  # name, side, top plate, bottom plate, right to left from the load
        ("xcaf", 15.0, "vreg", "vss"), ("xca", 73.0, "vreg", "cag"), ("xccn", 40.0, "vcnf", "vss"),
        ("xcns", 40.0, "ns", "vss"), ("xcpg", 40.0, "pg", "vdd"),
    ]
    resistors = [  # name, kind, w, l, ends
        ("xrpg", "rhigh", 0.5, 68.0, ("ib", "pg")), ("xrcn", "rhigh", 0.5, 68.0, ("vcn", "vcnf")),
        ("xrns", "rppd", 1.0, 100.0, ("nb", "ns")),
    ]
    ports = ["inp", "inn", "out", "mode", "rst", "bypass", "ib", "vdd", "vss"]
    block = Block("csa_amp")

    # NMOS row below the channel, PMOS row above it
    edge = 1.0 + sum(width + 0.4 for _, width in tracks) + 0.8
    right = max(block.row("nmos", nmos, 0.0, True), block.row("pmos", pmos, edge, False)) + 1.0

    # filter resistors right of both rows, outside the NWell
    x = right + 2.0
    for _, kind, w, length, ends in resistors:
        count = size["segments"]
        x = block.resistor(kind, x, edge + 0.6, w, length / count, count, ends) + 1.0

    # bias and regulation capacitors left of every device lane, their lanes straight down
    bottom = edge + 12.0
    x = -5.5
    for _, side, top, plate in capacitors:
        x -= side
        block.place("cmim", x, bottom, w=f"{side:g}u", l=f"{side:g}u")
        block.lane(top, x + 1.5, bottom + 2.0, "TopMetal1", 1.64)
        block.lane(plate, x + side - 1.0, bottom - 0.3, "Metal5", 1.0)
        x -= 3.0

    # science load: top plates on out joined by a TopMetal1 strap, bottom plates one Metal5 plane on csl
    width, length, count = size["load"]
    x_load = -2.5
    for index in range(count):
        block.place("cmim", x_load + index * (width + 3.0), bottom, w=f"{width}u", l=f"{length}u")
    span = count * (width + 3.0) - 3.0
    block.box("Metal5", x_load - 0.6, bottom - 0.6, x_load + span + 0.6, bottom + length + 0.6)
    block.box("TopMetal1", x_load + 1.0, bottom + 1.0, x_load + span - 1.0, bottom + 4.0)
    block.lane("out", x_load + 1.5, bottom + 2.0, "TopMetal1", 1.64)
    block.lane("csl", x_load - 0.1, bottom - 0.3, "Metal5", 1.0)

    block.channel(tracks, 1.0, ports, x - 2.0)
    return block


BLOCKS = {"cal_cap": cal_cap, "slow_reset": slow_reset, "csa_amp": csa_amp}

# picture: the layers that tell the drawing, each in a colour of its own
SHOWN = {
    "NWell": 0xd0d0d0, "Activ": 0x20a020, "GatPoly": 0xd02020, "Metal1": 0x2040e0, "Metal2": 0xe08020,
    "Metal3": 0x8040c0, "Metal4": 0x20a0a0, "Metal5": 0xa0a0a0, "MIM": 0x606060, "TopMetal1": 0xc0a000,
    "TopMetal2": 0xe02080, "PolyRes": 0x804000,
}


def picture(gds, png, pixels=1000):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for name, colour in SHOWN.items():
        properties = lay.LayerProperties()
        properties.source = "%d/%d" % LAYERS[name]
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(pixels * box.height() / box.width()))
    view.save_image_with_options(png, pixels, height, 0, 0, 0, box.enlarged(box.width() / 50), False)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell", choices=sorted(BLOCKS))
    parser.add_argument("gds")
    parser.add_argument("--png", help="a picture of the written block")
    arguments = parser.parse_args()
    block = BLOCKS[arguments.cell]()
    block.write(arguments.gds)
    if arguments.png:
        picture(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
