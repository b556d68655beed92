import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import template as row_template
from .rules import layers as load_layers
from .rules import load as load_rules

def snap_up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


class Canvas:
    """One cell drawn with klayout.db; coordinates in um."""

    def __init__(self, name, rules=None, template=None):
        self.rules = rules or load_rules()
        self.template = template or row_template.load()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.layers = load_layers()
        self.grid = self.rules["grid"]
        self.index = {key: self.layout.layer(*value) for key, value in self.layers.items()}
        self.width = None
        self.height = None

    def snap(self, value):
        return round(value / self.grid) * self.grid

    def _box(self, x1, y1, x2, y2):
        xa, xb = sorted((self.snap(x1), self.snap(x2)))
        ya, yb = sorted((self.snap(y1), self.snap(y2)))
        return db.Box(round(xa * 1000), round(ya * 1000), round(xb * 1000), round(yb * 1000))

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(self._box(x1, y1, x2, y2))

    def metal(self, x1, y1, x2, y2):
        self.rect("Metal1", x1, y1, x2, y2)

    def vwire(self, x, y1, y2, width=None):
        half = (width or self.rules["M1.a"]) / 2
        self.metal(x - half, y1, x + half, y2)

    def hwire(self, y, x1, x2, width=None):
        half = (width or self.rules["M1.a"]) / 2
        self.metal(x1, y - half, x2, y + half)

    def poly(self, x1, y1, x2, y2):
        self.rect("GatPoly", x1, y1, x2, y2)

    def contact(self, x, y):
        half = self.rules["Cnt.a"] / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)

    def poly_contact(self, x, y, cap="y"):
        """Contact on GatPoly at (x, y) with its poly pad and a Metal1 pad capped along cap."""
        r = self.rules
        half = r["Cnt.a"] / 2
        pad = half + r["Cnt.d"]
        self.poly(x - pad, y - pad, x + pad, y + pad)
        self.contact(x, y)
        if cap == "y":
            self.metal(x - half, y - half - r["M1.c1"], x + half, y + half + r["M1.c1"])
        else:
            self.metal(x - half - r["M1.c1"], y - half, x + half + r["M1.c1"], y + half)

    def pin(self, net, x1, y1, x2, y2):
        self.metal(x1, y1, x2, y2)
        self.rect("Metal1.pin", x1, y1, x2, y2)
        box = self._box(x1, y1, x2, y2)
        text = db.Text(net, db.Trans(box.center()))
        self.cell.shapes(self.index["Metal1.text"]).insert(text)

    def row(self, sites):
        return row_template.draw_row(self, sites)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def via_halves(rules):
    """Half sizes of a Via1 with its Metal1 enclosure: along the end caps (V1.c1), and across (V1.c)."""
    return rules["V1.a"] / 2 + rules["V1.c1"], rules["V1.a"] / 2 + rules["V1.c"]


def nearest_track(lo, hi, pitch, target):
    """The track k * pitch within [lo, hi] nearest to target."""
    options = tracks(lo, hi, pitch)
    if not options:
        raise ValueError(f"no track of pitch {pitch} within {lo:.3f}..{hi:.3f}")
    return min(options, key=lambda value: (abs(value - target), value))


def tracks(lo, hi, pitch):
    """Track coordinates k * pitch within [lo, hi]."""
    first = -(-round(lo * 1000) // round(pitch * 1000))
    out = []
    k = first
    while k * pitch <= hi + 1e-9:
        out.append(round(k * pitch, 3))
        k += 1
    return out
