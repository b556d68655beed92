import copy

import pytest

from helpers import RULES, TEMPLATE, check_labels, check_layers, check_outline, check_pin_access, check_rails
from isobleed import ROOT
from isobleed.boxpoints import points
from isobleed.circuit import RecordError, read_record
from isobleed.domino import LEVELS, RECIPES, Board, DrawError, Generator, Shape, build, frame

CELLS = ["isb_dor8_fl_1", "isb_dor8_ss_1", "isb_dcmp4_ss_1"]
RECORDS = {name: read_record(ROOT / "cells" / f"{name}.toml") for name in CELLS}


def record(name):
    return copy.deepcopy(RECORDS[name])


def sized(name, key, **size):
    out = record(name)
    out["devices"][key] = dict(out["devices"][key], **size)
    return out


def widened(name, key, high):
    """A record whose box lets key grow to high, to reach a limit that the committed box stops short of."""
    out = record(name)
    low = out["box"][key]["w"][0]
    out["box"][key] = dict(out["box"][key], w=[low, high])
    return out


def box_w(name, key):
    return tuple(RECORDS[name]["box"][key]["w"])


# folding

FOLDED = [("isb_dor8_fl_1", "MA", "MA0"), ("isb_dor8_ss_1", "MA", "MA0"), ("isb_dor8_fl_1", "MIP", "MIP")]


@pytest.mark.parametrize("count", [1, 2])
@pytest.mark.parametrize("cell, key, name", FOLDED)
def test_fingers_split_just_past_the_band(cell, key, name, count):
    fold = Generator(record(cell)).fold_height(name)
    at, past = round(count * fold, 3), round(count * fold + 0.01, 3)
    for w, expected in ((at, count), (past, count + 1)):
        fingers, width = Generator(sized(cell, key, w=w)).fingers(name)
        assert fingers == expected, f"{name} at {w} um"
        assert fingers * width == pytest.approx(w, rel=0.01)
        assert width <= fold


def test_nmos_and_pmos_bands_fold_apart():
    generator = Generator(record("isb_dor8_fl_1"))
    assert generator.fold_height("MIP") == generator.frame.pmos_height
    assert generator.fold_height("MIN") == generator.frame.nmos_height
    assert generator.frame.pmos_height != generator.frame.nmos_height


# sizes outside the box

LEGS = [("isb_dor8_fl_1", "MA", "MA0"), ("isb_dor8_ss_1", "MA", "MA0"), ("isb_dcmp4_ss_1", "MXA", "MX0A")]


@pytest.mark.parametrize("cell, key, name", LEGS)
def test_leg_width_just_past_the_box_is_refused(cell, key, name):
    low, high = box_w(cell, key)
    Generator(sized(cell, key, w=low))
    Generator(sized(cell, key, w=high))
    for w in (round(low - 0.01, 3), round(high + 0.01, 3)):
        with pytest.raises(DrawError, match=rf"^{name}: w {w} um is outside the box {low}\.\.{high} um"):
            Generator(sized(cell, key, w=w))


@pytest.mark.parametrize("cell, key, l", [("isb_dor8_fl_1", "MK", 0.13), ("isb_dor8_fl_1", "MK", 0.50),
                                         ("isb_dor8_ss_1", "MA", 0.13)])
def test_length_at_the_box_ends_is_drawn(cell, key, l):
    Generator(sized(cell, key, l=l))


@pytest.mark.parametrize("cell, key, name, l", [
    ("isb_dor8_fl_1", "MK", "MK", 0.51),
    ("isb_dor8_fl_1", "MK", "MK", 0.12),
    ("isb_dcmp4_ss_1", "MK", "MK", 0.51),
    # a device whose box gives no l range is drawn at Gat.a alone
    ("isb_dor8_fl_1", "MA", "MA0", 0.14),
    ("isb_dor8_ss_1", "MN", "MN", 0.12),
])
def test_length_just_past_the_box_is_refused(cell, key, name, l):
    with pytest.raises(DrawError, match=rf"^{name}: l {l} um is outside the box"):
        Generator(sized(cell, key, l=l))


