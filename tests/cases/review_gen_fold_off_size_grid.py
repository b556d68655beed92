import copy
import sys

from isobleed import ROOT
from isobleed.boxpoints import variant
from isobleed.circuit import read_record
from isobleed.domino import DrawError, Generator, build
from isobleed.template import load

# frame() floors the bands to the 5 nm grid, while check_box() takes sizes on the loop's 10 nm grid only; with
# pmos_share = 0.61 the ss NMOS band is 0.645 um, so the box point fold_ma is refused by the generator that set it
SHARE = 0.61


def main():
    template = copy.deepcopy(load())
    template["frame"]["pmos_share"] = SHARE
    record = read_record(ROOT / "cells" / "isb_dor8_ss_1.toml")
    fold = round(Generator(record, template=template).fold_height("MA0"), 3)
    print(f"pmos_share {SHARE}: NMOS fold height {fold} um")
    try:
        build(variant(record, "fold_ma", {"MA": {"w": fold}}), template=template)
    except DrawError as err:
        print(f"fold_ma refused: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
