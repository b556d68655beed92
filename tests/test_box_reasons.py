import re

from isobleed import ROOT
from isobleed.boxpoints import variant
from isobleed.circuit import box, read_record
from isobleed.domino import Generator

# a box reason that names a finger count at the greatest width must match what the generator draws there
WORDS = {"one": 1, "two": 2, "three": 3, "four": 4, "five": 5}
CELLS = ["isb_dor8_fl_1", "isb_dor8_ss_1", "isb_dcmp4_ss_1"]


def mismatches(cell):
    record = read_record(ROOT / "cells" / f"{cell}.toml")
    limits = box(record)
    found = []
    for key, ranges in limits.items():
        reason = record["box"][key]["reason"]
        match = re.search(r"greatest: (one|two|three|four|five) fingers?", reason)
        if not match:
            continue
        generator = Generator(variant(record, "greatest", {key: {"w": ranges["w"][1]}}))
        name = next(n for n in generator.devices if n == key or re.sub(r"\d+", "", n) == key)
        count, width = generator.fingers(name)
        if count != WORDS[match.group(1)]:
            found.append(f"{cell} {key} at {ranges['w'][1]} um: reason says {match.group(1)}, "
                         f"drawn as {count} fingers of {width} um")
    return found


def test_finger_counts_in_box_reasons_are_drawn():
    assert [m for cell in CELLS for m in mismatches(cell)] == []