@pytest.mark.parametrize("key, name, size, message", [
    ("MK", "MK", {"l": 0.135}, "MK: l 0.135 um is off the 0.01 um grid"),
    ("MA", "MA0", {"w": 0.505}, "MA0: w 0.505 um is off the 0.01 um grid"),
])
def test_size_off_the_loop_grid_is_refused(key, name, size, message):
    rec = record("isb_dor8_fl_1")
    rec["devices"][key] = dict(rec["devices"][key], **size)
    with pytest.raises(DrawError, match=message):
        Generator(rec)


@pytest.mark.parametrize("case, message", [
    ("review_gen_keeper_below_act_a.toml", "MK: w 0.1 um is narrower than Act.a"),
    ("review_gen_mp_below_act_a.toml", "MP: w 0.1 um is narrower than Act.a"),
    ("review_gen_keeper_odd_length.toml", "MK: l 0.135 um is off the 0.01 um grid"),
])
def test_review_cases_are_refused(case, message):
    with pytest.raises(DrawError, match=message):
        Generator(read_record(ROOT / "tests" / "cases" / case))


def test_unbounded_box_range_is_refused():
    with pytest.raises(RecordError, match="MIN.w is not a pair of numbers"):
        Generator(read_record(ROOT / "tests" / "cases" / "review_gen_box_inf.toml"))


SINGLE_FINGER = [
    ("isb_dor8_ss_1", "MP", "MP", "over the STK riser"),
    ("isb_dcmp4_ss_1", "MXA", "MX0A", "middle node stays one diffusion"),
    ("isb_dcmp4_ss_1", "MYB", "MY0B", "middle node stays one diffusion"),
    ("isb_dcmp4_ss_1", "MCBP", "MCB0P", "complement inverter is one finger"),
]


@pytest.mark.parametrize("cell, key, name, reason", SINGLE_FINGER)
def test_single_finger_device_just_past_its_band_is_refused(cell, key, name, reason):
    fold = Generator(record(cell)).fold_height(name)
    assert box_w(cell, key)[1] <= fold, "the committed box lets a one-finger device fold"
    Generator(sized(cell, key, w=box_w(cell, key)[1]))
    grown = widened(cell, key, fold + 0.5)
    grown["devices"][key]["w"] = fold
    Generator(grown)
    grown["devices"][key]["w"] = round(fold + 0.01, 3)
    with pytest.raises(DrawError, match=rf"^{name}: w .* its column leaves, and .*{reason}"):
        Generator(grown)


def test_keeper_folds_past_its_band():
    fold = Generator(record("isb_dcmp4_ss_1")).fold_height("MK")
    assert Generator(sized("isb_dcmp4_ss_1", "MK", w=round(fold, 2))).fingers("MK")[0] == 1
    assert Generator(sized("isb_dcmp4_ss_1", "MK", w=round(fold + 0.01, 2))).fingers("MK")[0] == 2


@pytest.mark.parametrize("key, name", [("MCAN", "MCA0N"), ("MCBN", "MCB0N")])
def test_complement_nmos_just_past_the_foot_bridge_is_refused(key, name):
    # the bridge runs Gat.d above the VSS tap, and the gate's end cap keeps Gat.b above it
    bridge = TEMPLATE["taps"]["half"] + RULES["Gat.d"] + RULES["Gat.a"]
    nmos_top = Generator(record("isb_dcmp4_ss_1")).frame.nmos[1]
    limit = round(nmos_top - RULES["Gat.c"] - RULES["Gat.b"] - bridge, 3)
    assert box_w("isb_dcmp4_ss_1", key)[1] <= limit
    grown = widened("isb_dcmp4_ss_1", key, limit + 0.2)
    grown["devices"][key]["w"] = limit
    Generator(grown)
    grown["devices"][key]["w"] = round(limit + 0.01, 3)
    with pytest.raises(DrawError, match=rf"^{name}: w .* taller than the {limit} um left above the FOOT bridge"):
        Generator(grown)


# records that are short or garbled

def table_of(rec, path):
    for part in path[:-1]:
        rec = rec[part]
    return rec


def drop(path):
    return lambda rec: table_of(rec, path).pop(path[-1])


def put(path, value):
    return lambda rec: table_of(rec, path).__setitem__(path[-1], value)


