import re

import klayout.db as db

from isobleed.rules import layers, upper_layers
from isobleed.rules import load as load_rules
from isobleed.template import load as load_template

RULES = load_rules()
TEMPLATE = load_template()
SUPPLIES = ("VDD", "VSS")


def region(canvas, *layers):
    out = db.Region()
    for name in layers:
        out += db.Region(canvas.cell.begin_shapes_rec(canvas.index[name]))
    return out.merged()


def labels(canvas):
    return [(shape.text.string, shape.text.trans.disp)
            for shape in canvas.cell.shapes(canvas.index["Metal1.text"]).each()]


def access_points(piece, pins=TEMPLATE["pins"]):
    """Metal2 access points whose Via1 with its enclosure lies inside one Metal1 piece."""
    half_x = RULES["V1.a"] / 2 + RULES["V1.c1"]
    half_y = RULES["V1.a"] / 2 + RULES["V1.c"]
    box = piece.bbox()
    pitch_x = round(pins["track_pitch_x"] * 1000)
    pitch_y = round(pins["track_pitch_y"] * 1000)
    found = []
    for x in range(-(-box.left // pitch_x) * pitch_x, box.right + 1, pitch_x):
        for y in range(-(-box.bottom // pitch_y) * pitch_y, box.top + 1, pitch_y):
            for hx, hy in ((half_x, half_y), (half_y, half_x)):
                via = db.Region(db.Box(x - round(hx * 1000), y - round(hy * 1000),
                                       x + round(hx * 1000), y + round(hy * 1000)))
                if (via - db.Region(piece)).is_empty() and (x, y) not in found:
                    found.append((x, y))
    return found


# whole-cell checks, shared by the committed cells and their box points

def check_outline(canvas):
    box = region(canvas, "prBoundary").bbox()
    site = round(TEMPLATE["row"]["site"] * 1000)
    assert (box.left, box.bottom, box.top) == (0, 0, round(TEMPLATE["row"]["height"] * 1000))
    assert box.right > 0 and box.right % site == 0, f"width {box.right} nm is not whole sites"


def check_rails(canvas):
    width = region(canvas, "prBoundary").bbox().right
    half = round(TEMPLATE["rails"]["width"] / 2 * 1000)
    metal = region(canvas, "Metal1", "Metal1.pin")
    for y in (0, round(TEMPLATE["row"]["height"] * 1000)):
        rail = db.Region(db.Box(0, y - half, width, y + half))
        assert (rail - metal).is_empty(), f"rail at y {y} nm is not whole"


def probe(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def check_labels(canvas, ports):
    found = labels(canvas)
    assert sorted(net for net, _ in found) == sorted(ports)
    metal = region(canvas, "Metal1")
    for net, point in found:
        assert not metal.interacting(probe(point)).is_empty(), f"label {net} is not on Metal1"


def check_pin_access(canvas):
    found = labels(canvas)
    placed = set()
    for piece in region(canvas, "Metal1.pin").each():
        inside = [net for net, point in found if not db.Region(piece).interacting(probe(point)).is_empty()]
        assert len(inside) == 1, f"pin shape {piece.bbox()} carries labels {inside}"
        placed.update(inside)
        if inside[0] not in SUPPLIES:
            assert access_points(piece), f"pin {inside[0]} at {piece.bbox()} covers no Metal2 access point"
    nets = {net for net, _ in found}
    assert placed == nets, f"labels {sorted(nets - placed)} are on no pin shape"


def check_layers(canvas):
    # wiring stays on GatPoly and Metal1, so no layer past the row's own is drawn
    own = set(layers().values())
    upper = upper_layers()
    used = {(canvas.layout.get_info(index).layer, canvas.layout.get_info(index).datatype)
            for index in canvas.layout.layer_indexes() if not canvas.cell.shapes(index).is_empty()}
    assert used <= own, f"layers {sorted(used - own)} are not the row's"
    assert not {number for number, _ in used} & upper



def deck_names(deck, point):
    """Names that a deck's {...} expressions use, and those that its .param and .csparam lines
    and the point file's define (vdd comes from the corner header)."""
    defined = {"vdd"}
    for text in (deck, point):
        for line in text.splitlines():
            if line.lower().startswith((".param", ".csparam")):
                defined |= {word.split("=")[0].lower() for word in line.split()[1:] if "=" in word}
    used = set(re.findall(r"(?<![\w.])[a-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", deck.lower()))))
    return used, defined


def liberty_head(name, cell):
    """The opening of a small Liberty case at tt, up to the cell's opening line."""
    lines = [
        f"library ({name}) {{",
        "  capacitive_load_unit (1,pf);",
        '  leakage_power_unit : "1pW";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        *[f"  {key}_{edge} : {value};" for key, value in (
            ("input_threshold_pct", 50), ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))
          for edge in ("rise", "fall")],
        "  nom_voltage : 1.2;",
        "  nom_temperature : 25;",
        f"  cell ({cell}) {{",
    ]
    return "\n".join(lines) + "\n"
