import argparse
import os
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db

from .rules import RuleError, layers
from .template import load as load_template

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
GDS = f"{KIT_CELLS}/gds/sg13g2_stdcell.gds"
LEF = f"{KIT_CELLS}/lef/sg13g2_stdcell.lef"

# the kit cells measured are those of the template's row height
ROW_HEIGHT = load_template()["row"]["height"]

# larger differences than this between the kit row and the template fail --check
TOLERANCE = 0.001

# figure, what it is, the template value it must equal
FIGURES = [
    ("row.height", "prBoundary height", lambda t: t["row"]["height"]),
    ("row.site", "width of the cell's LEF site", lambda t: t["row"]["site"]),
    ("rails.vss_width", "Metal1 VSS rail width", lambda t: t["rails"]["width"]),
    ("rails.vdd_width", "Metal1 VDD rail width", lambda t: t["rails"]["width"]),
    ("rails.vss_centre", "VSS rail centre y", lambda t: 0.0),
    ("rails.vdd_centre", "VDD rail centre y", lambda t: t["row"]["height"]),
    ("nwell.bottom", "NWell lower edge y", lambda t: t["nwell"]["bottom"]),
    ("nwell.top_over", "NWell past the top edge", lambda t: t["nwell"]["top_over"]),
    ("nwell.left_over", "NWell past the left side", lambda t: t["nwell"]["side_over"]),
    ("nwell.right_over", "NWell past the right side", lambda t: t["nwell"]["side_over"]),
    ("psd.tap_bottom", "pSD lower edge over the VSS tap", lambda t: -t["psd"]["tap_half"]),
    ("psd.tap_top", "pSD upper edge over the VSS tap", lambda t: t["psd"]["tap_half"]),
    ("psd.pmos_bottom", "pSD lower edge over the PMOS", lambda t: t["psd"]["pmos_bottom"]),
    ("psd.pmos_top", "pSD upper edge over the PMOS", lambda t: t["psd"]["pmos_top"]),
    ("psd.left_over", "pSD past the left side", lambda t: t["psd"]["side_over"]),
    ("psd.right_over", "pSD past the right side", lambda t: t["psd"]["side_over"]),
    ("taps.vss_bottom", "VSS tap Activ lower edge", lambda t: -t["taps"]["half"]),
    ("taps.vss_top", "VSS tap Activ upper edge", lambda t: t["taps"]["half"]),
    ("taps.vdd_bottom", "VDD tap Activ lower edge",
     lambda t: t["row"]["height"] - t["taps"]["half"]),
    ("taps.vdd_top", "VDD tap Activ upper edge",
     lambda t: t["row"]["height"] + t["taps"]["half"]),
    ("taps.vss_pitch", "VSS tap contact x pitch", lambda t: t["taps"]["contact_pitch"]),
    ("taps.vdd_pitch", "VDD tap contact x pitch", lambda t: t["taps"]["contact_pitch"]),
    ("taps.vss_offset", "VSS tap contact x offset", lambda t: t["row"]["site"] / 2),
    ("taps.vdd_offset", "VDD tap contact x offset", lambda t: t["row"]["site"] / 2),
]


class MeasureError(Exception):
    pass


def kit_file(relative, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return Path(root) / relative


# cell list

def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"LEF {path} is missing")
    sites, macros = {}, {}
    block, name, entry = None, None, {}
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] in ("SITE", "MACRO") and block is None and len(words) == 2:
            block, name, entry = words[0], words[1], {}
        elif block and words[0] == "END" and len(words) == 2 and words[1] == name:
            (sites if block == "SITE" else macros)[name] = entry
            block = None
        elif block and words[0] == "CLASS":
            entry["class"] = words[1:]
        elif block and words[0] == "SIZE" and len(words) == 4 and words[2] == "BY":
            try:
                entry["size"] = (float(words[1]), float(words[3]))
            except ValueError:
                raise MeasureError(f"{path}: unreadable SIZE in {name}: {line.strip()}") from None
        elif block == "MACRO" and words[0] == "SITE" and len(words) == 2:
            entry["site"] = words[1]
    if not macros:
        raise MeasureError(f"LEF {path} has no MACRO")
    return sites, macros


