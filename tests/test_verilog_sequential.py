import copy
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.types import EscapedString

from isobleed import ROOT, verilog
from isobleed.circuit import read_record
from isobleed.verilog import VerilogError, interpolate, main, model, read_library

CASES = ROOT / "tests" / "cases"
LIBRARY = CASES / "verilog_sequential.lib"
OR8 = CASES / "verilog_or8.lib"
LATCH_RECORD = CASES / "verilog_isb_dlat_1.toml"
PINS = [f"A{bit}" for bit in range(4)] + [f"B{bit}" for bit in range(4)]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def record(name):
    return read_record(LATCH_RECORD if name == "isb_dlat_1" else ROOT / "cells" / f"{name}.toml")


@pytest.fixture(scope="module")
def parsed():
    return read_library(LIBRARY)


@pytest.fixture
def library(parsed):
    return copy.deepcopy(parsed)


def cell_group(library, name):
    return next(group for group in library.get_groups("cell") if group.args == [name])


def pin_group(library, cell, name):
    return next(group for group in cell_group(library, cell).get_groups("pin") if group.args == [name])


def timing(pin, related, timing_type, sense=None):
    return [group for group in pin.get_groups("timing")
            if str(group["related_pin"]).strip('"') == related and group["timing_type"] == timing_type
            and (sense is None or group["timing_sense"] == sense)]


def scalar(group, table, value):
    next(child for child in group.groups if child.group_name == table)["values"] = [EscapedString(str(value))]


def build(library, name, text_record=None):
    return model(text_record or record(name), library, "test", LIBRARY.name)


def delays(text):
    found = {}
    for edge, pin, output, rise, fall in re.findall(
            r"\((posedge |negedge )?(\w+) => \(?(\w+)[^=]*= \(([-\d.]+), ([-\d.]+)\);", text):
        found[f"{edge}{pin} {output}"] = (float(rise), float(fall))
    return found


def limits(text):
    return {" ".join(part for part in (kind, first, second) if part): float(value) for kind, first, second, value in
            re.findall(r"\$(setup|hold|width)\(([\w ]+?)(?:, ([\w ]+))?, ([-\d.]+)\);", text)}


def nochange(text):
    return {pin: (float(start), float(end))
            for pin, start, end in re.findall(r"\$nochange\(posedge CLK, (\w+), ([-\d.]+), ([-\d.]+)\);", text)}


def surface(slew, load, base):
    return base + 0.21 * slew + 5.2 * load + 3.1 * slew * load


# compare partition

def test_compare_delays(library):
    found = delays(build(library, "isb_dcmp4_ss_1"))
    assert found["posedge CLK Z"] == (0.262, 0.262)
    assert found["negedge CLK Z"] == (0.118, 0.118)
    for index, pin in enumerate(PINS):
        rise = surface(0.05, 0.005, 0.04) if pin == "A0" else 0.210 + 0.003 * index
        assert found[f"posedge {pin} Z"][0] == pytest.approx(rise, abs=1e-6)
        assert found[f"negedge {pin} Z"][0] == pytest.approx(0.220 + 0.003 * index, abs=1e-6)
    assert len(found) == 2 + 2 * len(PINS)


@pytest.mark.parametrize("single, several", [(0.262, 0.241), (0.241, 0.262)])
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_compare_clk_rise_is_the_slower_arc(library, single, several, order):
    output = pin_group(library, "isb_dcmp4_ss_1", "Z")
    arcs = timing(output, "CLK", "rising_edge")
    scalar(arcs[0], "cell_rise", single)
    scalar(arcs[1], "cell_rise", several)
    if order == "reversed":
        first, second = (output.groups.index(group) for group in arcs)
        output.groups[first], output.groups[second] = output.groups[second], output.groups[first]
    assert delays(build(library, "isb_dcmp4_ss_1"))["posedge CLK Z"][0] == max(single, several)


