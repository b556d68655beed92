import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from isobleed import ROOT
from isobleed.boxpoints import variant
from isobleed.circuit import read_record
from isobleed.domino import DrawError, build
from isobleed.rules import load as load_rules

# keeper lengths inside the box [0.13, 0.50] but an odd number of 5 nm steps; l / 2 is off the grid, so the
# keeper's diffusion ends and the next island's start are rounded apart (a 5 nm Activ gap in the compare cell)
CASES = [
    ("isb_dcmp4_ss_1", {"MK": {"w": 0.15, "l": 0.135}}),
    ("isb_dcmp4_ss_1", {"MK": {"w": 0.74, "l": 0.495}}),
    ("isb_dor8_fl_1", {"MK": {"w": 0.15, "l": 0.135}}),
    ("isb_dor8_ss_1", {"MK": {"w": 1.00, "l": 0.255}}),
]
RULES = load_rules()


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.index[layer])).merged()


def faults(canvas):
    """Activ gaps or notches short of Act.b, and contacts on Activ short of Cnt.f from GatPoly."""
    metric = db.Metrics.Euclidian
    activ, poly, contacts = region(canvas, "Activ"), region(canvas, "GatPoly"), region(canvas, "Cont")
    found = []
    for pair in activ.space_check(round(RULES["Act.b"] * 1000), False, metric).each():
        found.append(f"Act.b {pair.distance() / 1000:.3f} at {pair.bbox().center()}")
    for pair in (contacts & activ).separation_check(poly, round(RULES["Cnt.f"] * 1000), False, metric).each():
        found.append(f"Cnt.f {pair.distance() / 1000:.3f} at {pair.bbox().center()}")
    return found


def check(cell, sizes):
    """None when the size is drawn clean or refused with a reason, else the faults found."""
    record = variant(read_record(ROOT / "cells" / f"{cell}.toml"), "keeper_odd", sizes)
    try:
        canvas = build(record)
    except DrawError:
        return None
    return faults(canvas) or None


def test_odd_keeper_length_is_refused_or_drawn_clean():
    for cell, sizes in CASES:
        assert check(cell, sizes) is None, f"{cell} {sizes}: {check(cell, sizes)}"


if __name__ == "__main__":
    failed = 0
    for cell, sizes in CASES:
        found = check(cell, sizes)
        print(f"{cell} {sizes}: {'clean or refused' if found is None else '; '.join(found)}")
        failed += found is not None
    sys.exit(1 if failed else 0)
