import klayout.db as db
import pytest

from helpers import (TEMPLATE, access_points, check_labels, check_layers, check_outline, check_pin_access,
                     check_rails, region)
from isobleed import ROOT
from isobleed.circuit import read_record
from isobleed.domino import build
from isobleed.draw import Canvas

CELLS = ["isb_dor8_fl_1", "isb_dor8_ss_1", "isb_dcmp4_ss_1"]

# NMOS diffusions of each cell, counted on the generator's drawing:
# fl is the legs and MIN, ss adds MN and the bleeder M1, and the compare cell has
# MN, then per bit the A inverter, the two XOR legs and the B inverter, then M1 and MIN
NMOS_DIFFUSIONS = {"isb_dor8_fl_1": 2, "isb_dor8_ss_1": 4, "isb_dcmp4_ss_1": 2 + 4 * 3 + 1}


def record(name):
    return read_record(ROOT / "cells" / f"{name}.toml")


@pytest.fixture(scope="module", params=CELLS)
def drawn(request):
    return request.param, build(record(request.param))


def test_outline_is_whole_sites(drawn):
    check_outline(drawn[1])


def test_rails_at_the_stated_edges(drawn):
    check_rails(drawn[1])


def test_only_poly_and_metal1_for_wiring(drawn):
    check_layers(drawn[1])


def test_every_port_is_labelled(drawn):
    name, canvas = drawn
    check_labels(canvas, record(name)["ports"])


def test_every_signal_pin_covers_an_access_point(drawn):
    check_pin_access(drawn[1])


def test_legs_share_diffusion(drawn):
    name, canvas = drawn
    tap = TEMPLATE["taps"]["half"]
    nmos = region(canvas, "Activ") & db.Region(
        db.Box(-1000, round(tap * 1000) + 1, 100000, round(TEMPLATE["nwell"]["bottom"] * 1000)))
    assert nmos.count() == NMOS_DIFFUSIONS[name]


# access-point search

def test_access_point_search_rejects_a_pin_just_too_narrow():
    canvas = Canvas("probe")
    canvas.metal(0.32, 1.5, 0.525, 1.9)
    piece = next(region(canvas, "Metal1").each())
    assert access_points(piece) == []


def test_access_point_search_finds_a_pin_just_wide_enough():
    canvas = Canvas("probe")
    canvas.metal(0.315, 1.5, 0.525, 1.9)
    piece = next(region(canvas, "Metal1").each())
    assert access_points(piece) == [(420, 1680)]
