# ------------------------------------------------------------------------------
# shapes.py    layers, rules and drawing frame of the drawn cells
# ------------------------------------------------------------------------------
# A frame maps local coordinates into a cell by mirroring (sx, sy) and moving
# (dx, dy). References are composed with it so a mirrored half keeps its
# devices' shapes exact.

import os
import sys

import gdstk

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYER = {
    "activ":  (1, 0),
    "poly":   (5, 0),
    "cont":   (6, 0),
    "psd":    (14, 0),
    "salblk": (28, 0),
    "nwell":  (31, 0),
    "tgo":    (44, 0),
    "extblk": (111, 0),
    "m1": (8, 0),  "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0),
    "m5": (67, 0),
}
PIN_DATATYPE = 2
METALS = ["m1", "m2", "m3", "m4", "m5"]

VIA = 0.19
PAD = 0.40
BUS = 0.20
STUB = 0.30

# ------------------------------------------------------------------------------
# Frames
# ------------------------------------------------------------------------------

ORIENTATIONS = [(rotation, reflect) for rotation in range(4) for reflect in (False, True)]


def matrix(rotation, reflect):
    c, s = [(1, 0), (0, 1), (-1, 0), (0, -1)][rotation]
    r = -1 if reflect else 1
    return (c, -s * r, s, c * r)


class Frame:
    def __init__(self, top, sx=1, sy=1, dx=0.0, dy=0.0):
        self.top, self.sx, self.sy, self.dx, self.dy = top, sx, sy, dx, dy

    def point(self, x, y):
        return (round(self.sx * x + self.dx, 4), round(self.sy * y + self.dy, 4))

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        self.top.add(gdstk.rectangle(self.point(x0, y0), self.point(x1, y1),
                                     layer=layer_number, datatype=datatype))

    def wire(self, layer, x0, y0, x1, y1, width=BUS):
        h = width / 2
        self.rect(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    def stack(self, x, y, low, high, across=None, along=None):
        h = PAD / 2
        for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
            b = (STUB if metal == "m1" else BUS) / 2
            if metal == across:
                self.rect(metal, x - h, y - b, x + h, y + b)
            elif metal == along:
                self.rect(metal, x - b, y - h, x + b, y + h)
            else:
                self.rect(metal, x - h, y - h, x + h, y + h)
        for level in range(METALS.index(low), METALS.index(high)):
            self.rect(f"v{level + 1}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def place(self, cell, x, y, rotation=0, reflect=False):
        a, b, c, d = matrix(rotation, reflect)
        wanted = (self.sx * a, self.sx * b, self.sy * c, self.sy * d)
        for turn, flip in ORIENTATIONS:
            if matrix(turn, flip) == wanted:
                self.top.add(gdstk.Reference(cell, self.point(x, y), rotation=turn * 1.5707963267948966,
                                             x_reflection=flip))
                return
        raise ValueError("no orientation")

    def label(self, metal, name, x, y):
        layer_number = LAYER[metal][0]
        h = PAD / 2
        self.rect(metal, x - h, y - h, x + h, y + h)
        self.top.add(gdstk.rectangle(self.point(x - h, y - h), self.point(x + h, y + h),
                                     layer=layer_number, datatype=PIN_DATATYPE))
        self.top.add(gdstk.Label(name, self.point(x, y), layer=layer_number, texttype=PIN_DATATYPE))



# The DRC deck finds an npn13G2 by its "npn13G2" and "E" texts on this layer,
# and judges the device's contact bars as plain contacts without them.
DEVICE_TEXT = (63, 0)
DEVICE_TEXTS = {"npn13G2", "E"}


def pcells(path):
    """{name: cell} of a PCell file written by pcells.py, with the kit's labels removed but the HBT's texts."""
    cells = {cell.name: cell for cell in gdstk.read_gds(path).cells}
    for cell in cells.values():
        cell.remove(*[label for label in cell.labels
                      if (label.layer, label.texttype) != DEVICE_TEXT or label.text not in DEVICE_TEXTS])
    return cells


def kit_cell(name):
    """A cell of the kit's own GDS library, such as npn13G2."""
    return next(cell for cell in gdstk.read_gds(KIT_GDS).cells if cell.name == name)


def write(top, output):
    """Write a drawn cell and every cell it places to a GDS file of its own."""
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(output), exist_ok=True)
    library.write_gds(output)
    print(f"{top.name}: wrote {output}", file=sys.stderr)
