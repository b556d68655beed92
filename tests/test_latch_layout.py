import copy
import re

import pytest

from helpers import RULES, TEMPLATE, check_labels, check_layers, check_outline, check_pin_access, check_rails
from isobleed import ROOT
from isobleed.boxpoints import draws, points
from isobleed.circuit import RecordError, cdl, devices, read_record
from isobleed.domino import DrawError, build, generator_for
from isobleed.latch import Latch

NAME = "isb_dlat_1"
RECORD = read_record(ROOT / "cells" / f"{NAME}.toml")
SINGLE = ["MCP", "MCN", "MDP", "MDN", "MTP", "MTN", "MFP1", "MFP2", "MFN1", "MFN2"]


def record():
    return copy.deepcopy(RECORD)


def sized(key, **size):
    out = record()
    out["devices"][key] = dict(out["devices"][key], **size)
    return out


def widened(key, high):
    out = record()
    out["box"][key] = dict(out["box"][key], w=[out["box"][key]["w"][0], high])
    return out


def table():
    lines = [line.split() for line in cdl(RECORD).splitlines() if line.startswith("M")]
    return {line[0]: line[1:6] for line in lines}


# record and schematic

def test_record_reads_as_a_static_latch():
    assert (RECORD["function"], RECORD["style"], RECORD["inputs"]) == ("latch", "static", 1)
    assert RECORD["ports"] == ["D", "CLK", "Q", "VDD", "VSS"]
    assert isinstance(generator_for(RECORD), Latch)


def test_committed_schematic_is_the_record_s():
    assert (ROOT / "cells" / f"{NAME}.cdl").read_text() == cdl(RECORD)


def test_schematic_ports_and_directions():
    head = next(line for line in cdl(RECORD).splitlines() if line.startswith(".SUBCKT")).split()
    assert head[1:] == [NAME, "D", "CLK", "Q", "VDD", "VSS"]
    assert "*.PININFO D:I CLK:I Q:O VDD:B VSS:B" in cdl(RECORD)


def test_schematic_devices_and_nets():
    found = table()
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    assert found == {
        "MCP": ["CLKN", "CLK", "VDD", "VDD", pmos],
        "MCN": ["CLKN", "CLK", "VSS", "VSS", nmos],
        "MDP": ["DN", "D", "VDD", "VDD", pmos],
        "MDN": ["DN", "D", "VSS", "VSS", nmos],
        "MTP": ["S", "CLKN", "DN", "VDD", pmos],
        "MTN": ["S", "CLK", "DN", "VSS", nmos],
        "MFP1": ["XP", "SB", "VDD", "VDD", pmos],
        "MFP2": ["S", "CLK", "XP", "VDD", pmos],
        "MFN2": ["S", "CLKN", "XN", "VSS", nmos],
        "MFN1": ["XN", "SB", "VSS", "VSS", nmos],
        "MSP": ["SB", "S", "VDD", "VDD", pmos],
        "MSN": ["SB", "S", "VSS", "VSS", nmos],
        "MBP": ["QN", "SB", "VDD", "VDD", pmos],
        "MBN": ["QN", "SB", "VSS", "VSS", nmos],
        "MQP": ["Q", "QN", "VDD", "VDD", pmos],
        "MQN": ["Q", "QN", "VSS", "VSS", nmos],
    }


def test_clock_path_is_one_inverter():
    found = table()
    # the transfer gate's NMOS takes CLK itself, and CLKN is the only inverted clock
    assert found["MTN"][1] == "CLK"
    drivers = [name for name, (drain, *_rest) in found.items() if drain == "CLKN"]
    assert sorted(drivers) == ["MCN", "MCP"]
    assert {found[name][1] for name in drivers} == {"CLK"}
    # the feedback conducts only while CLK is low: its PMOS gate is CLK and its NMOS gate CLKN
    assert (found["MFP2"][1], found["MFN2"][1]) == ("CLK", "CLKN")


