import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from isobleed import lef
from isobleed.circuit import RecordError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import lef_fixture as fixture  # noqa: E402

NAME = fixture.NAME

EXPECTED = """\
# isb_lef_fixture, written by isobleed.lef from build/gds/isb_lef_fixture.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isb_lef_fixture
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isb_lef_fixture 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 1.3 0.86 1.7 ;
    END
  END A0
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.1 0.6 1.66 0.86 ;
        RECT 1.4 0.86 1.66 3 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 2.6 0.5 3.56 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.24 0.22 0.5 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.1 1.3 0.34 2 ;
      RECT 0.6 2.2 1.2 2.46 ;
  END
END isb_lef_fixture

END LIBRARY
"""


def polygon(points):
    return kdb.Polygon([kdb.Point(x, y) for x, y in points])


def covered(rects):
    region = kdb.Region()
    for left, bottom, right, top in rects:
        region.insert(kdb.Box(left, bottom, right, top))
    return region


def read_back(path):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(NAME)
    shapes = {}
    for index in layout.layer_indexes():
        shapes[layout.get_info(index).name] = region = kdb.Region()
        region.insert(cell.begin_shapes_rec(index))
    return shapes


@pytest.fixture
def root(tmp_path):
    fixture.draw(tmp_path)
    return tmp_path


# drawn fixture

def test_fixture_matches_hand_worked_lef(root):
    out = lef.write(NAME, root=root)
    assert out == root / "lef" / f"{NAME}.lef"
    assert out.read_text() == EXPECTED


def test_fixture_numbers(root):
    result = lef.abstract(root / "build" / "gds" / f"{NAME}.gds", NAME, fixture.PORTS)
    assert (result.width, result.height) == (1920, 3780)
    assert result.pins == {
        "A0": [[(600, 1300, 860, 1700)]],
        "Z": [[(1100, 600, 1660, 860), (1400, 860, 1660, 3000)]],
        "VDD": [[(240, 2600, 500, 3560), (0, 3560, 1920, 4000)]],
        "VSS": [[(0, -220, 1920, 220), (240, 220, 500, 1000)]],
    }
    assert result.obstructions == [(100, 1300, 340, 2000), (600, 2200, 1200, 2460)]


def test_lef_reads_back_as_the_drawn_metal(root):
    out = lef.write(NAME, root=root)
    shapes = read_back(out)
    pins, obstructions = shapes["Metal1.PIN"], shapes["Metal1.OBS"]

    gds = kdb.Layout()
    gds.read(str(root / "build" / "gds" / f"{NAME}.gds"))
    cell = gds.cell(NAME)
    metal = kdb.Region()
    for datatype in (0, 2):
        metal.insert(cell.begin_shapes_rec(gds.find_layer(8, datatype)))

    assert (metal ^ (pins + obstructions)).is_empty()
    # raw boxes, so an overlap would count twice
    drawn = sum(box.area() for box in pins.each()) + sum(box.area() for box in obstructions.each())
    assert drawn == metal.merged().area()
    assert shapes["OUTLINE"].bbox() == kdb.Box(0, 0, 1920, 3780)


def test_output_is_repeatable(root):
    first = lef.write(NAME, root=root).read_bytes()
    assert lef.write(NAME, root=root).read_bytes() == first


def test_one_port_for_each_piece_of_a_net(tmp_path):
    labels = fixture.LABELS + [("A0", 220, 1650)]
    fixture.draw(tmp_path, labels=labels)
    result = lef.abstract(tmp_path / "build" / "gds" / f"{NAME}.gds", NAME, fixture.PORTS)
    assert result.pins["A0"] == [[(100, 1300, 340, 2000)], [(600, 1300, 860, 1700)]]
    assert result.obstructions == [(600, 2200, 1200, 2460)]
    assert lef.text(result, "x.gds").count("    PORT\n") == 5


def test_same_label_twice_on_one_piece(tmp_path):
    fixture.draw(tmp_path, labels=fixture.LABELS + [("Z", 1200, 700)])
    assert lef.write(NAME, root=tmp_path).read_text() == EXPECTED


# rectangles

def test_rectangles_of_a_u():
    u = polygon([(0, 0), (300, 0), (300, 500), (200, 500), (200, 100), (100, 100), (100, 500), (0, 500)])
    assert lef.rectangles(u) == [(0, 0, 300, 100), (0, 100, 100, 500), (200, 100, 300, 500)]


def test_rectangles_of_a_ring():
    ring = polygon([(0, 0), (400, 0), (400, 400), (0, 400)])
    ring.insert_hole([kdb.Point(100, 100), kdb.Point(300, 100), kdb.Point(300, 300), kdb.Point(100, 300)])
    assert lef.rectangles(ring) == [(0, 0, 400, 100), (0, 100, 100, 300), (300, 100, 400, 300), (0, 300, 400, 400)]


def test_rectangles_do_not_depend_on_drawing_order():
    points = [(0, 0), (560, 0), (560, 2400), (300, 2400), (300, 260), (0, 260)]
    forward = lef.rectangles(polygon(points))
    assert forward == lef.rectangles(polygon(points[3:] + points[:3]))
    assert forward == lef.rectangles(polygon(points[::-1]))
    assert forward == [(0, 0, 560, 260), (300, 260, 560, 2400)]


def test_rectangles_cover_a_stair_exactly():
    stair = polygon([(0, 0), (900, 0), (900, 300), (600, 300), (600, 600), (300, 600), (300, 900), (0, 900)])
    rects = lef.rectangles(stair)
    assert (covered(rects) ^ kdb.Region(stair)).is_empty()
    assert sum((r[2] - r[0]) * (r[3] - r[1]) for r in rects) == stair.area()


