import functools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import ROOT
from .circuit import RecordError, read_record
from .rules import RuleError
from .rules import layers as kit_layers
from .rules import upper_layers
from .template import load as load_template

DBU = 0.001
SITE = "CoreSite"

# row sizes from the template, in database units
_TEMPLATE = load_template()
SITE_WIDTH = round(_TEMPLATE["row"]["site"] / DBU)
ROW_HEIGHT = round(_TEMPLATE["row"]["height"] / DBU)


@functools.cache
def kit_layer(name):
    """(layer, datatype) of a project layer name, from the kit's layer table when first asked."""
    return kit_layers()[name]


@functools.cache
def upper_metal():
    return upper_layers()

SUPPLIES = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
SIGNALS = (
    (re.compile(r"A\d+|B\d+|CLK|D"), ("INPUT", "SIGNAL")),
    (re.compile(r"Z|Q"), ("OUTPUT", "SIGNAL")),
)


class LefError(Exception):
    pass


@dataclass
class Abstract:
    name: str
    width: int
    height: int
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


def direction(port):
    if port in SUPPLIES:
        return SUPPLIES[port]
    for pattern, kind in SIGNALS:
        if pattern.fullmatch(port):
            return kind
    raise LefError(f"port {port} has no known direction")


def um(value):
    text = f"{abs(value) // 1000}.{abs(value) % 1000:03d}".rstrip("0").rstrip(".")
    return f"-{text}" if value < 0 else text


def _where(box):
    return f"from ({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)})"


def rectangles(polygon):
    # cut at every vertex height and join stacked slabs of equal x extent, so the
    # rectangles depend on the shape alone and never on how it was drawn
    verticals = []
    heights = set()
    for edge in polygon.each_edge():
        heights.update((edge.p1.y, edge.p2.y))
        if edge.p1.x == edge.p2.x:
            verticals.append((edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)))
        elif edge.p1.y != edge.p2.y:
            raise LefError(f"Metal1 {_where(polygon.bbox())} is not Manhattan")
    heights = sorted(heights)

    # slabs
    slabs = []
    for bottom, top in zip(heights, heights[1:]):
        crossings = sorted(x for x, low, high in verticals if low <= bottom and high >= top)
        spans = []
        for left, right in zip(crossings[0::2], crossings[1::2]):
            if spans and spans[-1][1] == left:
                spans[-1] = (spans[-1][0], right)
            else:
                spans.append((left, right))
        slabs.append((bottom, top, spans))

    # join stacked slabs
    done = []
    growing = {}
    for bottom, top, spans in slabs:
        following = {span: (growing.pop(span, (bottom,))[0], top) for span in spans}
        done += [(span[0], low, span[1], high) for span, (low, high) in growing.items()]
        growing = following
    done += [(span[0], low, span[1], high) for span, (low, high) in growing.items()]
    return sorted(done, key=_order)


def _order(rect):
    return rect[1], rect[0], rect[3], rect[2]


def _layers(layout, pairs):
    found = []
    for number, datatype in pairs:
        index = layout.find_layer(number, datatype)
        if index is not None:
            found.append(index)
    return found


def _region(cell, indices):
    region = kdb.Region()
    for index in indices:
        region.insert(cell.begin_shapes_rec(index))
    return region


def _boundary(layout, cell, path):
    region = _region(cell, _layers(layout, [kit_layer("prBoundary")])).merged()
    if region.is_empty():
        raise LefError(f"{path} has no prBoundary ({'/'.join(map(str, kit_layer('prBoundary')))})")
    if region.count() != 1 or not region.is_box():
        raise LefError(f"{path}: prBoundary is not one rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{path}: prBoundary starts at ({um(box.left)}, {um(box.bottom)}), not at the origin")
    if box.height() != ROW_HEIGHT or box.width() % SITE_WIDTH:
        raise LefError(
            f"{path}: prBoundary {um(box.width())} x {um(box.height())} is not a whole number of "
            f"{SITE} sites ({um(SITE_WIDTH)} x {um(ROW_HEIGHT)})"
        )
    return box


def _labels(layout, cell):
    index = layout.find_layer(*kit_layer("Metal1.text"))
    if index is None:
        return []
    labels = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            text = shape.text
            labels.append((text.string, kdb.Point(text.x, text.y)))
    return sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y))