def test_storage_loop_takes_no_gate_from_q_or_its_driver():
    found = table()
    # a load on Q must not reach the loop: Q and QN drive only the output inverter's gates and drains,
    # and the output path leaves the loop at SB through a gate
    gates = {net: sorted(name for name, (_, gate, *_rest) in found.items() if gate == net) for net in ("Q", "QN", "SB")}
    assert gates == {"Q": [], "QN": ["MQN", "MQP"], "SB": ["MBN", "MBP", "MFN1", "MFP1"]}
    assert sorted(name for name, (drain, *_rest) in found.items() if drain == "SB") == ["MSN", "MSP"]
    assert {found[name][1] for name in ("MSN", "MSP")} == {"S"}


def test_every_length_is_the_least():
    assert {d.l for d in devices(RECORD)} == {RULES["Gat.a"]}


@pytest.mark.parametrize("change, message", [
    ("inputs", "a latch has one data input, not 2"),
    ("ports", "are not \\['D', 'CLK', 'Q', 'VDD', 'VSS'\\]"),
    ("style", "no topology for latch in style ss"),
    ("width", "MQN needs w and l"),
    ("box", "\\[box\\] has no range for MFN2"),
    ("reason", "\\[box\\] MTP gives no reason"),
])
def test_garbled_record_is_refused(change, message):
    rec = record()
    if change == "inputs":
        rec["inputs"] = 2
    elif change == "ports":
        rec["ports"] = ["D", "CLK", "Z", "VDD", "VSS"]
    elif change == "style":
        rec["style"] = "ss"
    elif change == "width":
        del rec["devices"]["MQN"]["w"]
    elif change == "box":
        del rec["box"]["MFN2"]
    else:
        rec["box"]["MTP"]["reason"] = " "
    with pytest.raises(RecordError, match=message):
        build(rec)


# sizes

@pytest.mark.parametrize("key", SINGLE + ["MSN", "MSP", "MBN", "MBP", "MQN", "MQP"])
def test_width_just_past_the_box_is_refused(key):
    low, high = RECORD["box"][key]["w"]
    Latch(sized(key, w=low))
    Latch(sized(key, w=high))
    w = round(high + 0.01, 3)
    with pytest.raises(DrawError, match=rf"^{key}: w {w} um is outside the box {low}\.\.{high} um"):
        Latch(sized(key, w=w))
    # the least of most boxes is Act.a, which is refused first
    w = round(low - 0.01, 3)
    reason = "is narrower than Act.a" if low == RULES["Act.a"] else rf"is outside the box {low}\.\.{high} um"
    with pytest.raises(DrawError, match=rf"^{key}: w {w} um {reason}"):
        Latch(sized(key, w=w))


@pytest.mark.parametrize("key, size, message", [
    ("MTN", {"w": 0.305}, "MTN: w 0.305 um is off the 0.01 um grid"),
    ("MQP", {"l": 0.135}, "MQP: l 0.135 um is off the 0.01 um grid"),
    ("MDN", {"l": 0.14}, "MDN: l 0.14 um is outside the box"),
])
def test_size_off_the_grid_or_long_is_refused(key, size, message):
    with pytest.raises(DrawError, match=message):
        Latch(sized(key, **size))


@pytest.mark.parametrize("key", SINGLE)
def test_single_finger_device_just_past_its_band_is_refused(key):
    band = Latch(record()).fold_height(key)
    assert RECORD["box"][key]["w"][1] == band
    grown = widened(key, band + 0.5)
    grown["devices"][key]["w"] = round(band + 0.01, 3)
    with pytest.raises(DrawError, match=rf"^{key}: w .* taller than the {band} um band"):
        Latch(grown)


def test_output_fingers_share_columns_and_add_up():
    generator = Latch(sized("MQP", w=1.07))
    count, (nmos, pmos) = generator.output_fingers()
    assert count == 3
    assert round(sum(nmos), 3) == RECORD["devices"]["MQN"]["w"] and round(sum(pmos), 3) == 1.07
    assert max(nmos) - min(nmos) <= RULES["grid"] + 1e-9


