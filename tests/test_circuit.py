import re

import pytest

from isobleed import ROOT
from isobleed.circuit import RecordError, cdl, devices, main, read_record, spice

CELLS = ["isb_dor8_fl_1", "isb_dor8_ss_1", "isb_dcmp4_ss_1"]
PORTS = {
    "isb_dor8_fl_1": "A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS".split(),
    "isb_dor8_ss_1": "A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS".split(),
    "isb_dcmp4_ss_1": "A0 A1 A2 A3 B0 B1 B2 B3 CLK Z VDD VSS".split(),
}


def record(name):
    return read_record(ROOT / "cells" / f"{name}.toml")


def parse(text):
    lines = [l for l in text.splitlines() if l and not l.startswith("*")]
    head = lines[0].split()
    body = [l.split() for l in lines[1:-1]]
    return head, body


@pytest.mark.parametrize("name", CELLS)
def test_port_order(name):
    head, _ = parse(cdl(record(name)))
    assert head[0] == ".SUBCKT" and head[1] == name
    assert head[2:] == PORTS[name]


def test_footless_devices():
    _, body = parse(cdl(record("isb_dor8_fl_1")))
    table = {b[0]: b[1:6] for b in body}
    assert sorted(table) == sorted(["MPRE", "MK", "MIP", "MIN"] + [f"MA{i}" for i in range(8)])
    assert table["MPRE"] == ["DYN", "CLK", "VDD", "VDD", "sg13_lv_pmos"]
    assert table["MK"] == ["DYN", "Z", "VDD", "VDD", "sg13_lv_pmos"]
    assert table["MA3"] == ["DYN", "A3", "VSS", "VSS", "sg13_lv_nmos"]
    assert table["MIN"] == ["Z", "DYN", "VSS", "VSS", "sg13_lv_nmos"]


def test_stack_scheme_devices():
    _, body = parse(cdl(record("isb_dor8_ss_1")))
    table = {b[0]: b[1:6] for b in body}
    assert table["MA7"] == ["DYN", "A7", "FOOT", "VSS", "sg13_lv_nmos"]
    assert table["M1"] == ["FOOT", "CLK", "VSS", "VSS", "sg13_lv_nmos"]
    assert table["MN"] == ["DYN", "FOOT", "STK", "VSS", "sg13_lv_nmos"]
    assert table["MP"] == ["FOOT", "DYN", "STK", "VDD", "sg13_lv_pmos"]
    assert "MF" not in table


def test_compare_devices():
    _, body = parse(cdl(record("isb_dcmp4_ss_1")))
    table = {b[0]: b[1:6] for b in body}
    assert len(table) == 2 + 4 * 8 + 3 + 2
    assert table["MX2A"] == ["DYN", "A2", "MIDX2", "VSS", "sg13_lv_nmos"]
    assert table["MX2B"] == ["MIDX2", "BN2", "FOOT", "VSS", "sg13_lv_nmos"]
    assert table["MY2A"] == ["DYN", "AN2", "MIDY2", "VSS", "sg13_lv_nmos"]
    assert table["MY2B"] == ["MIDY2", "B2", "FOOT", "VSS", "sg13_lv_nmos"]
    assert table["MCA2P"] == ["AN2", "A2", "VDD", "VDD", "sg13_lv_pmos"]
    assert table["MCB2N"] == ["BN2", "B2", "VSS", "VSS", "sg13_lv_nmos"]


def test_sizes_in_nanometres():
    _, body = parse(cdl(record("isb_dor8_fl_1")))
    mpre = next(b for b in body if b[0] == "MPRE")
    assert "w=500.00n" in mpre and "l=130.00n" in mpre
    mip = next(b for b in body if b[0] == "MIP")
    assert "w=1.000u" in mip


def test_spice_instances_start_with_x():
    head, body = parse(spice(record("isb_dor8_ss_1")))
    assert all(b[0].startswith("XM") for b in body)


@pytest.mark.parametrize("name", CELLS)
def test_committed_schematic_is_generated(name):
    assert (ROOT / "cells" / f"{name}.cdl").read_text() == cdl(record(name))


# the least length comes from the box, or Gat.a where the box has no l range, so the
# generator refuses l = 0.129 um (tests/test_domino.py) and the record only needs a positive one
@pytest.mark.parametrize("l", [0.0, -0.13])
def test_length_that_is_not_positive_fails(l):
    rec = record("isb_dor8_fl_1")
    rec["devices"]["MK"] = {"w": 0.3, "l": l}
    with pytest.raises(RecordError, match="MK"):
        devices(rec)


def test_length_at_minimum_passes():
    rec = record("isb_dor8_fl_1")
    rec["devices"]["MK"] = {"w": 0.3, "l": 0.13}
    assert any(d.name == "MK" for d in devices(rec))


def test_missing_device_fails():
    rec = record("isb_dor8_ss_1")
    del rec["devices"]["M1"]
    with pytest.raises(RecordError, match="M1"):
        devices(rec)


def test_garbled_size_fails():
    rec = record("isb_dor8_fl_1")
    rec["devices"]["MA"] = {"w": "wide", "l": 0.13}
    with pytest.raises(RecordError):
        devices(rec)


def test_wrong_port_order_fails():
    rec = record("isb_dor8_fl_1")
    rec["ports"] = ["CLK"] + rec["ports"][1:8] + ["A0"] + rec["ports"][9:]
    with pytest.raises(RecordError, match="ports"):
        cdl(rec)


def test_unknown_style_fails():
    rec = record("isb_dor8_fl_1")
    rec["style"] = "xx"
    with pytest.raises(RecordError):
        devices(rec)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_record(tmp_path / "none.toml")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("name = [\n")
    with pytest.raises(RecordError, match="TOML"):
        read_record(path)


def test_record_without_ports_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text('name = "x"\nfunction = "or"\ninputs = 8\nstyle = "fl"\n[devices]\n')
    with pytest.raises(RecordError, match="ports"):
        read_record(path)


def test_command_line_without_cell_fails():
    assert main([]) == 2


def test_command_line_with_unknown_cell_fails():
    assert main(["--out", "build/test_cdl", "isb_none_1"]) == 1
