import sys

from isobleed import ROOT
from isobleed.boxpoints import variant
from isobleed.circuit import read_record
from isobleed.domino import Generator

# doc/template.rst says a snapped finger lies up to 2.5 nm below the record's width; the generator rounds to the
# nearest 5 nm, so these widths are drawn wider than the record
CASES = [("isb_dor8_ss_1", "MA", "MA0", 1.99), ("isb_dor8_ss_1", "MIN", "MIN", 1.33), ("isb_dor8_fl_1", "MIP", "MIP", 2.42)]


def main():
    above = 0
    for cell, key, name, w in CASES:
        record = variant(read_record(ROOT / "cells" / f"{cell}.toml"), "snap", {key: {"w": w}})
        count, width = Generator(record).fingers(name)
        drawn = round(count * width, 4)
        above += drawn > w
        print(f"{cell} {name}: record {w} um, drawn {count} x {width} = {drawn} um")
    return 1 if above else 0


if __name__ == "__main__":
    sys.exit(main())
