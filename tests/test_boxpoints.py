import copy

import pytest

from isobleed import ROOT
from isobleed.boxpoints import FOUND, CELLS, CONFIG, FOLDER, config, draws, points, variant, write
from isobleed.circuit import box, devices, read_record
from isobleed.circuit import key as device_key
from isobleed.domino import generator_for

RECORDS = {name: read_record(ROOT / "cells" / f"{name}.toml") for name in CELLS}
POINTS = {name: points(copy.deepcopy(record)) for name, record in RECORDS.items()}


def labelled(name):
    return {v["name"][len(name) + 1:]: v for v in POINTS[name]}


def folds(name):
    record = RECORDS[name]
    generator = generator_for(record)
    out = {}
    for device in devices(record):
        out.setdefault(device_key(record, device.name), generator.fold_height(device.name))
    return out


def on_grid(value):
    return abs(value * 100 - round(value * 100)) < 1e-6


# fixed points

@pytest.mark.parametrize("name", CELLS)
def test_point_labels(name):
    limits = box(RECORDS[name])
    fold = folds(name)
    expected = ["least", "greatest", "mix_a", "mix_b", "mix_c", "mix_d"]
    inside = []
    for key in limits:
        low, high = limits[key]["w"]
        # every multiple of the fold inside the box, also where the least width lies past the first
        count = 1
        while count * fold[key] < high:
            if count * fold[key] > low:
                suffix = f"{'' if count == 1 else count}_{key.lower()}"
                expected += [f"fold{suffix}", f"past{suffix}"]
                inside.append(key)
            count += 1
    expected += [label for label, _ in FOUND.get(name, [])]
    assert list(labelled(name)) == expected
    if "MK" in limits:
        assert ("fold_mk" in labelled(name)) == (limits["MK"]["w"][1] > fold["MK"])
    assert inside, "no device folds inside its box"


@pytest.mark.parametrize("name", CELLS)
def test_corners_take_every_end(name):
    limits = box(RECORDS[name])
    variants = labelled(name)
    for label, end in (("least", 0), ("greatest", 1)):
        for key, ranges in limits.items():
            for dimension, span in ranges.items():
                assert variants[label]["devices"][key][dimension] == span[end], (label, key, dimension)


@pytest.mark.parametrize("name", CELLS)
def test_past_is_one_step_above_fold(name):
    record = RECORDS[name]
    variants = labelled(name)
    fold = folds(name)
    pairs = [label[4:].split("_", 1) for label in variants if label.startswith("fold")]
    for count, key in pairs:
        upper = key.upper()
        at = variants[f"fold{count}_{key}"]["devices"]
        past = variants[f"past{count}_{key}"]["devices"]
        assert at[upper]["w"] == pytest.approx(int(count or 1) * fold[upper])
        assert round(past[upper]["w"] - at[upper]["w"], 3) == 0.01
        others = {k: v for k, v in record["devices"].items() if k != upper}
        assert {k: v for k, v in past.items() if k != upper} == others


@pytest.mark.parametrize("name", CELLS)
def test_mixes_put_neighbours_at_opposite_ends(name):
    limits = box(RECORDS[name])
    keys = list(limits)
    variants = labelled(name)

    def end(label, key):
        w = variants[label]["devices"][key]["w"]
        assert w in limits[key]["w"]
        return limits[key]["w"].index(w)

    for label, other in (("mix_a", "mix_b"), ("mix_c", "mix_d")):
        for key in keys:
            assert end(label, key) != end(other, key), (label, other, key)
            for dimension, span in limits[key].items():
                assert variants[label]["devices"][key][dimension] in span
    for first, second in zip(keys, keys[1:]):
        assert end("mix_a", first) != end("mix_a", second)
        assert end("mix_b", first) != end("mix_b", second)
    half = len(keys) // 2
    assert {end("mix_c", key) for key in keys[:half]} == {1}
    assert {end("mix_c", key) for key in keys[half:]} == {0}


def test_committed_config_is_generated():
    every = [v for name in CELLS for v in POINTS[name]]
    assert CONFIG.read_text() == config(every, FOLDER, "box")


def test_variantsleave_the_record_alone():
    record = copy.deepcopy(RECORDS["isb_dor8_ss_1"])
    points(record)
    assert record == RECORDS["isb_dor8_ss_1"]


# random draws

@pytest.mark.parametrize("name", CELLS)
def test_draws_repeat_with_a_seed_and_stay_in_the_box(name):
    record = RECORDS[name]
    limits = box(record)
    first, again, other = draws(record, 5, 7), draws(record, 5, 7), draws(record, 5, 8)
    assert [d["devices"] for d in first] == [d["devices"] for d in again]
    assert [d["devices"] for d in first] != [d["devices"] for d in other]
    assert len({d["name"] for d in first + other}) == 10
    for drawn in first + other:
        for key, ranges in limits.items():
            for dimension, (low, high) in ranges.items():
                value = drawn["devices"][key][dimension]
                assert low <= value <= high, (drawn["name"], key, dimension)
                assert on_grid(value), (drawn["name"], key, dimension, value)


# writing

def test_write_returns_the_refusal_of_a_point_outside_the_box(tmp_path):
    record = RECORDS["isb_dor8_fl_1"]
    high = record["box"]["MA"]["w"][1]
    wide = variant(record, "wide", {"MA": {"w": round(high + 0.01, 3)}})
    refused = write([wide], tmp_path)
    assert refused == [("isb_dor8_fl_1_wide", f"MA0: w {round(high + 0.01, 3)} um is outside the box 0.3..{high} um")]
    assert not any(tmp_path.iterdir())


def test_write_draws_a_point_inside_the_box(tmp_path):
    record = RECORDS["isb_dor8_fl_1"]
    wide = variant(record, "wide", {"MA": {"w": round(record["box"]["MA"]["w"][1] + 0.01, 3)}})
    kept = variant(record, "kept", {})
    assert [name for name, _ in write([kept, wide], tmp_path)] == ["isb_dor8_fl_1_wide"]
    for kind, suffix in (("gds", "gds"), ("cdl", "cdl"), ("lef", "lef")):
        assert (tmp_path / kind / f"isb_dor8_fl_1_kept.{suffix}").is_file()