def test_rectangles_refuse_a_slant():
    with pytest.raises(lef.LefError, match="not Manhattan"):
        lef.rectangles(polygon([(0, 0), (500, 0), (500, 300), (200, 600), (0, 600)]))


def test_um_trims_like_the_kit():
    assert [lef.um(v) for v in (0, -220, 3560, 4000, 1925, 10)] == ["0", "-0.22", "3.56", "4", "1.925", "0.01"]


# failing inputs

def test_missing_gds(tmp_path):
    fixture.draw(tmp_path)
    (tmp_path / "build" / "gds" / f"{NAME}.gds").unlink()
    with pytest.raises(lef.LefError, match="is missing"):
        lef.write(NAME, root=tmp_path)
    assert not (tmp_path / "lef").exists()


def test_garbled_gds(tmp_path):
    fixture.draw(tmp_path)
    (tmp_path / "build" / "gds" / f"{NAME}.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(lef.LefError, match="cannot be read"):
        lef.write(NAME, root=tmp_path)


def test_missing_record(tmp_path):
    fixture.draw(tmp_path)
    (tmp_path / "cells" / f"{NAME}.toml").unlink()
    with pytest.raises(RecordError, match="missing"):
        lef.write(NAME, root=tmp_path)


def test_port_without_label(tmp_path):
    fixture.draw(tmp_path, labels=[label for label in fixture.LABELS if label[0] != "Z"])
    with pytest.raises(lef.LefError, match="no label for port Z"):
        lef.write(NAME, root=tmp_path)


def test_label_that_is_no_port(tmp_path):
    fixture.draw(tmp_path, labels=fixture.LABELS + [("DYN", 900, 2330)])
    with pytest.raises(lef.LefError, match="label DYN .* is not a port"):
        lef.write(NAME, root=tmp_path)


def test_two_nets_labelled_on_one_piece(tmp_path):
    fixture.draw(tmp_path, labels=fixture.LABELS + [("A0", 1530, 2500)])
    with pytest.raises(lef.LefError, match="labels of nets A0, Z"):
        lef.write(NAME, root=tmp_path)


def test_label_on_no_metal(tmp_path):
    fixture.draw(tmp_path, labels=fixture.LABELS + [("A0", 1000, 1500)])
    with pytest.raises(lef.LefError, match="label A0 .* is on no Metal1"):
        lef.write(NAME, root=tmp_path)


def test_port_with_no_direction(tmp_path):
    fixture.draw(tmp_path, ports=fixture.PORTS + ["QN"], labels=fixture.LABELS + [("QN", 900, 2330)])
    with pytest.raises(lef.LefError, match="port QN has no known direction"):
        lef.write(NAME, root=tmp_path)


def test_no_boundary(tmp_path):
    fixture.draw(tmp_path, boundary=None)
    with pytest.raises(lef.LefError, match="no prBoundary"):
        lef.write(NAME, root=tmp_path)


@pytest.mark.parametrize(
    "boundary, message",
    [
        ((0, 0, 1930, 3780), "not a whole number"),
        ((0, 0, 1910, 3780), "not a whole number"),
        ((0, 0, 1920, 3790), "not a whole number"),
        ((0, 0, 1920, 3770), "not a whole number"),
        ((10, 0, 1930, 3780), "not at the origin"),
        ((0, -10, 1920, 3770), "not at the origin"),
    ],
)
def test_boundary_off_the_site(tmp_path, boundary, message):
    fixture.draw(tmp_path, boundary=boundary)
    with pytest.raises(lef.LefError, match=message):
        lef.write(NAME, root=tmp_path)


def test_boundary_not_a_rectangle(tmp_path):
    fixture.draw(tmp_path, extra=[((189, 4), [(1920, 0), (2400, 0), (2400, 100), (1920, 100)])])
    with pytest.raises(lef.LefError, match="not one rectangle"):
        lef.write(NAME, root=tmp_path)


def test_slanted_metal(tmp_path):
    fixture.draw(tmp_path, extra=[((8, 0), [(1000, 1100), (1200, 1100), (1200, 1200), (1100, 1200)])])
    with pytest.raises(lef.LefError, match="not Manhattan"):
        lef.write(NAME, root=tmp_path)


def test_metal2_is_refused(tmp_path):
    fixture.draw(tmp_path, extra=[((10, 0), [(600, 1300), (860, 1300), (860, 1700), (600, 1700)])])
    with pytest.raises(lef.LefError, match="10/0"):
        lef.write(NAME, root=tmp_path)


def test_wrong_top_cell(tmp_path):
    fixture.draw(tmp_path, name="other")
    (tmp_path / "build" / "gds" / "other.gds").rename(tmp_path / "build" / "gds" / f"{NAME}.gds")
    (tmp_path / "cells" / f"{NAME}.toml").write_text(fixture.record())
    with pytest.raises(lef.LefError, match="top cells are \\['other'\\]"):
        lef.write(NAME, root=tmp_path)


def test_wrong_database_unit(tmp_path):
    gds = fixture.draw(tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.dbu = 0.0005
    layout.write(str(gds))
    with pytest.raises(lef.LefError, match="database unit"):
        lef.write(NAME, root=tmp_path)


# command line

def test_main_without_cells(capsys):
    assert lef.main([]) == 2
    assert "usage" in capsys.readouterr().err


def test_main_fails_on_a_missing_cell(capsys):
    assert lef.main(["isb_no_such_cell"]) == 1
    assert "isb_no_such_cell" in capsys.readouterr().err