def read_layout(path, name):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"layout {path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LefError(f"layout {path} cannot be read: {err}") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise LefError(f"{path}: database unit is {layout.dbu} um, not {DBU}")
    tops = [top.name for top in layout.top_cells()]
    if tops != [name]:
        raise LefError(f"{path}: top cells are {tops}, not only {name}")
    return layout, layout.cell(name)


def abstract(path, name, ports):
    for port in ports:
        direction(port)
    layout, cell = read_layout(path, name)
    box = _boundary(layout, cell, path)

    upper = sorted(
        f"{layout.get_info(index).layer}/{layout.get_info(index).datatype}"
        for index in layout.layer_indexes()
        if layout.get_info(index).layer in upper_metal() and not _region(cell, [index]).is_empty()
    )
    if upper:
        raise LefError(f"{path}: shapes on {', '.join(upper)}, but only Metal1 is abstracted")

    pieces = list(_region(cell, _layers(layout, [kit_layer("Metal1"), kit_layer("Metal1.pin")])).merged().each())
    owners = [set() for _ in pieces]
    for text, point in _labels(layout, cell):
        if text not in ports:
            raise LefError(f"{path}: label {text} at ({um(point.x)}, {um(point.y)}) is not a port of {name}")
        hits = [i for i, piece in enumerate(pieces) if piece.inside(point)]
        if not hits:
            raise LefError(f"{path}: label {text} at ({um(point.x)}, {um(point.y)}) is on no Metal1")
        for i in hits:
            owners[i].add(text)

    result = Abstract(name, box.width(), box.height(), {port: [] for port in ports})
    for piece, owner in zip(pieces, owners):
        if len(owner) > 1:
            raise LefError(f"{path}: Metal1 {_where(piece.bbox())} holds labels of nets {', '.join(sorted(owner))}")
        if owner:
            result.pins[owner.pop()].append(rectangles(piece))
        else:
            result.obstructions.extend(rectangles(piece))

    missing = [port for port in ports if not result.pins[port]]
    if missing:
        raise LefError(f"{path}: no label for port {', '.join(missing)}")
    for port in ports:
        result.pins[port].sort(key=lambda piece: _order(piece[0]))
    result.obstructions.sort(key=_order)
    return result


def _rect(r):
    return f"RECT {um(r[0])} {um(r[1])} {um(r[2])} {um(r[3])} ;"


def text(result, source):
    lines = [
        f"# {result.name}, written by isobleed.lef from {source}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {result.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {result.name} 0 0 ;",
        f"  SIZE {um(result.width)} BY {um(result.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    for port, pieces in result.pins.items():
        way, use = direction(port)
        lines += [f"  PIN {port}", f"    DIRECTION {way} ;", f"    USE {use} ;"]
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        # a net split over several Metal1 pieces gets one PORT for each, which LEF reads as joined inside
        for piece in pieces:
            lines += ["    PORT", "      LAYER Metal1 ;"]
            lines += [f"        {_rect(r)}" for r in piece]
            lines.append("    END")
        lines.append(f"  END {port}")
    if result.obstructions:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += [f"      {_rect(r)}" for r in result.obstructions]
        lines.append("  END")
    lines += [f"END {result.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(name, root=ROOT, folder="lef"):
    root = Path(root)
    record = read_record(root / "cells" / f"{name}.toml")
    source = Path("build") / "gds" / f"{name}.gds"
    result = abstract(root / source, name, list(record["ports"]))
    out = root / folder / f"{name}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(result, source.as_posix()))
    return out


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    folder = "lef"
    if argv[:1] == ["--out"]:
        if len(argv) < 2:
            print("usage: python -m isobleed.lef [--out FOLDER] CELL [CELL ...]", file=sys.stderr)
            return 2
        folder, argv = argv[1], argv[2:]
    if not argv:
        print("usage: python -m isobleed.lef [--out FOLDER] CELL [CELL ...]", file=sys.stderr)
        return 2
    for name in argv:
        try:
            out = write(name, folder=folder)
        except (LefError, RecordError, RuleError) as err:
            print(f"isobleed.lef: {name}: {err}", file=sys.stderr)
            return 1
        print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
