# Drawing primitives
import math
import os

import klayout.db as db

GRID = 0.005
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "nwell": (31, 0), "psd": (14, 0), "nsd": (7, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "topmetal1": (126, 25)}
CUTS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}
METALS = ["m1", "m2", "m3", "m4", "m5"]

# Via rules of the kit, um
CUT = 0.19
CUT_PITCH = 0.48
ENCLOSURE = 0.05


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value):g}u"


class Sheet:
    """One cell drawn on the kit's layers, with the kit's PCells placed by parameters."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        shape = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def cuts(self, name, x0, y0, x1, y1):
        """Fill a rectangle with cuts on one grid of the cut pitch, and cover it on both metals.

        Cuts sit on multiples of the pitch, so arrays that overlap put their cuts in the same places.
        A rectangle too narrow for the grid gets one cut in its middle.
        """
        lower, upper = CUTS[name]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        xs = self._places(x0, x1)
        ys = self._places(y0, y1)
        for x in xs:
            for y in ys:
                self.box(name, x, y, x + CUT, y + CUT)
        left = min(x0, xs[0] - ENCLOSURE)
        right = max(x1, xs[-1] + CUT + ENCLOSURE)
        bottom = min(y0, ys[0] - ENCLOSURE)
        top = max(y1, ys[-1] + CUT + ENCLOSURE)
        for metal in (lower, upper):
            self.box(metal, left, bottom, right, top)

    @staticmethod
    def _places(low, high):
        first = math.ceil((low + ENCLOSURE) / CUT_PITCH - 1e-9)
        last = math.floor((high - ENCLOSURE - CUT) / CUT_PITCH + 1e-9)
        if last < first:
            return [snap((low + high) / 2 - CUT / 2)]
        return [snap(k * CUT_PITCH) for k in range(first, last + 1)]

    def stack(self, low, high, x0, y0, x1, y1):
        """Cut arrays from metal low up to metal high over one rectangle."""
        for level in range(METALS.index(low), METALS.index(high)):
            self.cuts(f"via{level + 1}", x0, y0, x1, y1)

    def place(self, name, params, x=None, y=None, rotation=0, mirror=False):
        """Make the kit's cell once for each set of parameters, and place it when x and y are given."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.pcells[key]
        if x is not None:
            transform = db.DTrans(rotation, mirror, db.DVector(snap(x), snap(y)))
            self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return cell

    def outline(self, cell, layer):
        """Merged boxes of one layer of a placed cell, in its own um."""
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((p.bbox().left * self.layout.dbu, p.bbox().bottom * self.layout.dbu,
                       p.bbox().right * self.layout.dbu, p.bbox().top * self.layout.dbu) for p in region.each())

    def label(self, net, metal, x, y):
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(text)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        size = self.top.dbbox()
        print(f"{self.name}: wrote {path}, {size.width():.1f} x {size.height():.1f} um")