GARBLED = [
    ("width missing", drop(["devices", "MA", "w"]), "MA needs w and l"),
    ("no box", drop(["box"]), r"no \[box\] table"),
    ("box without a device", drop(["box", "MIN"]), "no range for MIN"),
    ("box with a key the record lacks", put(["box", "MX"], {"w": [0.3, 1.0], "reason": "stray"}), "names MX"),
    ("string for a pair", put(["box", "MA", "w"], "0.30, 2.00"), "MA.w is not a pair"),
    ("one number", put(["box", "MA", "w"], [0.30]), "MA.w is not a pair"),
    ("three numbers", put(["box", "MA", "w"], [0.30, 1.00, 2.00]), "MA.w is not a pair"),
    ("word in a pair", put(["box", "MA", "w"], [0.30, "wide"]), "MA.w is not a pair"),
    ("reversed pair", put(["box", "MA", "w"], [2.00, 0.30]), "MA.w runs from 2.0 to 0.3"),
    ("reversed length", put(["box", "MK", "l"], [0.50, 0.13]), "MK.l runs from 0.5 to 0.13"),
    ("zero low end", put(["box", "MA", "w"], [0.0, 2.00]), "MA.w runs from 0.0"),
    ("no w range", drop(["box", "MK", "w"]), "MK has no w range"),
    ("missing reason", drop(["box", "MA", "reason"]), "MA gives no reason"),
    ("blank reason", put(["box", "MA", "reason"], "  "), "MA gives no reason"),
    ("range as a number", put(["box", "MA"], 0.5), "no range for MA"),
    ("numbers as strings", put(["box", "MA", "w"], ["0.30", "2.00"]), "MA.w is not a pair"),
    ("boolean end", put(["box", "MA", "w"], [True, 2.00]), "MA.w is not a pair"),
    ("infinite end", put(["box", "MA", "w"], [0.30, float("inf")]), "MA.w is not a pair"),
    ("input count as a word", put(["inputs"], "eight"), "inputs 'eight' is not a whole number"),
    ("no inputs", put(["inputs"], 0), "inputs 0 is not a whole number"),
]


@pytest.mark.parametrize("change, message", [g[1:] for g in GARBLED], ids=[g[0] for g in GARBLED])
def test_short_or_garbled_record_is_refused(change, message):
    rec = record("isb_dor8_fl_1")
    change(rec)
    with pytest.raises(RecordError, match=message):
        Generator(rec)


def test_two_character_string_for_a_pair_is_refused():
    rec = record("isb_dor8_fl_1")
    rec["box"]["MIP"]["w"] = "13"
    with pytest.raises(RecordError, match="MIP.w is not a pair"):
        Generator(rec)


# the shape board

def bar(layer, x0, x1, net, y0=0.0, y1=1.0):
    return Shape(layer, x0, y0, x1, y1, net)


def board(*shapes):
    out = Board(RULES)
    out.add(list(shapes))
    return out


PAIRS = [
    ("Metal1", "Metal1", "M1.b"),
    ("GatPoly", "GatPoly", "Gat.b"),
    ("Activ", "Activ", "Act.b"),
    ("GatPoly", "Activ", "Gat.d"),
    ("Activ", "GatPoly", "Gat.d"),
    ("Cont", "PolyCont", "Cnt.b"),
    ("PolyCont", "Activ", "Cnt.e"),
    ("Cont", "GatPoly", "Cnt.f"),
]


@pytest.mark.parametrize("new, placed, rule", PAIRS)
def test_other_net_at_exactly_the_spacing_is_allowed(new, placed, rule):
    space = RULES[rule]
    width = 0.16

    # new shape right of the placed one
    right = board(bar(placed, 0.0, width, "A"))
    group = [bar(new, 0.0, width, "B")]
    edge = round(width + space, 3)
    assert right.least_x(group, edge) == pytest.approx(edge)
    assert right.least_x(group, edge - 0.005) == pytest.approx(edge)

    # new shape left of it, pushed right past it when 5 nm too close
    left = board(bar(placed, 1.0, 1.0 + width, "A"))
    edge = round(1.0 - space - width, 3)
    assert left.least_x(group, edge) == pytest.approx(edge)
    assert left.least_x(group, edge + 0.005) == pytest.approx(1.0 + width + space)


