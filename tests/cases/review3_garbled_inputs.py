import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from isobleed import ROOT
from isobleed.circuit import RecordError, read_record
from isobleed.domino import DrawError, build

# records whose sizes are sound but whose input count or port list is garbled; each must be refused
# with a RecordError or DrawError that names the record, never drawn or ended by another exception
CASES = {
    "inputs as a word": ("inputs", "eight"),
    "no inputs": ("inputs", 0),
    "negative inputs": ("inputs", -1),
    "fractional inputs": ("inputs", 7.9),
    "ports without VSS": ("ports", ["A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "CLK", "Z", "VDD"]),
}


def outcome(label):
    record = copy.deepcopy(read_record(ROOT / "cells" / "isb_dor8_fl_1.toml"))
    key, value = CASES[label]
    record[key] = value
    try:
        build(record)
    except (RecordError, DrawError) as err:
        return f"refused: {err}"
    except Exception as err:
        return f"{type(err).__name__}: {err}"
    return "drawn"


def test_garbled_input_count_or_ports_is_refused():
    for label in CASES:
        assert outcome(label).startswith("refused"), f"{label}: {outcome(label)}"


if __name__ == "__main__":
    results = {label: outcome(label) for label in CASES}
    for label, result in results.items():
        print(f"{label}: {result}")
    sys.exit(0 if all(r.startswith("refused") for r in results.values()) else 1)
