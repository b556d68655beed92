from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import ROOT
from . import template as row_template
from .circuit import read_record
from .rules import load as load_rules

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


@dataclass
class Gate:
    net: str
    w: float
    l: float
    name: str = ""


@dataclass
class Island:
    net: str
    x: float            # centre of the contact column
    left: float
    right: float
    bottom: float       # Activ extent at the contact column
    top: float
    contacts: list = field(default_factory=list)   # (y bottom, y top) of each contact

    @property
    def metal(self):
        """Metal1 strip over the contact column, with end caps."""
        if not self.contacts:
            return None
        return (self.contacts[0][0], self.contacts[-1][1])


@dataclass
class PlacedGate:
    net: str
    name: str
    x: float
    bottom: float       # Activ under the gate
    top: float
    l: float


class Canvas:
    """One cell drawn with klayout.db; coordinates in um."""

    def __init__(self, name, rules=None, template=None):
        self.rules = rules or load_rules()
        self.template = template or row_template.load()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.width = None
        self.height = None

    def _box(self, x1, y1, x2, y2):
        xa, xb = sorted((snap(x1), snap(x2)))
        ya, yb = sorted((snap(y1), snap(y2)))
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

    # diffusion chains

    def chain(self, kind, x_first_gate, items, edge, align=None, count=None, at=None):
        """A row of transistors that share diffusion.

        items alternate island nets and Gate entries, starting and ending on an island.
        NMOS chains hang from their lower Activ edge, PMOS chains from their upper one.
        align and count map an island index to 'top', 'bottom' or 'centre' and a contact count.
        at maps a gate index to a centre further out than the least pitch, which widens the island before it.
        """
        r = self.rules
        align = align or {}
        count = count or {}
        if len(items) % 2 == 0 or any(isinstance(items[i], Gate) != (i % 2 == 1) for i in range(len(items))):
            raise ValueError("a chain alternates islands and gates, starting and ending on an island")
        gates = items[1::2]
        nets = items[0::2]
        inner = r["Cnt.f"] * 2 + r["Cnt.a"]
        end = r["Cnt.f"] + r["Cnt.a"] + r["Cnt.c"]

        # gate centres
        # an island between gates of unequal width steps by Gat.d, and its contacts keep Cnt.c from the step
        stepped = r["Gat.d"] + r["Cnt.c"] - r["Cnt.f"]
        xs = [x_first_gate]
        for k, (left, right) in enumerate(zip(gates, gates[1:]), start=1):
            extra = stepped if abs(left.w - right.w) > 1e-9 else 0.0
            least = xs[-1] + left.l / 2 + inner + extra + right.l / 2
            wanted = (at or {}).get(k, least)
            if wanted < least - 1e-9:
                raise ValueError(f"gate {k} at {wanted:.3f} is closer than {least:.3f}")
            xs.append(snap(wanted))

        def extent(w):
            return (edge, edge + w) if kind == "n" else (edge - w, edge)

        bounds = self.template["devices"]
        low, high = (bounds["nmos_bottom"], bounds["nmos_top"]) if kind == "n" else (bounds["pmos_bottom"], bounds["pmos_top"])
        placed = []
        for gate, x in zip(gates, xs):
            bottom, top = extent(gate.w)
            if bottom < low - 1e-9 or top > high + 1e-9:
                raise ValueError(f"gate {gate.name or gate.net} spans {bottom:.3f}..{top:.3f}, outside {low}..{high}")
            placed.append(PlacedGate(gate.net, gate.name, x, bottom, top, gate.l))
            self.rect("Activ", x - gate.l / 2, bottom, x + gate.l / 2, top)
            ext = r["Gat.c"]
            self.poly(x - gate.l / 2, bottom - ext, x + gate.l / 2, top + ext)

        islands = []
        step = r["Gat.d"]
        for i, net in enumerate(nets):
            left_gate = placed[i - 1] if i > 0 else None
            right_gate = placed[i] if i < len(placed) else None
            if left_gate and right_gate:
                x1 = left_gate.x + left_gate.l / 2
                x2 = right_gate.x - right_gate.l / 2
                # the wider gate's Activ steps back by Gat.d from the narrower gate
                wide = left_gate if left_gate.top - left_gate.bottom >= right_gate.top - right_gate.bottom else right_gate
                narrow = right_gate if wide is left_gate else left_gate
                self.rect("Activ", x1, narrow.bottom, x2, narrow.top)
                if narrow is left_gate:
                    self.rect("Activ", x1 + step, wide.bottom, x2, wide.top)
                else:
                    self.rect("Activ", x1, wide.bottom, x2 - step, wide.top)
                bottom, top = wide.bottom, wide.top
                if narrow is left_gate:
                    cx = x2 - r["Cnt.f"] - r["Cnt.a"] / 2
                else:
                    cx = x1 + r["Cnt.f"] + r["Cnt.a"] / 2
            elif right_gate:
                x2 = right_gate.x - right_gate.l / 2
                x1 = x2 - end
                bottom, top = right_gate.bottom, right_gate.top
                self.rect("Activ", x1, bottom, x2, top)
                cx = x2 - r["Cnt.f"] - r["Cnt.a"] / 2
            else:
                x1 = left_gate.x + left_gate.l / 2
                x2 = x1 + end
                bottom, top = left_gate.bottom, left_gate.top
                self.rect("Activ", x1, bottom, x2, top)
                cx = x1 + r["Cnt.f"] + r["Cnt.a"] / 2
            island = Island(net, cx, x1, x2, bottom, top)
            self._contacts(island, align.get(i, "centre"), count.get(i))
            islands.append(island)
        return placed, islands

    def _contacts(self, island, align, count):
        r = self.rules
        size, space, enclosure = r["Cnt.a"], r["Cnt.b"], r["Cnt.c"]
        room = island.top - island.bottom - 2 * enclosure
        fit = int((room + space) / (size + space) + 1e-9)
        if fit < 1:
            raise ValueError(f"island {island.net} is too short for a contact")
        n = min(count or fit, fit)
        span = n * size + (n - 1) * space
        if align == "bottom":
            y = island.bottom + enclosure
        elif align == "top":
            y = island.top - enclosure - span
        else:
            y = snap((island.bottom + island.top - span) / 2)
        for k in range(n):
            yb = y + k * (size + space)
            self.contact(island.x, yb + size / 2)
            island.contacts.append((yb, yb + size))
        lo, hi = island.metal
        self.vwire(island.x, lo - r["M1.c1"], hi + r["M1.c1"])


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


