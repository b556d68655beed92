import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from isobleed import ROOT
from isobleed.boxpoints import variant
from isobleed.circuit import read_record
from isobleed.domino import build
from isobleed.rules import load as load_rules

# two random draws of isb_dor8_ss_1 inside its box (boxpoints.draws, seed 42, draws 13 and 25); the Z pad
# was placed 0.160 and 0.175 um beside the last MIN drain column of its own net, a Metal1 notch
CASES = {
    "draw42_13": {"MA": {"w": 1.60}, "MPRE": {"w": 1.56}, "MK": {"w": 0.26, "l": 0.16}, "M1": {"w": 0.58},
                  "MN": {"w": 0.49}, "MP": {"w": 0.50}, "MIP": {"w": 2.46}, "MIN": {"w": 1.06}},
    "draw42_25": {"MA": {"w": 1.34}, "MPRE": {"w": 0.78}, "MK": {"w": 0.27, "l": 0.19}, "M1": {"w": 1.98},
                  "MN": {"w": 0.85}, "MP": {"w": 0.75}, "MIP": {"w": 2.46}, "MIN": {"w": 0.82}},
}
RULES = load_rules()


def metal1_space(label):
    record = variant(read_record(ROOT / "cells" / "isb_dor8_ss_1.toml"), label, CASES[label])
    canvas = build(record)
    metal = db.Region(canvas.cell.begin_shapes_rec(canvas.index["Metal1"])).merged()
    pairs = metal.space_check(round(RULES["M1.b"] * 1000), False, db.Metrics.Euclidian)
    return [(pair.bbox().center(), pair.distance() / 1000) for pair in pairs.each()]


def test_z_pad_leaves_no_metal1_notch():
    for label in CASES:
        assert metal1_space(label) == [], label


if __name__ == "__main__":
    failed = 0
    for label in CASES:
        found = metal1_space(label)
        failed += bool(found)
        print(label, ", ".join(f"{distance:.3f} um at {centre}" for centre, distance in found) or "clean")
    sys.exit(1 if failed else 0)
