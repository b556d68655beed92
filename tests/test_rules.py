import re
import tomllib
from pathlib import Path

import pytest

from isobleed import rules
from isobleed.rules import RuleError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TEMPLATE = ROOT / "tech" / "template.toml"


def nm(value):
    return round(value * 1000)


@pytest.fixture(scope="module")
def kit():
    return rules.load()


@pytest.fixture(scope="module")
def template():
    return tomllib.loads(TEMPLATE.read_text())


# reading the table

def test_kit_table_is_read(kit):
    assert kit.source.is_file()
    assert kit.source.name == "sg13g2_tech_default.json"
    for name in ("Act.a", "Act.b", "Gat.a", "Cnt.a", "Cnt.f", "M1.a", "pSD.c", "pSD.d", "NW.c"):
        assert kit[name] > 0


def test_every_template_rule_is_in_the_kit_table(kit, template):
    for section, entries in template.items():
        for name in entries.get("rules", []):
            assert name in kit, f"[{section}] rests on {name}, which the kit table lacks"
            kit[name]


def test_dot_and_underscore_names_agree(kit):
    assert kit["Cnt.a"] == kit["Cnt_a"]
    assert kit["Cnt.g1"] == kit["Cnt_g1"]
    assert "M1.a" in kit and "M1_a" in kit


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuleError, match="missing"):
        rules.load(path=tmp_path / "sg13g2_tech_default.json")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        rules.load()


def test_table_that_is_not_json_fails():
    with pytest.raises(RuleError, match="not JSON"):
        rules.load(path=CASES / "rules_garbled.json")


def test_table_without_drc_rules_fails():
    with pytest.raises(RuleError, match="no drc_rules"):
        rules.load(path=CASES / "rules_no_table.json")


@pytest.mark.parametrize("text", ["[]", '{"drc_rules": {}}', '{"drc_rules": [0.15]}'])
def test_table_of_the_wrong_shape_fails(tmp_path, text):
    path = tmp_path / "table.json"
    path.write_text(text)
    with pytest.raises(RuleError, match="no drc_rules"):
        rules.load(path=path)


def test_rule_without_a_number_fails_when_used():
    table = rules.load(path=CASES / "rules_values.json")
    assert table["Act.a"] == 0.15
    assert table["M1.c"] == 0.0
    with pytest.raises(RuleError, match="no number"):
        table["LBE.h"]
    with pytest.raises(RuleError, match="no number"):
        table["TM1_flag"]


def test_kit_rule_without_a_number_fails_when_used(kit):
    assert "LBE.h" in kit
    with pytest.raises(RuleError, match="no number"):
        kit["LBE.h"]


def test_unknown_rule_fails(kit):
    with pytest.raises(RuleError, match="not in"):
        kit["Act.zz"]


def test_wrong_kit_fails():
    with pytest.raises(RuleError, match="nokit"):
        rules.load(kit="nokit")
    with pytest.raises(RuleError, match="nokit"):
        rules.table_path("nokit", pdk_root="/nonexistent")


# the kit's layer table

@pytest.fixture(scope="module")
def layer_text():
    return rules.table_path(table=rules.LAYER_TABLE).read_text()


def without(text, name):
    """The layer table with every entry whose name starts with name taken out."""
    out, count = re.subn(rf"\s*<name>{re.escape(name)}[^<]*</name>\s*<source>[^<]*</source>", "", text)
    assert count, f"the kit table names no {name}"
    return out


def test_kit_layer_table_is_read():
    found = rules.layers()
    assert set(found) == set(rules.PURPOSES)
    assert found["Metal1"] == (8, 0)
    assert found["Metal1.pin"] == (8, 2)
    assert found["Metal1.text"] == (8, 25)
    assert found["prBoundary"] == (189, 4)
    upper = rules.upper_layers()
    assert 10 in upper and 8 not in upper


def test_layer_table_without_metal1_pin_fails(tmp_path, layer_text):
    path = tmp_path / "sg13g2.lyp"
    path.write_text(without(layer_text, "Metal1.pin"))
    assert "Metal1.pin" not in rules.layer_table(path=path)
    with pytest.raises(RuleError, match="Metal1.pin"):
        rules.layers(path=path)


def test_layer_table_without_metal2_fails(tmp_path, layer_text):
    path = tmp_path / "sg13g2.lyp"
    path.write_text(without(layer_text, "Metal2."))
    rules.layers(path=path)
    with pytest.raises(RuleError, match="above Metal1"):
        rules.upper_layers(path=path)


def test_garbled_layer_table_fails():
    with pytest.raises(RuleError, match="names no layer"):
        rules.layer_table(path=CASES / "layers_garbled.lyp")


def test_missing_layer_table_fails(tmp_path):
    with pytest.raises(RuleError, match="missing"):
        rules.layers(path=tmp_path / "sg13g2.lyp")