def test_compare_setups_and_window_ends(library):
    text = build(library, "isb_dcmp4_ss_1")
    found = limits(text)
    for index, pin in enumerate(PINS):
        rise = 0.1625 if pin == "A2" else 0.150 + 0.004 * index
        assert found[f"setup posedge {pin} posedge CLK"] == pytest.approx(rise, abs=1e-6)
        assert found[f"setup negedge {pin} posedge CLK"] == pytest.approx(0.130 + 0.004 * index, abs=1e-6)
        assert found[f"hold negedge CLK posedge {pin}"] == pytest.approx(0.030 + 0.002 * index, abs=1e-6)
        assert found[f"hold negedge CLK negedge {pin}"] == pytest.approx(-0.020 + 0.002 * index, abs=1e-6)
        window = re.search(rf"window_{pin} \(CLK, {pin}, spoilt\[{index}\]\)", text)
        assert window, pin
    assert "$hold(negedge CLK, negedge A0, -0.02);" in text
    assert '.PIN("A2"), .START_RISE(0.1625), .START_FALL(0.138), .END_RISE(0.034), .END_FALL(-0.016)' in text


def test_compare_nochange_holds_the_setup_and_end(library):
    found = nochange(build(library, "isb_dcmp4_ss_1"))
    assert sorted(found) == sorted(PINS)
    assert found["B3"] == pytest.approx((0.178, 0.044), abs=1e-6)


@pytest.mark.parametrize("high, low", [(0.21, 0.17), (0.17, 0.21)])
@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_compare_nochange_takes_the_wider_window(library, high, low, table):
    pin = pin_group(library, "isb_dcmp4_ss_1", "B1")
    scalar(timing(pin, "CLK", "nochange_high_high")[0], table, high)
    scalar(timing(pin, "CLK", "nochange_low_high")[0], table, low)
    start, end = nochange(build(library, "isb_dcmp4_ss_1"))["B1"]
    assert (start if table == "rise_constraint" else end) == max(high, low)


@pytest.mark.parametrize("pin, timing_type, table, message", [
    ("B1", "setup_rising", None, "pin B1, related_pin CLK, setup_rising: no such timing group"),
    ("A3", "hold_falling", "rise_constraint", "pin A3, related_pin CLK, hold_falling: 0 rise_constraint tables"),
    ("A1", "nochange_low_high", None, "pin A1, related_pin CLK, nochange_low_high: no such timing group"),
    ("B2", "nochange_high_high", "fall_constraint",
     "pin B2, related_pin CLK, nochange_high_high: 0 fall_constraint tables"),
    ("A0", "setup_rising", "fall_constraint", "pin A0, related_pin CLK, setup_rising: 0 fall_constraint tables"),
])
def test_compare_missing_limit_refused(library, pin, timing_type, table, message):
    group = pin_group(library, "isb_dcmp4_ss_1", pin)
    found = timing(group, "CLK", timing_type)[0]
    if table is None:
        group.groups.remove(found)
    else:
        found.groups = [child for child in found.groups if child.group_name != table]
    with pytest.raises(VerilogError, match=re.escape(message)):
        build(library, "isb_dcmp4_ss_1")


@pytest.mark.parametrize("related, timing_type, sense, message", [
    ("B3", "combinational", "negative_unate", "related_pin B3, combinational negative_unate: no such timing group"),
    ("A2", "combinational", "positive_unate", "related_pin A2, combinational positive_unate: no such timing group"),
    ("CLK", "rising_edge", None, "related_pin CLK, rising_edge: no such timing group"),
])
def test_compare_missing_arc_refused(library, related, timing_type, sense, message):
    output = pin_group(library, "isb_dcmp4_ss_1", "Z")
    for group in timing(output, related, timing_type, sense):
        output.groups.remove(group)
    with pytest.raises(VerilogError, match=re.escape(message)):
        build(library, "isb_dcmp4_ss_1")


def test_compare_garbled_limit_refused(library):
    found = timing(pin_group(library, "isb_dcmp4_ss_1", "A1"), "CLK", "hold_falling")[0]
    scalar(found, "fall_constraint", "0.0.3")
    with pytest.raises(VerilogError, match="pin A1, related_pin CLK, hold_falling, fall_constraint: values is not"):
        build(library, "isb_dcmp4_ss_1")


def statetable(library):
    return cell_group(library, "isb_dcmp4_ss_1").get_groups("statetable")[0]


def rows(library):
    return [" ".join(row.split()) for row in statetable(library)["table"].value.replace("\\", " ").split(",")]


