import math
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


def tracks(lo, hi, pitch):
    """Track coordinates k * pitch within [lo, hi]."""
    first = -(-round(lo * 1000) // round(pitch * 1000))
    out = []
    k = first
    while k * pitch <= hi + 1e-9:
        out.append(round(k * pitch, 3))
        k += 1
    return out
