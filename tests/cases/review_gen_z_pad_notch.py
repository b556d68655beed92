import sys
from pathlib import Path

import klayout.db as db

from isobleed import ROOT
from isobleed.boxpoints import config, variant, write
from isobleed.circuit import read_record
from isobleed.domino import build

# isb_dor8_ss_1 with every device at the least of its box except MIP, which folds into three fingers;
# the Z pad beside the last output column leaves a Metal1 notch of 0.165 um to the MIN drain column
LEAST = {"MA": {"w": 0.30}, "MPRE": {"w": 0.30}, "MK": {"w": 0.15, "l": 0.13}, "M1": {"w": 0.30},
         "MN": {"w": 0.30}, "MP": {"w": 0.30}, "MIN": {"w": 0.30}}
CASES = [
    ("isb_dor8_ss_1", "znotch_mip201", dict(LEAST, MIP={"w": 2.01})),
    ("isb_dor8_ss_1", "znotch_mip300", dict(LEAST, MIP={"w": 3.00})),
    ("isb_dor8_ss_1", "znotch_mk100", dict(LEAST, MK={"w": 1.00, "l": 0.13}, MPRE={"w": 2.00}, MIP={"w": 3.00})),
]
FOLDER = Path("build") / "review" / "z_pad_notch"


def metal1_space(canvas, least=0.18):
    """Places where merged Metal1 is closer than least to itself (space or notch), in um."""
    region = db.Region(canvas.cell.begin_shapes_rec(canvas.index["Metal1"])).merged()
    pairs = region.space_check(round(least * 1000), False, db.Metrics.Euclidian)
    return [(p.bbox().center().x / 1000, p.bbox().center().y / 1000, p.distance() / 1000) for p in pairs.each()]


def main():
    records = [variant(read_record(ROOT / "cells" / f"{cell}.toml"), label, sizes) for cell, label, sizes in CASES]
    failed = 0
    for record in records:
        found = metal1_space(build(record))
        failed += bool(found)
        for x, y, distance in found:
            print(f"{record['name']}: Metal1 {distance:.3f} um apart at ({x:.3f}, {y:.3f})")
    refused = write(records, ROOT / FOLDER)
    drawn = [r for r in records if r["name"] not in dict(refused)]
    (ROOT / "build" / "review" / "review_z_pad_notch.toml").write_text(config(drawn, FOLDER, "review_z_pad_notch"))
    print("judge with: signoff run build/review/review_z_pad_notch.toml --only drc,lvs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