def set_rows(library, new):
    statetable(library)["table"] = EscapedString(", ".join(new))


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:2] + ["H H - - - L - - : - : H"] + rows[3:], r"row 3 'H H - - - L - - : - : H' does not parse"),
    (lambda rows: rows[:1] + ["H R - - - L - - - : - : H"] + rows[2:], r"row 2 'H R - - - L - - - : - : H' does not parse"),
    (lambda rows: rows[:1] + ["H H - - - L - - - : - H"] + rows[2:], r"row 2 'H H - - - L - - - : - H' does not parse"),
    (lambda rows: rows + [""], r"row 26 '' does not parse"),
])
def test_garbled_statetable_refused(library, change, message):
    set_rows(library, change(rows(library)))
    with pytest.raises(VerilogError, match=rf"isb_dcmp4_ss_1: statetable: {message}"):
        build(library, "isb_dcmp4_ss_1")


@pytest.mark.parametrize("change, message", [
    # precharge that holds instead of clearing
    (lambda rows: ["L - - - - - - - - : - : N"] + rows[1:], "gives 1 at CLK=0 .* IQ=1, and the model gives 0"),
    # bit 3 mismatched one way no longer sets the state
    (lambda rows: [row for row in rows if row != "H - - - H - - - L : - : H"],
     "gives no row at CLK=1 A0=0 A1=0 A2=0 A3=1 B0=0 B1=0 B2=0 B3=0 IQ=0, and the model gives 1"),
    # a match that clears, against the hold row of the same state
    (lambda rows: rows + ["H L L L L L L L L : - : L"],
     "gives 0 and 1 at CLK=1 A0=0 A1=0 A2=0 A3=0 B0=0 B1=0 B2=0 B3=0 IQ=1, and the model gives 1"),
])
def test_statetable_unlike_the_model_refused(library, change, message):
    set_rows(library, change(rows(library)))
    with pytest.raises(VerilogError, match=f"isb_dcmp4_ss_1: statetable {message}"):
        build(library, "isb_dcmp4_ss_1")


def test_statetable_missing_or_misnamed_refused(library):
    cell = cell_group(library, "isb_dcmp4_ss_1")
    table = statetable(library)
    table.args = [EscapedString("CLK A0 A1 A2 A3 B0 B1 B2 B4"), EscapedString("IQ")]
    with pytest.raises(VerilogError, match="statetable reads CLK A0 A1 A2 A3 B0 B1 B2 B4, not CLK A0"):
        build(library, "isb_dcmp4_ss_1")
    table.args = [EscapedString("CLK A0 A1 A2 A3 B0 B1 B2 B3"), EscapedString("IQN")]
    with pytest.raises(VerilogError, match="pin Z has state_function IQ, not IQN"):
        build(library, "isb_dcmp4_ss_1")
    cell.groups.remove(table)
    with pytest.raises(VerilogError, match="isb_dcmp4_ss_1: 0 statetable groups, not one"):
        build(library, "isb_dcmp4_ss_1")


def test_footless_compare_refused(library):
    footless = dict(record("isb_dcmp4_ss_1"), style="fl")
    with pytest.raises(VerilogError, match="no Verilog model is written for a compare cell of style fl"):
        build(library, "isb_dcmp4_ss_1", footless)


def test_unknown_function_refused(library):
    other = dict(record("isb_dcmp4_ss_1"), function="mux")
    with pytest.raises(VerilogError, match="isb_dcmp4_ss_1: no Verilog model is written for function mux"):
        build(library, "isb_dcmp4_ss_1", other)


# latch

def test_latch_delays_and_limits(library):
    text = build(library, "isb_dlat_1")
    found = delays(text)
    assert found["D Q"] == pytest.approx((surface(0.05, 0.005, 0.11), 0.162), abs=1e-6)
    assert "(posedge CLK => (Q +: D)) = (0.188, 0.201);" in text
    pulse = interpolate([0.0186, 0.1, 0.5], [0.0], [[0.09], [0.11], [0.2]], 0.05, 0.0)
    assert limits(text) == pytest.approx({
        "setup posedge D negedge CLK": 0.060 + 0.2 * 0.05 + 0.1 * 0.05,
        "setup negedge D negedge CLK": 0.091,
        "hold negedge CLK posedge D": -0.032,
        "hold negedge CLK negedge D": -0.010 + 0.1 * 0.05 - 0.2 * 0.05,
        "width posedge CLK": pulse,
    }, abs=1e-6)


