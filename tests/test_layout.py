import importlib.util

import klayout.db as db
import pytest

from isobleed import ROOT
from isobleed.circuit import read_record
from isobleed.draw import Canvas, Gate, input_pin
from isobleed.rules import load as load_rules
from isobleed.template import load as load_template

CELLS = ["isb_dor8_fl_1", "isb_dor8_ss_1"]
RULES = load_rules()
TEMPLATE = load_template()


def build(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build(read_record(ROOT / "cells" / f"{name}.toml"))


@pytest.fixture(scope="module", params=CELLS)
def drawn(request):
    return request.param, build(request.param)


def region(canvas, *layers):
    out = db.Region()
    for name in layers:
        out += db.Region(canvas.cell.begin_shapes_rec(canvas.index[name]))
    return out.merged()


def um(box):
    return [round(v / 1000, 3) for v in (box.left, box.bottom, box.right, box.top)]


def test_outline_is_whole_sites(drawn):
    _, c = drawn
    box = region(c, "prBoundary").bbox()
    left, bottom, right, top = um(box)
    site = TEMPLATE["row"]["site"]
    assert (left, bottom, top) == (0, 0, TEMPLATE["row"]["height"])
    assert round(right * 1000) % round(site * 1000) == 0


def test_rails_at_the_stated_edges(drawn):
    _, c = drawn
    width = c.width
    half = TEMPLATE["rails"]["width"] / 2
    metal = region(c, "Metal1", "Metal1.pin")
    for y in (0.0, TEMPLATE["row"]["height"]):
        rail = db.Region(db.Box(0, round((y - half) * 1000), round(width * 1000), round((y + half) * 1000)))
        assert (rail - metal).is_empty(), f"rail at y={y} is not whole"


def test_only_poly_and_metal1_for_wiring(drawn):
    _, c = drawn
    used = {c.layout.get_info(li).layer for li in c.layout.layer_indexes() if not c.cell.shapes(li).is_empty()}
    assert used <= {1, 5, 6, 8, 14, 31, 189}


def labels(c):
    out = {}
    for shape in c.cell.shapes(c.index["Metal1.text"]).each():
        out[shape.text.string] = shape.text.trans.disp
    return out


def test_every_port_is_labelled(drawn):
    name, c = drawn
    ports = read_record(ROOT / "cells" / f"{name}.toml")["ports"]
    assert sorted(labels(c)) == sorted(ports)


def access_points(piece, pins):
    """Metal2 access points whose Via1 with its enclosure lies inside one Metal1 piece."""
    half_x = RULES["V1.a"] / 2 + RULES["V1.c1"]
    half_y = RULES["V1.a"] / 2 + RULES["V1.c"]
    box = piece.bbox()
    pitch_x = round(pins["track_pitch_x"] * 1000)
    pitch_y = round(pins["track_pitch_y"] * 1000)
    found = []
    for x in range(-(-box.left // pitch_x) * pitch_x, box.right + 1, pitch_x):
        for y in range(-(-box.bottom // pitch_y) * pitch_y, box.top + 1, pitch_y):
            for hx, hy in ((half_x, half_y), (half_y, half_x)):
                via = db.Region(db.Box(x - round(hx * 1000), y - round(hy * 1000), x + round(hx * 1000), y + round(hy * 1000)))
                if (via - db.Region(piece)).is_empty() and (x, y) not in found:
                    found.append((x, y))
    return found


def test_every_signal_pin_covers_an_access_point(drawn):
    _, c = drawn
    metal = region(c, "Metal1", "Metal1.pin")
    for net, point in labels(c).items():
        if net in ("VDD", "VSS"):
            continue
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        piece = next(metal.interacting(probe).each())
        assert access_points(piece, TEMPLATE["pins"]), f"pin {net} covers no Metal2 access point"


def test_legs_share_diffusion(drawn):
    name, c = drawn
    tap = TEMPLATE["taps"]["half"]
    active = region(c, "Activ")
    nmos = active & db.Region(db.Box(-1000, round(tap * 1000) + 1, 100000, round(TEMPLATE["nwell"]["bottom"] * 1000)))
    # the footless cell is one NMOS diffusion; the stack-scheme cell adds MN on its own island
    assert nmos.count() == (1 if name == "isb_dor8_fl_1" else 2)


def test_access_point_search_rejects_a_pin_just_too_narrow():
    c = Canvas("probe")
    c.metal(0.32, 1.5, 0.525, 1.9)
    piece = next(region(c, "Metal1").each())
    assert access_points(piece, TEMPLATE["pins"]) == []


def test_access_point_search_finds_a_pin_just_wide_enough():
    c = Canvas("probe")
    c.metal(0.315, 1.5, 0.525, 1.9)
    piece = next(region(c, "Metal1").each())
    assert access_points(piece, TEMPLATE["pins"]) == [(420, 1680)]


def test_input_pin_just_short_of_a_track_fails():
    c = Canvas("probe")
    with pytest.raises(ValueError, match="no access point"):
        input_pin(c, "A0", 0.6, 1.0, (1.48, 1.80), 1.58, 0.52, 0.98)


def test_input_pin_just_wide_enough():
    c = Canvas("probe")
    track, y = input_pin(c, "A0", 0.6, 1.0, (1.48, 1.80), 1.58, 0.52, 0.985)
    assert (track, y) == (0.84, 1.68)


def test_input_pin_contact_outside_its_bounds_fails():
    c = Canvas("probe")
    with pytest.raises(ValueError, match="outside"):
        input_pin(c, "A0", 0.6, 1.0, (1.48, 1.80), 1.58, 0.53, 0.985)


def test_chain_must_alternate():
    c = Canvas("probe")
    with pytest.raises(ValueError, match="alternates"):
        c.chain("n", 0.5, ["VSS", "DYN"], 0.48)


def test_chain_rejects_a_gate_too_close():
    c = Canvas("probe")
    items = ["VSS", Gate("A", 0.5, 0.13), "DYN", Gate("B", 0.5, 0.13), "VSS"]
    with pytest.raises(ValueError, match="closer"):
        c.chain("n", 0.5, items, 0.48, at={1: 1.0})
    gates, _ = Canvas("probe").chain("n", 0.5, items, 0.48, at={1: 1.01})
    assert [g.x for g in gates] == [0.5, 1.01]


def test_chain_steps_between_unequal_gates():
    items = ["VDD", Gate("A", 0.5, 0.13), "DYN", Gate("B", 0.3, 0.13), "VDD"]
    gates, islands = Canvas("probe").chain("p", 0.5, items, 3.3)
    pitch = TEMPLATE["devices"]["poly_pitch"]
    assert gates[1].x - gates[0].x == pytest.approx(pitch + RULES["Gat.d"] + RULES["Cnt.c"] - RULES["Cnt.f"])


def test_chain_outside_the_device_bounds_fails():
    items = ["VSS", Gate("A", 0.5, 0.13), "DYN"]
    bottom = TEMPLATE["devices"]["nmos_bottom"]
    Canvas("probe").chain("n", 0.5, items, bottom)
    with pytest.raises(ValueError, match="outside"):
        Canvas("probe").chain("n", 0.5, items, bottom - 0.005)
    top = TEMPLATE["devices"]["pmos_top"]
    Canvas("probe").chain("p", 0.5, items, top)
    with pytest.raises(ValueError, match="outside"):
        Canvas("probe").chain("p", 0.5, items, top + 0.005)