@pytest.mark.parametrize("layer", ["Metal1", "GatPoly"])
def test_same_net_joins_on_metal1_and_gatpoly(layer):
    space = RULES["M1.b" if layer == "Metal1" else "Gat.b"]
    width = 0.16
    group = [bar(layer, 0.0, width, "A")]

    # right of the placed piece: overlap and abutment join, a gap short of the spacing is pushed
    right = board(bar(layer, 0.0, width, "A"))
    assert right.least_x(group, 0.1) == pytest.approx(0.1)
    assert right.least_x(group, width) == pytest.approx(width)
    assert right.least_x(group, width + 0.005) == pytest.approx(width + space)
    assert right.least_x(group, width + space - 0.005) == pytest.approx(width + space)

    # left of it: a short gap is pushed onto the piece, where it joins
    left = board(bar(layer, 1.0, 1.0 + width, "A"))
    assert left.least_x(group, 1.0 - width - space) == pytest.approx(1.0 - width - space)
    assert left.least_x(group, 1.0 - width - 0.005) == pytest.approx(1.0 - width)
    assert left.least_x(group, 0.9) == pytest.approx(0.9)


def test_same_net_activ_is_never_joined():
    space = RULES["Act.b"]
    placed = board(bar("Activ", 0.0, 0.5, "A"))
    group = [bar("Activ", 0.0, 0.5, "A")]
    for start in (0.1, 0.5, 0.5 + space - 0.005):
        assert placed.least_x(group, start) == pytest.approx(0.5 + space)


def test_same_net_with_a_vertical_gap_short_of_the_spacing_is_pushed():
    space = RULES["M1.b"]
    placed = board(bar("Metal1", 0.0, 0.16, "A", 0.0, 1.0))
    assert placed.least_x([bar("Metal1", 0.0, 0.16, "A", 1.0 + space, 2.0)], 0.0) == 0.0
    assert placed.least_x([bar("Metal1", 0.0, 0.16, "A", 1.0 + space - 0.005, 2.0)], 0.0) == pytest.approx(0.16 + space)
    assert placed.least_x([bar("Metal1", 0.0, 0.16, "B", 1.0 + space, 2.0)], 0.0) == 0.0
    assert placed.least_x([bar("Metal1", 0.0, 0.16, "B", 1.0 + space - 0.005, 2.0)], 0.0) == pytest.approx(0.16 + space)


def test_least_x_takes_the_furthest_push_in_either_order():
    space, poly = RULES["M1.b"], RULES["Gat.b"]
    metal = bar("Metal1", 0.0, 0.16, "A")
    gate = bar("GatPoly", 0.0, 0.5, "A")
    group = [bar("Metal1", 0.0, 0.16, "B"), bar("GatPoly", 0.0, 0.16, "B")]
    expected = 0.5 + poly
    assert expected > 0.16 + space
    assert board(metal, gate).least_x(group, 0.0) == pytest.approx(expected)
    assert board(gate, metal).least_x(group, 0.0) == pytest.approx(expected)
    assert board(metal, gate).least_x(group[::-1], 0.0) == pytest.approx(expected)

    # a push that lands in an earlier interval is pushed again
    near, far = bar("Metal1", 0.0, 0.16, "A"), bar("Metal1", 0.4, 0.56, "A")
    single = [bar("Metal1", 0.0, 0.16, "B")]
    assert board(near, far).least_x(single, 0.0) == pytest.approx(0.56 + space)
    assert board(far, near).least_x(single, 0.0) == pytest.approx(0.56 + space)


def test_span_stops_at_the_nearest_other_net_on_each_side():
    space = RULES["M1.b"]
    shapes = [bar("Metal1", 0.0, 0.16, "A"), bar("Metal1", 0.1, 0.2, "B"),
              bar("Metal1", 1.0, 1.16, "C"), bar("Metal1", 0.9, 1.2, "D")]
    for order in (shapes, shapes[::-1]):
        lo, hi = board(*order).span("Metal1", 0.0, 1.0, 0.5, "P")
        assert (lo, hi) == (pytest.approx(0.2 + space), pytest.approx(0.9 - space))


def test_span_ignores_its_own_net_and_other_layers():
    placed = board(bar("Metal1", 0.3, 0.7, "P"), bar("GatPoly", 0.3, 0.7, "A"))
    assert placed.span("Metal1", 0.0, 1.0, 0.5, "P") == (float("-inf"), float("inf"))


def test_span_counts_a_shape_short_of_the_spacing_below():
    space = RULES["M1.b"]
    clear = board(bar("Metal1", 0.0, 0.16, "A", -1.0, -space))
    assert clear.span("Metal1", 0.0, 1.0, 0.5, "P")[0] == float("-inf")
    near = board(bar("Metal1", 0.0, 0.16, "A", -1.0, -space + 0.005))
    assert near.span("Metal1", 0.0, 1.0, 0.5, "P")[0] == pytest.approx(0.16 + space)