@pytest.mark.parametrize("stated", [0.12, 0.08])
def test_latch_pulse_is_the_longer_of_attribute_and_group(library, stated):
    clock = pin_group(library, "isb_dlat_1", "CLK")
    clock["min_pulse_width_high"] = stated
    group = interpolate([0.0186, 0.1, 0.5], [0.0], [[0.09], [0.11], [0.2]], 0.05, 0.0)
    assert limits(build(library, "isb_dlat_1"))["width posedge CLK"] == pytest.approx(max(stated, group), abs=1e-6)
    clock.groups = []
    assert limits(build(library, "isb_dlat_1"))["width posedge CLK"] == stated


@pytest.mark.parametrize("other", [0.2, 0.1])
@pytest.mark.parametrize("first", [True, False])
def test_latch_split_arc_gives_the_slower(library, other, first):
    output = pin_group(library, "isb_dlat_1", "Q")
    arc = timing(output, "D", "combinational")[0]
    split = copy.deepcopy(arc)
    scalar(split, "cell_fall", other)
    arc["when"], split["when"] = EscapedString("CLK & D"), EscapedString("CLK & !D")
    output.groups.insert(output.groups.index(arc) + (0 if first else 1), split)
    assert delays(build(library, "isb_dlat_1"))["D Q"][1] == max(0.162, other)


def remove_timing(library, pin, timing_type):
    group = pin_group(library, "isb_dlat_1", pin)
    group.groups.remove(timing(group, "CLK" if pin != "Q" else "D", timing_type)[0])


@pytest.mark.parametrize("change, message", [
    (lambda library: remove_timing(library, "D", "setup_falling"),
     "pin D, related_pin CLK, setup_falling: no such timing group"),
    (lambda library: remove_timing(library, "D", "hold_falling"),
     "pin D, related_pin CLK, hold_falling: no such timing group"),
    (lambda library: remove_timing(library, "Q", "combinational"),
     "pin Q, related_pin D, combinational: no such timing group"),
    (lambda library: setattr(pin_group(library, "isb_dlat_1", "CLK"), "groups", []),
     "pin CLK: no min_pulse_width_high and no min_pulse_width group with a rise_constraint"),
    (lambda library: pin_group(library, "isb_dlat_1", "CLK").__setitem__("min_pulse_width_high", EscapedString("fast")),
     "pin CLK: min_pulse_width_high fast is not a number"),
    (lambda library: cell_group(library, "isb_dlat_1").get_groups("latch")[0].__setitem__("enable", EscapedString("D")),
     "the latch has enable D and data_in D, not CLK and D"),
    (lambda library: cell_group(library, "isb_dlat_1").get_groups("latch")[0].__setitem__("clear", EscapedString("!CLK")),
     "the latch has clear, which the model does not"),
    (lambda library: pin_group(library, "isb_dlat_1", "Q").__setitem__("function", EscapedString("IQN")),
     "pin Q has function IQN, not the latch's IQ"),
    (lambda library: cell_group(library, "isb_dlat_1").groups.remove(
        cell_group(library, "isb_dlat_1").get_groups("latch")[0]), "isb_dlat_1: 0 latch groups, not one"),
    (lambda library: pin_group(library, "isb_dlat_1", "Q").__setitem__("direction", "input"),
     "pin Q has direction input, not output"),
])
def test_latch_missing_or_garbled_entry_refused(library, change, message):
    change(library)
    with pytest.raises(VerilogError, match=re.escape(message)):
        build(library, "isb_dlat_1")


def test_latch_garbled_constraint_table_refused(library):
    setup = timing(pin_group(library, "isb_dlat_1", "D"), "CLK", "setup_falling")[0]
    table = next(child for child in setup.groups if child.group_name == "rise_constraint")
    table["values"] = [EscapedString("0.06, 0.07"), EscapedString("0.08, 0.09")]
    with pytest.raises(VerilogError, match="setup_falling, rise_constraint: values are not 3 by 3"):
        build(library, "isb_dlat_1")


def test_latch_record_ports_checked(library):
    wrong = dict(record("isb_dlat_1"), ports=["D", "CLK", "Z", "VDD", "VSS"])
    with pytest.raises(VerilogError, match=r"isb_dlat_1: ports \['D', 'CLK', 'Z', 'VDD', 'VSS'\] are not "):
        build(library, "isb_dlat_1", wrong)


