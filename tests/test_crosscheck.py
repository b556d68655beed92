import math

import pytest

from isobleed import ROOT, crosscheck
from isobleed.crosscheck import CheckError

CASES = ROOT / "tests" / "cases"
LIBRARY = CASES / "crosscheck_or8.lib"
GARBLED = CASES / "crosscheck_garbled.lib"
NETLIST = CASES / "crosscheck_cell.spice"
CELL = "isb_dor8_ss_1"
FF = 1e-15


@pytest.fixture(scope="module")
def library():
    return crosscheck.read_library(LIBRARY, 1.2, 25)


@pytest.fixture(scope="module")
def cell(library):
    return crosscheck.cell_group(library, CELL)


def changed(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    out = tmp_path / path.name
    out.write_text(text.replace(old, new))
    return out


def environment(tmp_path, **changes):
    values = {
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "25",
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_HEADER": str(NETLIST),
        "SIGNOFF_NETLIST": str(NETLIST),
    }
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


# ratio

def test_ratio_is_second_method_over_liberty():
    assert crosscheck.ratio(3.0, 4.0, "leakage") == 0.75


@pytest.mark.parametrize("second, liberty", [(1.0, 0.0), (1.0, -2.0), (math.nan, 1.0), (1.0, math.inf)])
def test_ratio_refuses_what_cannot_be_compared(second, liberty):
    with pytest.raises(CheckError):
        crosscheck.ratio(second, liberty, "leakage")


# liberty

def test_leakage_of_the_named_states(cell):
    assert crosscheck.leakage_value(cell, crosscheck.EVALUATED) == pytest.approx(104e-12)
    assert crosscheck.leakage_value(cell, crosscheck.PRECHARGED) == pytest.approx(82.5e-12)


def test_leakage_state_not_in_the_library_raises(cell):
    with pytest.raises(CheckError, match="0 leakage_power groups"):
        crosscheck.leakage_value(cell, "!CLK&A0&A1&A2&A3&A4&A5&A6&A7")


def test_energy_point_takes_the_table_of_its_kind(cell):
    fall = crosscheck.energy_point(cell, "CLK", "fall_power", 0, 0)
    assert (fall.slew, fall.load, fall.value) == pytest.approx((0.02e-9, 1e-15, 0.0179e-12))
    rise = crosscheck.energy_point(cell, "CLK", "rise_power", 1, 1)
    assert rise.value == pytest.approx(0.097e-12)


def test_middle_point_of_the_data_table(cell):
    point = crosscheck.middle_point(cell, "A0", "rise_power")
    assert (point.slew, point.load, point.value) == pytest.approx((0.3e-9, 0.06e-12, 0.026e-12))


def test_point_outside_the_table_raises(cell):
    with pytest.raises(CheckError, match="no point"):
        crosscheck.energy_point(cell, "CLK", "fall_power", 2, 0)


def test_pin_without_the_table_raises(cell):
    with pytest.raises(CheckError, match="0 tables"):
        crosscheck.energy_point(cell, "A1", "rise_power", 0, 0)


def test_pin_capacitance_rise_then_fall(cell):
    assert crosscheck.pin_capacitance(cell, "A0") == pytest.approx((1.3e-15, 1.0e-15))


def test_slew_thresholds(library):
    assert crosscheck.threshold_share(library, "rise") == pytest.approx(0.6)


def test_garbled_library_raises():
    with pytest.raises(CheckError, match="cannot be read as Liberty"):
        crosscheck.read_library(GARBLED, 1.2, 25)


def test_missing_library_raises(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        crosscheck.read_library(tmp_path / "isobleed_typ_1p20V_25C.lib", 1.2, 25)


def test_library_of_another_corner_raises():
    with pytest.raises(CheckError, match="is for 1.2 V and 25 C"):
        crosscheck.read_library(LIBRARY, 1.08, 125)


def test_library_in_other_units_raises(tmp_path):
    path = changed(tmp_path, LIBRARY, '"1pW"', '"1nW"')
    with pytest.raises(CheckError, match="leakage_power_unit"):
        crosscheck.read_library(path, 1.2, 25)


def test_garbled_leakage_value_raises(tmp_path):
    path = changed(tmp_path, LIBRARY, "value : 104.0;", "value : many;")
    cell = crosscheck.cell_group(crosscheck.read_library(path, 1.2, 25), CELL)
    with pytest.raises(CheckError, match="not a number"):
        crosscheck.leakage_value(cell, crosscheck.EVALUATED)


def test_cell_not_in_the_library_raises(library):
    with pytest.raises(CheckError, match="isb_dor8_fl_1"):
        crosscheck.cell_group(library, "isb_dor8_fl_1")


# netlist

@pytest.mark.parametrize("text, value", [
    ("2f", 2e-15), ("1.5fF", 1.5e-15), ("1e-15", 1e-15), ("0.1805p", 0.1805e-12), ("1meg", 1e6), ("3", 3.0),
])
def test_spice_number(text, value):
    assert crosscheck.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1..2", "", "f2"])
def test_garbled_spice_number_raises(text):
    with pytest.raises(CheckError, match="not a SPICE number"):
        crosscheck.spice_number(text)


def test_netlist_devices_capacitors_and_internal_nets():
    netlist = crosscheck.read_netlist(NETLIST, CELL)
    assert netlist.internal == ["dyn", "foot"]
    assert len(netlist.devices) == 5
    assert "l=0.13u" in netlist.devices[1]
    assert ("foot", "vss", pytest.approx(1.5e-15)) in netlist.capacitors
    assert len(netlist.capacitors) == 7


def test_wire_charge_of_a_precharge():
    netlist = crosscheck.read_netlist(NETLIST, CELL)
    swings = {"dyn": 1.2, "foot": 0.8, "z": -1.2, "clk": -1.2, "a0": 0.0, "vdd": 0.0, "vss": 0.0}
    # dyn to vdd joins two fed nets and draws nothing; z and clk fall as dyn rises
    expected = (2 * 1.2 + 0.5 * 2.4 + 0.1 * 2.4 + 1.5 * 0.8 + 0.2 * 1.2 + 0.3 * 0.8) * FF
    charge = crosscheck.wire_charge(netlist.capacitors, swings, {"vdd", "dyn", "foot"})
    assert charge == pytest.approx(expected)


def test_wire_charge_of_a_rising_pin():
    netlist = crosscheck.read_netlist(NETLIST, CELL)
    swings = {"a0": 1.2, "dyn": -1.2, "foot": 0.0}
    charge = crosscheck.wire_charge(netlist.capacitors, swings, {"a0"})
    assert charge == pytest.approx((0.2 * 2.4 + 0.3 * 1.2) * FF)


def test_wire_charge_needs_every_swing():
    netlist = crosscheck.read_netlist(NETLIST, CELL)
    swings = {"dyn": 1.2, "foot": 0.8, "z": -1.2, "a0": 0.0, "vdd": 0.0, "vss": 0.0}
    with pytest.raises(CheckError, match="no swing for net clk"):
        crosscheck.wire_charge(netlist.capacitors, swings, {"vdd", "dyn", "foot"})


def test_devices_only_drops_the_capacitors():
    text = crosscheck.devices_only(crosscheck.read_netlist(NETLIST, CELL))
    assert "Cw" not in text
    assert sum(line.startswith("X") for line in text.splitlines()) == 5
    assert ".subckt dut A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS" in text


def test_netlist_without_the_cell_raises():
    with pytest.raises(CheckError, match="no subcircuit isb_dor8_fl_1"):
        crosscheck.read_netlist(NETLIST, "isb_dor8_fl_1")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        crosscheck.read_netlist(tmp_path / "isb_dor8_ss_1.spice", CELL)


@pytest.mark.parametrize("old, new, message", [
    ("Cw6 A0 foot 0.3f", "Rw0 A0 foot 10", "cannot read"),
    ("Cw6 A0 foot 0.3f", "Cw6 A0 foot 0.3f m=2", "cannot read"),
    ("Cw6 A0 foot 0.3f", "Cw6 A0 foot lots", "not a SPICE number"),
    ("A7 CLK Z VDD VSS", "A7 Z CLK VDD VSS", "has ports"),
    ("X2 foot CLK", "X2 mid CLK", "internal nets"),
    (".ends isb_dor8_ss_1", "", "no .ends"),
])
def test_garbled_netlist_raises(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        crosscheck.read_netlist(changed(tmp_path, NETLIST, old, new), CELL)


# path integral

def test_simpson_is_exact_for_a_cubic():
    values = [1 + 2 * x + 3 * x ** 2 + 4 * x ** 3 for x in (index / 8 for index in range(9))]
    assert crosscheck.simpson(values) == pytest.approx(4.0)


@pytest.mark.parametrize("count", [2, 4, 8])
def test_simpson_needs_an_odd_count(count):
    with pytest.raises(CheckError, match="odd number"):
        crosscheck.simpson([1.0] * count)


# ngspice output

def test_figures_keep_repeated_names_in_order():
    text = (
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
        "path_vdd = -1.91618e-16\n"
        "path_vdd = -2.10148e-16\n"
        "rise_charge         =  -1.58830e-15 from=  2.76100e-09 to=  3.32200e-09\n"
        "No. of Data Rows : 2214\n"
    )
    assert crosscheck.figures(text) == {"path_vdd": [-1.91618e-16, -2.10148e-16], "rise_charge": [-1.5883e-15]}


@pytest.mark.parametrize("value", ["nan", "inf", "1.2.3", "-", "0.4V"])
def test_garbled_figure_raises(value):
    with pytest.raises(CheckError, match="not a number"):
        crosscheck.figures(f"evaluated_power = {value}\n")


@pytest.mark.parametrize("line", [
    "Error: measure  evaluated_power  avg(TRIG) : out of interval",
    " meas tran evaluated_power avg power from=9u to=10u failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Warning: singular matrix:  check node xdut.xcell.dyn",
])
def test_ngspice_trouble_raises(line):
    with pytest.raises(CheckError, match="ngspice reported"):
        crosscheck.check_output(f"evaluated_power = 1e-10\n{line}\n", 0)


def test_ngspice_exit_code_raises():
    with pytest.raises(CheckError, match="exited with 1"):
        crosscheck.check_output("evaluated_power = 1e-10\n", 1)


def test_ngspice_output_without_figures_raises():
    with pytest.raises(CheckError, match="no figures"):
        crosscheck.check_output("Note: Simulation executed from .control section\n", 0)


def test_single_figure_missing_or_repeated_raises():
    found = {"rise_charge": [1e-15], "path_vdd": [1e-16, 2e-16]}
    assert crosscheck.single(found, "rise_charge") == 1e-15
    for name in ("path_vdd", "fall_charge"):
        with pytest.raises(CheckError, match=name):
            crosscheck.single(found, name)


def test_state_not_reached_raises():
    crosscheck.reached({"dyn": 1.19, "z": 0.01}, {"dyn": True, "z": False}, 1.2, "precharge")
    with pytest.raises(CheckError, match="z is at 0.6 V, not low"):
        crosscheck.reached({"dyn": 1.19, "z": 0.6}, {"dyn": True, "z": False}, 1.2, "precharge")


def test_simulate_without_the_spiceinit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError, match="spiceinit is missing"):
        crosscheck.simulate("leakage_hold.sp", tmp_path / "run", {})


# environment and command line

def test_corner_from_the_environment(tmp_path):
    corner = crosscheck.corner_from(environment(tmp_path))
    assert (corner.name, corner.vdd, corner.temperature) == ("tt", 1.2, 25.0)


@pytest.mark.parametrize("name", crosscheck.ENVIRONMENT)
def test_environment_variable_missing_raises(tmp_path, name):
    with pytest.raises(CheckError, match=f"{name} not set"):
        crosscheck.corner_from(environment(tmp_path, **{name: None}))


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_CORNER": "ff"}, "no Liberty file"),
    ({"SIGNOFF_VDD": "high"}, "not a number"),
    ({"SIGNOFF_HEADER": "tests/cases/none.spice"}, "missing"),
])
def test_environment_garbled_raises(tmp_path, changes, message):
    with pytest.raises(CheckError, match=message):
        crosscheck.corner_from(environment(tmp_path, **changes))


def test_command_without_environment_fails(capsys):
    assert crosscheck.main(["energy", CELL], environment={}) == 1
    assert "error: energy isb_dor8_ss_1" in capsys.readouterr().err


def test_command_on_a_garbled_library_fails(tmp_path, capsys):
    status = crosscheck.main(["leakage", CELL, "--liberty", str(GARBLED)], environment=environment(tmp_path))
    assert status == 1
    assert "cannot be read as Liberty" in capsys.readouterr().err