def test_wrong_kit_has_no_layer_table():
    with pytest.raises(RuleError, match="nokit"):
        rules.layers(kit="nokit")


# template values against the kit rules

def poly_pitch_fits(pitch, kit):
    return nm(pitch) >= nm(kit["Gat.a"]) + 2 * nm(kit["Cnt.f"]) + nm(kit["Cnt.a"])


def rail_fits(width, kit):
    return nm(width) >= nm(kit["M1.a"])


def nmos_bottom_fits(bottom, tap_half, psd_tap_half, kit):
    return (nm(bottom) >= nm(tap_half) + nm(kit["Act.b"])
            and nm(bottom) >= nm(psd_tap_half) + max(nm(kit["pSD.d"]), nm(kit["pSD.j"])))


def pmos_top_fits(top, height, tap_half, psd_pmos_top, kit):
    return (nm(top) <= nm(height) - nm(tap_half) - nm(kit["Act.b"])
            and nm(top) <= nm(psd_pmos_top) - max(nm(kit["pSD.c"]), nm(kit["pSD.i"])))


def nwell_covers_pmos(nwell_bottom, lowest_pmos, kit):
    return nm(nwell_bottom) + nm(kit["NW.c"]) <= nm(lowest_pmos)


def test_poly_pitch(kit, template):
    pitch = template["devices"]["poly_pitch"]
    assert poly_pitch_fits(pitch, kit)
    least = (nm(kit["Gat.a"]) + 2 * nm(kit["Cnt.f"]) + nm(kit["Cnt.a"])) / 1000
    assert poly_pitch_fits(least, kit)
    assert not poly_pitch_fits(least - 0.005, kit)


def test_rail_width(kit, template):
    assert rail_fits(template["rails"]["width"], kit)
    assert rail_fits(kit["M1.a"], kit)
    assert not rail_fits(kit["M1.a"] - 0.005, kit)


def test_nmos_bottom(kit, template):
    devices, taps, psd = template["devices"], template["taps"], template["psd"]
    assert nmos_bottom_fits(devices["nmos_bottom"], taps["half"], psd["tap_half"], kit)

    # each limit alone, at the edge and one grid step past it
    by_tap = taps["half"] + kit["Act.b"]
    assert nmos_bottom_fits(by_tap, taps["half"], 0.0, kit)
    assert not nmos_bottom_fits(by_tap - 0.005, taps["half"], 0.0, kit)
    # an NMOS gate keeps pSD.j from the tap implant, which binds over pSD.d
    by_implant = psd["tap_half"] + kit["pSD.j"]
    assert nmos_bottom_fits(by_implant, 0.0, psd["tap_half"], kit)
    assert not nmos_bottom_fits(by_implant - 0.005, 0.0, psd["tap_half"], kit)


def test_pmos_top(kit, template):
    devices, taps, psd, row = template["devices"], template["taps"], template["psd"], template["row"]
    assert pmos_top_fits(devices["pmos_top"], row["height"], taps["half"], psd["pmos_top"], kit)

    # each limit alone, at the edge and one grid step past it
    by_tap = row["height"] - taps["half"] - kit["Act.b"]
    assert pmos_top_fits(by_tap, row["height"], taps["half"], 10.0, kit)
    assert not pmos_top_fits(by_tap + 0.005, row["height"], taps["half"], 10.0, kit)
    # the implant encloses a PMOS gate by pSD.i, which binds over pSD.c
    by_implant = psd["pmos_top"] - kit["pSD.i"]
    assert pmos_top_fits(by_implant, 10.0, 0.0, psd["pmos_top"], kit)
    assert not pmos_top_fits(by_implant + 0.005, 10.0, 0.0, psd["pmos_top"], kit)


def test_nwell_covers_the_lowest_pmos(kit, template):
    bottom = template["nwell"]["bottom"]
    least = bottom + kit["NW.c"]
    assert nwell_covers_pmos(bottom, least, kit)
    assert not nwell_covers_pmos(bottom, least - 0.005, kit)

    lowest = template["devices"].get("pmos_bottom")
    assert lowest is not None, (
        f"{TEMPLATE.name} gives no lowest PMOS Activ edge ([devices] pmos_bottom), "
        f"and NWell bottom + NW.c = {least:.3f} um")
    assert nwell_covers_pmos(bottom, lowest, kit)


def nmos_below_nwell(top, nwell_bottom, kit):
    return nm(top) <= nm(nwell_bottom) - nm(kit["NW.d"])


def test_nmos_top(kit, template):
    bottom = template["nwell"]["bottom"]
    assert nmos_below_nwell(template["devices"]["nmos_top"], bottom, kit)
    most = bottom - kit["NW.d"]
    assert nmos_below_nwell(most, bottom, kit)
    assert not nmos_below_nwell(most + 0.005, bottom, kit)