def kit_latch(folder):
    """The kit's sg13g2_dlhq_1 as isb_dlat_1, with GATE named CLK, in a library of its own."""
    text = KIT.read_text()
    start = text.index("  cell (sg13g2_dlhq_1)")
    depth, end = 0, start
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    cell = re.sub(r"\bGATE\b", "CLK", text[start:end + 1]).replace("sg13g2_dlhq_1", "isb_dlat_1")
    path = folder / "kit_latch.lib"
    path.write_text(text[:text.index("  cell (")] + cell + "\n}\n")
    return path


def test_kit_latch_reads(tmp_path):
    assert KIT.is_file(), f"the kit's typical Liberty file {KIT} is missing"
    library = read_library(kit_latch(tmp_path))
    text = model(record("isb_dlat_1"), library, "test", "kit")
    found, stated = delays(text), limits(text)
    assert set(found) == {"D Q", "posedge CLK Q"}
    assert all(0.02 < value < 0.5 for value in [*found["D Q"], *found["posedge CLK Q"]])
    assert set(stated) == {"setup posedge D negedge CLK", "setup negedge D negedge CLK", "hold negedge CLK posedge D",
                           "hold negedge CLK negedge D", "width posedge CLK"}
    # the 50 ps point lies between the first two slews of the kit's hold table, whose four values there
    # run from -0.209403 to -0.0626421
    assert -0.209403 < stated["hold negedge CLK posedge D"] < -0.0626421
    assert stated["width posedge CLK"] > 0


# command line and other tools

def four_cells(folder):
    """The sequential case library with the OR8 cells added, and a records folder."""
    sequential, or8 = LIBRARY.read_text(), OR8.read_text()
    library = folder / "central.lib"
    library.write_text(sequential[:sequential.rindex("}")]
                       + or8[or8.index("  cell (isb_dor8_fl_1)"):or8.rindex("}")] + "}\n")
    records = folder / "records"
    records.mkdir()
    for name in ("isb_dor8_fl_1", "isb_dor8_ss_1", "isb_dcmp4_ss_1"):
        shutil.copy(ROOT / "cells" / f"{name}.toml", records)
    shutil.copy(LATCH_RECORD, records / "isb_dlat_1.toml")
    return library, records


CENTRAL = ["isb_dor8_fl_1", "isb_dor8_ss_1", "isb_dcmp4_ss_1", "isb_dlat_1"]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("central")
    library, records = four_cells(folder)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(verilog, "RECORDS", records)
        assert main(["--lib", str(library), "--out", str(folder / "out"), *CENTRAL]) == 0
    return library, folder / "out"


def test_command_writes_the_four_central_cells(written):
    library, out = written
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{name}.v" for name in CENTRAL)
    for name in CENTRAL:
        first = (out / f"{name}.v").read_text().splitlines()[0]
        assert first == (f"// generated by isobleed.verilog: python3 -m isobleed.verilog --lib {library} "
                         f"--out {out} {name}")


def test_command_refuses_a_missing_record(tmp_path, monkeypatch, capsys):
    library, records = four_cells(tmp_path)
    (records / "isb_dlat_1.toml").unlink()
    monkeypatch.setattr(verilog, "RECORDS", records)
    assert main(["--lib", str(library), "--out", str(tmp_path / "out"), *CENTRAL]) == 1
    assert "isb_dlat_1.toml is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name", ["isb_dcmp4_ss_1", "isb_dlat_1"])
def test_iverilog_lists_the_ports(written, tmp_path, name):
    _, out = written
    binary = tmp_path / "ports.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(binary), str(out / f"{name}.v")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    scope = re.search(rf'\.scope module, "{name}" "{name}".*?(?=\.scope|\Z)', binary.read_text(), re.S)[0]
    ports = re.findall(r'\.port_info \d+ /(\w+) 1 "(\w+)"', scope)
    wanted = {"isb_dcmp4_ss_1": [*PINS, "CLK", "Z"], "isb_dlat_1": ["D", "CLK", "Q"]}[name]
    assert [port for _, port in ports] == wanted
    assert [direction for direction, port in ports if direction == "OUTPUT"] == ["OUTPUT"]


@pytest.mark.parametrize("option", ["", "-specify"])
@pytest.mark.parametrize("name", ["isb_dcmp4_ss_1", "isb_dlat_1"])
def test_yosys_reads_model(written, name, option):
    _, out = written
    command = " ".join(part for part in ("read_verilog", option, str(out / f"{name}.v")) if part)
    result = subprocess.run(["yosys", "-q", "-p", command], capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout + result.stderr