def test_span_with_another_net_at_x_fails():
    placed = board(bar("Metal1", 0.4, 0.6, "A"))
    with pytest.raises(DrawError, match="Metal1 of net A lies at x 0.500"):
        placed.span("Metal1", 0.0, 1.0, 0.5, "P")


# shorts

@pytest.fixture
def empty():
    return Generator(record("isb_dor8_fl_1"))


@pytest.mark.parametrize("layer", ["Metal1", "GatPoly"])
def test_verify_finds_two_nets_overlapping(empty, layer):
    empty.board.add([bar(layer, 0.0, 1.0, "A"), bar(layer, 0.995, 2.0, "B")])
    with pytest.raises(DrawError, match=f"{layer} of A and B overlap at x 0.995"):
        empty.verify()


def test_verify_passes_one_net_and_two_layers(empty):
    empty.board.add([bar("Metal1", 0.0, 1.0, "A"), bar("Metal1", 0.5, 2.0, "A"), bar("GatPoly", 0.0, 2.0, "B"),
                     bar("Activ", 0.0, 2.0, "C"), bar("Activ", 0.5, 2.0, "D"),
                     bar("Metal1", 2.0 + RULES["M1.b"], 3.0, "E")])
    empty.verify()


def test_verify_finds_two_nets_abutting(empty):
    empty.board.add([bar("Metal1", 0.0, 1.0, "A"), bar("Metal1", 1.0, 2.0, "B")])
    with pytest.raises(DrawError, match="Metal1 of A and B"):
        empty.verify()


# frame

@pytest.fixture(params=sorted(LEVELS), ids=lambda key: "-".join(key))
def framed(request):
    style, function = request.param
    return style, function, frame(style, RULES, TEMPLATE, function)


def test_levels_are_wires_apart(framed):
    style, function, f = framed
    names, _ = LEVELS[(style, function)]
    assert list(f.levels) == names
    spans = list(f.levels.values())
    for low, high in spans:
        assert round(high - low, 3) == RULES["M1.a"]
    for below, above in zip(spans, spans[1:]):
        assert round(above[0] - below[1], 3) == RULES["M1.b"]

    # the contact metal at a band edge sits Cnt.c less M1.c1 inside the diffusion
    inset = RULES["Cnt.c"] - RULES["M1.c1"]
    assert round(spans[0][0] - (f.nmos[1] - inset), 3) >= RULES["M1.b"]
    assert round(f.pmos[0] + inset - spans[-1][1], 3) >= RULES["M1.b"]


def test_pin_tracks_clear_the_levels_and_the_rail(framed):
    style, function, f = framed
    _, above = LEVELS[(style, function)]
    across = RULES["V1.a"] / 2 + RULES["V1.c"]
    ceiling = TEMPLATE["row"]["height"] - TEMPLATE["rails"]["width"] / 2 - RULES["M1.b"]
    assert f.pins
    for y in f.pins:
        assert round(y - across - f.levels[above][1], 3) >= RULES["M1.b"]
        assert round(y + across, 3) <= round(ceiling, 3)


def test_bands_stay_inside_the_template(framed):
    _, _, f = framed
    devices = TEMPLATE["devices"]
    assert f.nmos[0] == devices["nmos_bottom"] and f.pmos[1] == devices["pmos_top"]
    assert f.nmos[1] <= devices["nmos_top"]
    assert f.pmos[0] >= devices["pmos_bottom"]


def test_stack_frames_keep_a_contact_above_the_foot_strap():
    # the strap sets the compare frame's NMOS band, the PMOS share sets the OR frame's
    margins = {}
    for function in ("or", "compare"):
        f = frame("ss", RULES, TEMPLATE, function)
        floor = f.strap[1] + RULES["M1.b"] + RULES["M1.c1"]
        margins[function] = round(f.nmos[1] - RULES["Cnt.c"] - RULES["Cnt.a"] - floor, 3)
    assert margins["compare"] == 0
    assert margins["or"] > 0


