import copy
import random
import sys
from pathlib import Path

from . import ROOT, lef
from .circuit import RecordError, box, cdl, read_record
from .circuit import key as device_key
from .domino import SIZE_STEP, DrawError, build, generator_for

CELLS = ["isb_dor8_fl_1", "isb_dor8_ss_1", "isb_dcmp4_ss_1", "isb_dlat_1"]
CONFIG = ROOT / "signoff" / "box.toml"
FOLDER = Path("build") / "box"
# points that the review of the generator found wrong, kept in the list once mended: every device at the least
# of its box but those named
FOUND = {
    "isb_dor8_ss_1": [
        ("notch_mip201", {"MIP": {"w": 2.01}}),
        ("notch_mk100", {"MK": {"w": 1.00}, "MPRE": {"w": 2.00}, "MIP": {"w": 3.00}}),
    ],
    "isb_dlat_1": [
        ("steps_apart", {"MFP1": {"w": 0.53}, "MQN": {"w": 1.02}}),
        ("fingers_mqn049", {"MQN": {"w": 0.49}, "MQP": {"w": 1.07}}),
    ],
}


def variant(record, label, sizes):
    out = copy.deepcopy(record)
    out["name"] = f"{record['name']}_{label}"
    for key, size in sizes.items():
        out["devices"][key] = dict(out["devices"][key], **size)
    return out


def ends(limits, key, end):
    size = {"w": limits[key]["w"][end]}
    if "l" in limits[key]:
        size["l"] = limits[key]["l"][end]
    return size


def points(record):
    """The fixed box points of a cell: both corners, four mixes of extremes, and each fold."""
    limits = box(record)
    keys = list(limits)
    least = {k: ends(limits, k, 0) for k in keys}
    out = [("least", least), ("greatest", {k: ends(limits, k, 1) for k in keys})]

    # neighbours in the record sit at opposite ends, then halves of the record do
    half = len(keys) // 2
    out.append(("mix_a", {k: ends(limits, k, i % 2) for i, k in enumerate(keys)}))
    out.append(("mix_b", {k: ends(limits, k, 1 - i % 2) for i, k in enumerate(keys)}))
    out.append(("mix_c", {k: ends(limits, k, int(i < half)) for i, k in enumerate(keys)}))
    out.append(("mix_d", {k: ends(limits, k, int(i >= half)) for i, k in enumerate(keys)}))

    generator = generator_for(record)
    for key in keys:
        name = next(n for n in generator.devices if device_key(record, n) == key)
        fold = generator.fold_height(name)
        low, high = limits[key]["w"]
        # every fold inside the box, where the fingers outgrow the band once more
        count = 1
        while count * fold < high:
            if count * fold > low:
                suffix = f"{'' if count == 1 else count}_{key.lower()}"
                out.append((f"fold{suffix}", {key: {"w": round(count * fold, 3)}}))
                out.append((f"past{suffix}", {key: {"w": round(count * fold + SIZE_STEP, 3)}}))
            count += 1
    out += [(label, dict(least, **sizes)) for label, sizes in FOUND.get(record["name"], [])]
    return [variant(record, label, sizes) for label, sizes in out]


def draws(record, count, seed):
    """Sizes drawn at random inside the box, on the loop's 10 nm grid."""
    limits = box(record)
    rng = random.Random(seed)
    out = []
    for k in range(count):
        sizes = {}
        for key, ranges in limits.items():
            sizes[key] = {d: round(rng.randint(round(lo / SIZE_STEP), round(hi / SIZE_STEP)) * SIZE_STEP, 3)
                          for d, (lo, hi) in ranges.items()}
        out.append(variant(record, f"draw{seed}_{k:02d}", sizes))
    return out


def write(records, folder):
    """GDS and schematic of each variant; a variant that the generator refuses is returned with its reason."""
    refused = []
    for record in records:
        try:
            canvas = build(record)
            schematic = cdl(record)
        except (DrawError, RecordError) as err:
            refused.append((record["name"], str(err)))
            continue
        gds = canvas.write(folder / "gds" / f"{record['name']}.gds")
        path = folder / "cdl" / f"{record['name']}.cdl"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(schematic)
        try:
            result = lef.abstract(gds, record["name"], list(record["ports"]))
        except lef.LefError as err:
            refused.append((record["name"], f"no LEF: {err}"))
            continue
        path = folder / "lef" / f"{record['name']}.lef"
        path.parent.mkdir(parents=True, exist_ok=True)
        source = gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds
        path.write_text(lef.text(result, source.as_posix()))
    return refused


def config(records, folder, name):
    names = ",\n".join(f'    "{r["name"]}"' for r in records)
    ports = "\n".join(f'[[cell]]\nname = "{r["name"]}"\nports = "{" ".join(r["ports"])}"\n' for r in records)
    return (
        f"# written by python3 -m isobleed.boxpoints from the cells' records; the box points of {name}\n"
        f'name = "{name}"\n'
        'kind = "cells"\n'
        'kit = "ihp-sg13g2"\n\n'
        "[library]\n"
        f"cells = [\n{names},\n]\n"
        f'layout = "{folder.as_posix()}/gds/{{cell}}.gds"\n'
        f'schematic = "{folder.as_posix()}/cdl/{{cell}}.cdl"\n'
        f'lef = ["{folder.as_posix()}/lef/{{cell}}.lef"]\n\n'
        f"{ports}"
    )


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    usage = "usage: python -m isobleed.boxpoints [--config | --random COUNT SEED] [CELL ...]"
    mode, count, seed = "points", 0, 0
    if argv[:1] == ["--config"]:
        mode, argv = "config", argv[1:]
    elif argv[:1] == ["--random"]:
        try:
            count, seed = int(argv[1]), int(argv[2])
        except (IndexError, ValueError):
            print(usage, file=sys.stderr)
            return 2
        mode, argv = "random", argv[3:]
    cells = argv or CELLS
    try:
        records = [read_record(ROOT / "cells" / f"{cell}.toml") for cell in cells]
        if mode == "random":
            variants = [v for r in records for v in draws(r, count, seed)]
        else:
            variants = [v for r in records for v in points(r)]
    except (RecordError, DrawError) as err:
        print(f"isobleed.boxpoints: {err}", file=sys.stderr)
        return 1
    if mode == "config":
        CONFIG.write_text(config(variants, FOLDER, "box"))
        print(f"wrote {CONFIG.relative_to(ROOT)}")
        return 0
    folder = ROOT / (FOLDER if mode == "points" else FOLDER / f"random{seed}")
    refused = write(variants, folder)
    if mode == "random":
        drawn = [v for v in variants if v["name"] not in dict(refused)]
        (folder / "random.toml").write_text(config(drawn, folder.relative_to(ROOT), f"random{seed}"))
    for name, reason in refused:
        print(f"refused {name}: {reason}")
    print(f"drew {len(variants) - len(refused)} of {len(variants)} box points into {folder.relative_to(ROOT)}")
    # a refused point has no layout, so signoff fails it and it needs its row in the pending list
    return 0


if __name__ == "__main__":
    sys.exit(main())
