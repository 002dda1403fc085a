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
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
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

    def layer(self, name, purpose=0):
        number, _ = LAYERS[name]
        return self.layout.layer(number, purpose)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def port(self, name, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer(layer, PIN)).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layer(layer, PIN)).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))

    def place(self, pcell, x, y, rotation=0, **params):
        # One variant a parameter set: the PCell code runs once for each.
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
        return cell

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
        "unit": 8.1,      # MIM side, 98 fF with its fringe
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

    # dummies: top plate to the plane on the outer side
    half = size["drop"] / 2
    for column in range(count):
        for row in range(count):
            if 1 <= column <= active and 1 <= row <= active:
                continue
            x0, y0 = column * pitch, row * pitch
            middle_x, middle_y = x0 + unit / 2, y0 + unit / 2
            if row == 0:
                tab, via = (middle_x - half, y0 + 1, middle_x + half, y0 - 1.53), (middle_x - 0.21, y0 - 0.69, middle_x + 0.21, y0 - 1.11)
            elif row == count - 1:
                tab, via = (middle_x - half, y0 + unit - 1, middle_x + half, y0 + unit + 1.53), (middle_x - 0.21, y0 + unit + 0.69, middle_x + 0.21, y0 + unit + 1.11)
            elif column == 0:
                tab, via = (x0 + 1, middle_y - half, x0 - 1.53, middle_y + half), (x0 - 0.69, middle_y - 0.21, x0 - 1.11, middle_y + 0.21)
            else:
                tab, via = (x0 + unit - 1, middle_y - half, x0 + unit + 1.53, middle_y + half), (x0 + unit + 0.69, middle_y - 0.21, x0 + unit + 1.11, middle_y + 0.21)
            block.box("TopMetal1", *tab)
            block.box("TopVia1", *via)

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


BLOCKS = {"cal_cap": cal_cap}

# picture: the layers that tell the drawing, each in a colour of its own
SHOWN = {
    "NWell": 0xd0d0d0, "Activ": 0x20a020, "GatPoly": 0xd02020, "Metal1": 0x2040e0, "Metal2": 0xe08020,
    "Metal3": 0x8040c0, "Metal4": 0x20a0a0, "Metal5": 0xa0a0a0, "MIM": 0x606060, "TopMetal1": 0xc0a000,
    "TopMetal2": 0xe02080,
}


def picture(gds, png, pixels=800):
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
    view.save_image_with_options(png, pixels, pixels, 0, 0, 0, db.DBox(), False)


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