def input_pin(canvas, net, gate_x, gate_top, pad, contact_y, lo, hi, shift=0.0):
    """Gate contact above an NMOS gate and a Metal1 pin pad over one Metal2 access point.

    pad is the (bottom, top) of the pin pad; lo and hi bound its left and right edges.
    shift moves the contact off the gate centre (a dog-leg in GatPoly).
    """
    r = canvas.rules
    t = canvas.template["pins"]
    half, across = via_halves(r)
    x = gate_x + shift
    l_half = r["Gat.a"] / 2
    canvas.poly(gate_x - l_half, gate_top, gate_x + l_half, contact_y)
    canvas.poly_contact(x, contact_y)
    # the pad is taller than the contact, so its end caps lie along y
    contact_half = r["Cnt.a"] / 2
    if x - contact_half < lo - 1e-9 or x + contact_half > hi + 1e-9:
        raise ValueError(f"pin {net}: its contact at x {x:.3f} is outside {lo:.3f}..{hi:.3f}")
    ys = tracks(pad[0] + across, pad[1] - across, t["track_pitch_y"])
    xs = [x0 for x0 in tracks(lo + half, hi - half, t["track_pitch_x"])]
    if not ys or not xs:
        raise ValueError(f"pin {net}: no access point within x {lo:.3f}..{hi:.3f}, y {pad[0]:.3f}..{pad[1]:.3f}")
    track = min(xs, key=lambda value: (abs(value - x), value))
    left = max(lo, min(x - contact_half, track - half))
    right = min(hi, max(x + contact_half, track + half))
    canvas.pin(net, left, pad[0], right, pad[1])
    return track, ys[0]


def input_pins(canvas, gates, gate_top, levels, bounds=None, shifts=None):
    """Pins of a row of input gates, alternating between two pad levels.

    levels holds two (pad, contact_y) pairs; pins on one level are two gates apart
    and own the half-way space to each other. bounds and shifts override one pin's limits and dog-leg.
    """
    r = canvas.rules
    bounds = bounds or {}
    shifts = shifts or {}
    points = {}
    for i, gate in enumerate(gates):
        pad, contact_y = levels[i % 2]
        if i + 2 < len(gates):
            reach = (gates[i + 2].x - gate.x - r["M1.b"]) / 2
        else:
            reach = (gate.x - gates[i - 2].x - r["M1.b"]) / 2
        lo, hi = bounds.get(gate.net, (gate.x - reach, gate.x + reach))
        points[gate.net] = input_pin(canvas, gate.net, gate.x, gate_top, pad, contact_y, lo, hi, shifts.get(gate.net, 0.0))
    return points


def write_cell(name, build):
    """Draw a cell from its record with a layout script's build function into build/gds."""
    record = read_record(ROOT / "cells" / f"{name}.toml")
    path = build(record).write(ROOT / "build" / "gds" / f"{name}.gds")
    print(f"wrote {path.relative_to(ROOT)}")
    return path