@pytest.mark.parametrize("edge, step", [("nmos_top", -0.005), ("pmos_bottom", 0.005)])
def test_frame_just_past_a_template_edge_fails(edge, step):
    f = frame("ss", RULES, TEMPLATE, "or")
    reached = f.nmos[1] if edge == "nmos_top" else f.pmos[0]
    template = copy.deepcopy(TEMPLATE)
    template["devices"][edge] = reached
    frame("ss", RULES, template, "or")
    template["devices"][edge] = round(reached + step, 3)
    with pytest.raises(DrawError, match="outside"):
        frame("ss", RULES, template, "or")


def test_frame_without_a_pin_track_fails():
    template = copy.deepcopy(TEMPLATE)
    template["pins"]["track_pitch_y"] = 10.0
    with pytest.raises(DrawError, match="no pin track above its top2 level"):
        frame("ss", RULES, template, "compare")


@pytest.mark.parametrize("style, function", [("fl", "compare"), ("xx", "or"), ("ss", "and")])
def test_unknown_frame_fails(style, function):
    with pytest.raises(DrawError, match=f"no frame for {function} in style {style}"):
        frame(style, RULES, TEMPLATE, function)


# whole cells at other sizes

@pytest.mark.parametrize("label", ["least", "greatest"])
@pytest.mark.parametrize("cell", CELLS)
def test_cell_at_a_box_corner(cell, label):
    variant = next(v for v in points(record(cell)) if v["name"] == f"{cell}_{label}")
    generator = Generator(variant)
    canvas = getattr(generator, RECIPES[(generator.style, generator.function)])()
    generator.verify()
    check_outline(canvas)
    check_rails(canvas)
    check_layers(canvas)
    check_labels(canvas, variant["ports"])
    check_pin_access(canvas)
    if label == "greatest":
        assert canvas.width > build(record(cell)).width


def test_build_of_an_unknown_recipe_fails(monkeypatch):
    monkeypatch.delitem(RECIPES, ("fl", "or"))
    with pytest.raises(DrawError, match="isb_dor8_fl_1: no layout for or in style fl"):
        build(record("isb_dor8_fl_1"))


# cases of the generator's review

def test_fold_width_stays_a_size_when_the_share_moves():
    template = copy.deepcopy(TEMPLATE)
    template["frame"]["pmos_share"] = 0.61
    rec = record("isb_dor8_ss_1")
    fold = round(Generator(rec, template=template).fold_height("MA0"), 3)
    assert round(fold * 100) == round(fold * 100, 6)
    rec["devices"]["MA"] = dict(rec["devices"]["MA"], w=fold)
    build(rec, template=template)


def test_pull_up_stays_right_of_long_legs():
    canvas = build(read_record(ROOT / "tests" / "cases" / "review_gen_pull_up_left_of_legs.toml"))
    check_outline(canvas)


# pads grown past a notch of their own net

SPACE = RULES["M1.b"]


@pytest.mark.parametrize("other, grown", [
    ((1.0 + SPACE - 0.005, 0.0, 2.0, 1.0), (0.0, 0.0, 1.0 + SPACE - 0.005, 1.0)),
    ((-2.0, 0.0, -SPACE + 0.005, 1.0), (-SPACE + 0.005, 0.0, 1.0, 1.0)),
    ((0.0, 1.0 + SPACE - 0.005, 1.0, 2.0), (0.0, 0.0, 1.0, 1.0 + SPACE - 0.005)),
    ((0.0, -2.0, 1.0, -SPACE + 0.005), (0.0, -SPACE + 0.005, 1.0, 1.0)),
])
def test_pad_grows_to_its_own_net_closer_than_the_spacing(empty, other, grown):
    empty.board.add([Shape("Metal1", *other, "Z")])
    left, y0, right, y1 = empty.join("Z", 0.0, 0.0, 1.0, 1.0)
    assert (left, y0, right, y1) == pytest.approx(grown)


@pytest.mark.parametrize("other", [
    (1.0 + SPACE, 0.0, 2.0, 1.0),
    (0.0, -2.0, 1.0, -SPACE),
])
def test_pad_stays_at_the_spacing_and_beside_other_nets(empty, other):
    empty.board.add([Shape("Metal1", *other, "Z"), Shape("Metal1", 1.05, 0.0, 2.0, 1.0, "A")])
    assert empty.join("Z", 0.0, 0.0, 1.0, 1.0) == pytest.approx((0.0, 0.0, 1.0, 1.0))