def test_output_fingers_below_act_a_are_refused():
    rec = widened("MQP", 2.0)
    rec["devices"]["MQP"]["w"] = 1.59
    rec["box"]["MQN"]["w"] = [0.3, 1.02]
    rec["devices"]["MQN"]["w"] = 0.3
    with pytest.raises(DrawError, match="MQN: 0.3 um in 3 fingers, as many as its pair needs, is narrower than Act.a"):
        Latch(rec)


def test_two_finger_inverters_add_up():
    generator = Latch(sized("MBP", w=0.55))
    assert generator.pair_fingers(["MSN", "MSP"]) == [[0.15, 0.15], [0.225, 0.225]]
    assert generator.pair_fingers(["MBN", "MBP"]) == [[0.2, 0.2], [0.275, 0.275]]


@pytest.mark.parametrize("key, high, w, message", [
    ("MSN", 0.68, 0.29, "MSN: 0.29 um in two fingers is narrower than Act.a"),
    ("MSP", 1.2, 1.07, "MSP: 1.07 um in two fingers is taller than the 0.53 um band"),
    ("MBN", 1.0, 0.69, "MBN: 0.69 um in two fingers is taller than the 0.34 um band"),
    ("MBP", 1.06, 0.29, "MBP: 0.29 um in two fingers is narrower than Act.a"),
])
def test_two_finger_inverters_past_act_a_or_the_band_are_refused(key, high, w, message):
    rec = record()
    rec["box"][key] = dict(rec["box"][key], w=[0.15, high])
    rec["devices"][key]["w"] = w
    with pytest.raises(DrawError, match=message):
        Latch(rec)
    rec["devices"][key]["w"] = round(w + (0.01 if "narrower" in message else -0.01), 3)
    Latch(rec)


# frame

def test_frame_keeps_the_crossing_apart():
    generator = Latch(record())
    y, frame = generator.y, generator.frame
    pad = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
    to_line = pad + RULES["Gat.b"] + RULES["Gat.a"] / 2
    pitch = RULES["M1.a"] + RULES["M1.b"]
    assert y["k"] - y["sa"] == pytest.approx(pitch) and y["sb"] - y["n"] == pytest.approx(pitch)
    assert y["m"] - y["k"] == pytest.approx(to_line) and y["n"] - y["m"] == pytest.approx(to_line)
    inset = RULES["Cnt.c"] - RULES["M1.c1"]
    assert round(frame.levels["sa"][0] - (frame.nmos[1] - inset), 3) >= RULES["M1.b"]
    assert round(frame.pmos[0] + inset - frame.levels["sb"][1], 3) >= RULES["M1.b"]
    assert frame.nmos[1] <= TEMPLATE["devices"]["nmos_top"] and frame.pmos[0] >= TEMPLATE["devices"]["pmos_bottom"]


def test_pins_sit_on_metal2_tracks():
    y = Latch(record()).y
    pitch = TEMPLATE["pins"]["track_pitch_y"]
    for name in ("clk", "pin_d", "q"):
        assert abs(y[name] / pitch - round(y[name] / pitch)) < 1e-6


# whole cells

def checked(rec):
    canvas = build(rec)
    check_outline(canvas)
    check_rails(canvas)
    check_layers(canvas)
    check_labels(canvas, rec["ports"])
    check_pin_access(canvas)
    return canvas


def test_record_is_drawn_in_fifteen_sites():
    assert round(checked(record()).width / TEMPLATE["row"]["site"]) == 15


@pytest.mark.parametrize("label", [re.sub(f"^{NAME}_", "", v["name"]) for v in points(RECORD)])
def test_box_point_is_drawn(label):
    variant = next(v for v in points(record()) if v["name"] == f"{NAME}_{label}")
    checked(variant)


def test_random_draws_are_drawn():
    for drawn in draws(record(), 20, 5):
        checked(drawn)