def core_cells(sites, macros, height=ROW_HEIGHT):
    cells = {}
    for name, entry in macros.items():
        if entry.get("class", [None])[0] != "CORE" or "size" not in entry:
            continue
        if abs(entry["size"][1] - height) > 1e-6:
            continue
        site = sites.get(entry.get("site"))
        if site is None or "size" not in site:
            raise MeasureError(f"cell {name} names site {entry.get('site')}, which the LEF does not size")
        cells[name] = {"width": entry["size"][0], "site": site["size"][0]}
    if not cells:
        raise MeasureError(f"the LEF has no core cell of height {height}")
    return cells


# one cell

def layer_region(layout, cell, layer):
    index = layout.find_layer(*layers()[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def full_width_band(region, width, y, reach):
    """y extent of the strip of region that covers the whole cell width through y, in dbu"""
    window = db.Region(db.Box(0, y - reach, width, y + reach))
    gaps = window - region
    below, above = y - reach, y + reach
    for gap in gaps.each():
        box = gap.bbox()
        if box.bottom < y < box.top:
            return None
        if box.top <= y:
            below = max(below, box.top)
        else:
            above = min(above, box.bottom)
    if below == y - reach or above == y + reach:
        return None
    return below, above


def measure_cell(layout, name, lef_cell):
    cell = layout.cell(name)
    if cell is None:
        raise MeasureError(f"cell {name} is in the LEF but not in the GDS")
    um = layout.dbu

    boundary = layer_region(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise MeasureError(f"cell {name} has no prBoundary")
    frame = boundary.bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise MeasureError(f"cell {name} has its prBoundary off the origin: {frame}")
    width, height = frame.right, frame.top
    reach = height // 2

    figures = {
        "row.height": height * um,
        "row.site": lef_cell["site"],
    }

    # rails
    metal = layer_region(layout, cell, "Metal1")
    for rail, y in (("vss", 0), ("vdd", height)):
        band = full_width_band(metal, width, y, reach)
        if band is None:
            raise MeasureError(f"cell {name} has no full-width Metal1 rail at y = {y * um:.3f}")
        figures[f"rails.{rail}_width"] = (band[1] - band[0]) * um
        figures[f"rails.{rail}_centre"] = (band[1] + band[0]) / 2 * um

    # nwell
    well = layer_region(layout, cell, "NWell")
    if well.is_empty():
        raise MeasureError(f"cell {name} has no NWell")
    box = well.bbox()
    figures["nwell.bottom"] = box.bottom * um
    figures["nwell.top_over"] = (box.top - height) * um
    figures["nwell.left_over"] = -box.left * um
    figures["nwell.right_over"] = (box.right - width) * um

    # psd over the tap and the pmos
    implant = layer_region(layout, cell, "pSD")
    tap = [p.bbox() for p in implant.each() if p.bbox().bottom < 0 < p.bbox().top]
    if not tap:
        raise MeasureError(f"cell {name} has no pSD over the VSS tap")
    upper = [p.bbox() for p in implant.each() if p.bbox().bottom >= tap[0].top]
    if not upper:
        raise MeasureError(f"cell {name} has no pSD over the PMOS region")
    figures["psd.tap_bottom"] = tap[0].bottom * um
    figures["psd.tap_top"] = tap[0].top * um
    figures["psd.pmos_bottom"] = min(b.bottom for b in upper) * um
    figures["psd.pmos_top"] = max(b.top for b in upper) * um
    box = implant.bbox()
    figures["psd.left_over"] = -box.left * um
    figures["psd.right_over"] = (box.right - width) * um

    # tap strips and their contacts
    active = layer_region(layout, cell, "Activ")
    contacts = layer_region(layout, cell, "Cont")
    site = round(lef_cell["site"] / um)
    for rail, y in (("vss", 0), ("vdd", height)):
        band = full_width_band(active, width, y, reach)
        if band is None:
            raise MeasureError(f"cell {name} has no full-width tap Activ at y = {y * um:.3f}")
        figures[f"taps.{rail}_bottom"] = band[0] * um
        figures[f"taps.{rail}_top"] = band[1] * um

        centres = sorted({p.bbox().center().x for p in contacts.each()
                          if band[0] < p.bbox().center().y < band[1]})
        if not centres:
            raise MeasureError(f"cell {name} has no contact on its {rail.upper()} tap")
        spacings = {b - a for a, b in zip(centres, centres[1:])}
        if not spacings:
            figures[f"taps.{rail}_pitch"] = "one contact"
            pitch = site
        elif len(spacings) > 1:
            figures[f"taps.{rail}_pitch"] = "irregular"
            pitch = site
        else:
            pitch = spacings.pop()
            figures[f"taps.{rail}_pitch"] = pitch * um
        figures[f"taps.{rail}_offset"] = (centres[0] % pitch) * um

    return {key: round(value, 6) if isinstance(value, float) else value
            for key, value in figures.items()}


# the row

def measure(gds, lef):
    gds = Path(gds)
    if not gds.is_file():
        raise MeasureError(f"GDS {gds} is missing")
    sites, macros = read_lef(lef)
    cells = core_cells(sites, macros)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise MeasureError(f"GDS {gds} cannot be read: {err}") from None
    return {name: measure_cell(layout, name, cells[name]) for name in sorted(cells)}


def row_value(values):
    """most common number among the values, and how many cells have it"""
    counts = Counter(v for v in values if isinstance(v, float))
    if not counts:
        raise MeasureError("no cell gives a number")
    ranked = sorted(counts.items(), key=lambda item: (-item[1], item[0]))
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise MeasureError(f"no most common value: {ranked[0][0]} and {ranked[1][0]} "
                           f"are each given by {ranked[0][1]} cells")
    return ranked[0]


def summarise(cells):
    summary = {}
    for key, _, _ in FIGURES:
        values = {name: figures[key] for name, figures in cells.items()}
        try:
            value, count = row_value(values.values())
        except MeasureError as err:
            raise MeasureError(f"{key}: {err}") from None
        others = {}
        for name, other in values.items():
            if other != value:
                others.setdefault(other, []).append(name)
        summary[key] = (value, count, others)
    return summary


def show(value):
    return f"{value:.3f}" if isinstance(value, float) else value


def report(summary, total, out=None):
    out = out or sys.stdout
    print(f"{'figure':18} {'um':>7}  cells  what", file=out)
    for key, what, _ in FIGURES:
        value, count, others = summary[key]
        print(f"{key:18} {show(value):>7}  {count:>2}/{total:<2}  {what}", file=out)
        for other, names in sorted(others.items(), key=lambda item: str(item[0])):
            print(f"{'':18} {show(other):>7}  {len(names):>2}     {' '.join(names)}", file=out)


# template check

def read_template(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"template {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise MeasureError(f"template {path} is not TOML: {err}") from None


def compare(summary, template):
    """figures whose row value differs from the template by more than TOLERANCE"""
    differences = []
    for key, _, expected in FIGURES:
        try:
            wanted = float(expected(template))
        except (KeyError, TypeError, ValueError) as err:
            raise MeasureError(f"template has no usable entry for {key} ({err})") from None
        value = summary[key][0]
        # compare in whole nm so that a 1 nm step of 0.001 um floats is not read as over
        if abs(round(value * 1e6) - round(wanted * 1e6)) > round(TOLERANCE * 1e6):
            differences.append((key, value, wanted))
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m isobleed.kitrow",
        description="Measure the row edges of the kit's core cells.")
    parser.add_argument("--gds", help="cell GDS, by default the kit's sg13g2_stdcell.gds")
    parser.add_argument("--lef", help="cell LEF, by default the kit's sg13g2_stdcell.lef")
    parser.add_argument("--check", metavar="TEMPLATE",
                        help="compare the row values with this template (tech/template.toml)")
    args = parser.parse_args(argv)

    try:
        gds = Path(args.gds) if args.gds else kit_file(GDS)
        lef = Path(args.lef) if args.lef else kit_file(LEF)
        template = read_template(args.check) if args.check else None
        cells = measure(gds, lef)
        summary = summarise(cells)
        print(f"{len(cells)} core cells of height {ROW_HEIGHT} in {gds}")
        report(summary, len(cells))
        if template is None:
            return 0
        differences = compare(summary, template)
    except (MeasureError, RuleError) as err:
        print(f"kitrow: {err}", file=sys.stderr)
        return 2

    if differences:
        print(f"\n{args.check} differs from the kit row:")
        for key, value, wanted in differences:
            print(f"  {key}: kit {value:.3f}, template {wanted:.3f}")
        return 1
    print(f"\n{args.check} agrees with the kit row on all {len(FIGURES)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
