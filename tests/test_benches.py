import json
from pathlib import Path

import pytest

from isobleed import ROOT, benches
from isobleed.benches import BenchError, Corner

CASES = ROOT / "tests" / "cases"
LIBRARY = CASES / "benches_or8.lib"
SIDECAR = CASES / "benches_or8.json"
PS = 1e-12

OUTPUT = """
Circuit: isobleed bench: setup of the stack-scheme OR8

  Measurements for Transient Analysis

dyn_least           =  1.080884e+00 at=  2.618320e-09
dyn_start           =  1.199998e+00
Stack = 0 bytes.
"""


def corner(tmp_path, name="tt", vdd=1.2, temperature=25):
    return Corner(name, vdd, temperature, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def library_text():
    return LIBRARY.read_text()


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# short of the stated value

@pytest.mark.parametrize("value, short", [
    (195 * PS, 185.25 * PS),
    (50 * PS, 47.5 * PS),
    (40 * PS, 38 * PS),
    (30 * PS, 28 * PS),
    (0.0, -2 * PS),
    (-10 * PS, -12 * PS),
    (-40 * PS, -42 * PS),
    (-100 * PS, -105 * PS),
    (2.5857e-9, 2.456415e-9),
])
def test_short_of(value, short):
    assert benches.short_of(value) == pytest.approx(short, abs=1e-18)


@pytest.mark.parametrize("value", [-100 * PS, -10 * PS, 0.0, 10 * PS, 195 * PS, 4.6e-9])
def test_short_of_is_always_at_least_two_ps_less(value):
    assert value - benches.short_of(value) >= 2 * PS - 1e-18


# liberty

def test_setup_read_from_every_leg():
    library = benches.read_library(LIBRARY)
    assert benches.setup_value(benches.cell_group(library, "isb_dor8_ss_1")) == pytest.approx(195 * PS)


def test_hold_read_from_every_leg():
    library = benches.read_library(LIBRARY)
    assert benches.hold_value(benches.cell_group(library, "isb_dor8_ss_1")) == pytest.approx(3.5e-9)


def test_footless_cell_has_no_hold():
    library = benches.read_library(LIBRARY)
    with pytest.raises(BenchError, match="hold_rising"):
        benches.hold_value(benches.cell_group(library, "isb_dor8_fl_1"))


def test_pulse_and_clock_slew_read_from_clk():
    library = benches.read_library(LIBRARY)
    width, slew = benches.pulse_value(benches.cell_group(library, "isb_dor8_fl_1"))
    assert width == pytest.approx(2.6e-9)
    assert slew == pytest.approx(2.5074e-9)


def test_corner_must_match_the_library(tmp_path):
    benches.read_library(LIBRARY, corner(tmp_path))
    with pytest.raises(BenchError, match="nom_voltage"):
        benches.read_library(LIBRARY, corner(tmp_path, "ss", 1.08, 125))


def test_footless_cell_has_no_setup():
    library = benches.read_library(LIBRARY)
    with pytest.raises(BenchError, match="no setup_rising"):
        benches.setup_value(benches.cell_group(library, "isb_dor8_fl_1"))


def test_missing_cell_fails():
    library = benches.read_library(LIBRARY)
    with pytest.raises(BenchError, match="no cell isb_dcmp4_ss_1"):
        benches.cell_group(library, "isb_dcmp4_ss_1")


def test_missing_library_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        benches.read_library(tmp_path / "absent.lib")


def test_truncated_library_fails(tmp_path):
    text = library_text()
    path = write(tmp_path, "cut.lib", text[: len(text) // 2])
    with pytest.raises(BenchError, match="does not parse"):
        benches.read_library(path)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10", "slew_lower"),
    ("  input_threshold_pct_fall : 50;\n", "", "no input_threshold_pct_fall"),
    ("min_pulse_width_low : 2.6", "min_pulse_width_low : abc", "not a number"),
    ("min_pulse_width_low : 2.6", "min_pulse_width_low : -2.6", "-2.6 ns"),
    ("      min_pulse_width_low : 2.6;\n", "", "no min_pulse_width_low"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    text = library_text()
    assert old in text
    path = write(tmp_path, "garbled.lib", text.replace(old, new))
    with pytest.raises(BenchError, match=message):
        benches.pulse_value(benches.cell_group(benches.read_library(path), "isb_dor8_fl_1"))


def test_legs_with_different_setups_fail(tmp_path):
    text = library_text().replace('values ("0.195")', 'values ("0.2")', 1)
    library = benches.read_library(write(tmp_path, "uneven.lib", text))
    with pytest.raises(BenchError, match="different setups"):
        benches.setup_value(benches.cell_group(library, "isb_dor8_ss_1"))


def test_setup_table_is_refused(tmp_path):
    text = library_text().replace('fall_constraint (scalar) { values ("0.195"); }',
                                  'fall_constraint (setup_3) { values ("0.1, 0.2, 0.3"); }')
    library = benches.read_library(write(tmp_path, "table.lib", text))
    with pytest.raises(BenchError, match="not a scalar"):
        benches.setup_value(benches.cell_group(library, "isb_dor8_ss_1"))


# sidecar

def test_sidecar_sections():
    setup = benches.read_sidecar(SIDECAR, "isb_dor8_ss_1", "setup")
    assert benches.sidecar_positive(setup, "data_slew", "case") == pytest.approx(2.5074e-9)
    assert benches.read_sidecar(SIDECAR, "isb_dor8_fl_1", "pulse")["legs"] == ["A6"]


def test_sidecar_without_the_section_fails():
    with pytest.raises(BenchError, match="no setup for isb_dor8_fl_1"):
        benches.read_sidecar(SIDECAR, "isb_dor8_fl_1", "setup")


def test_missing_sidecar_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        benches.read_sidecar(tmp_path / "absent.json", "isb_dor8_ss_1", "setup")


@pytest.mark.parametrize("text", ["", "{", '{"isb_dor8_ss_1": ', "[1, 2]", '{"isb_dor8_ss_1": 3}'])
def test_garbled_sidecar_fails(tmp_path, text):
    with pytest.raises(BenchError, match="does not parse|no cell"):
        benches.read_sidecar(write(tmp_path, "garbled.json", text), "isb_dor8_ss_1", "setup")


@pytest.mark.parametrize("value", ["1e-15", None, True, float("nan"), [1e-15]])
def test_sidecar_number_must_be_a_number(value):
    with pytest.raises(BenchError, match="not a number"):
        benches.sidecar_number({"load": value}, "load", "case")


def test_sidecar_load_must_be_positive():
    with pytest.raises(BenchError, match="load is 0"):
        benches.sidecar_positive({"load": 0}, "load", "case")


def test_liberty_and_sidecar_must_agree():
    benches.check_agrees(0.195223e-9, 1.9522325206732905e-10, "setup")
    with pytest.raises(BenchError, match="in the sidecar"):
        benches.check_agrees(0.195e-9, 0.196e-9, "setup")


# ngspice output

def test_figures_read_measures():
    assert benches.figures(OUTPUT, ["dyn_least", "dyn_start"]) == {"dyn_least": 1.080884, "dyn_start": 1.199998}


def test_missing_measure_fails():
    with pytest.raises(BenchError, match="missing.*z_probe"):
        benches.figures(OUTPUT, ["dyn_least", "z_probe"])


def test_failed_measure_fails():
    output = OUTPUT + "Error: measure  dyn_start  find(AT) : out of interval\n"
    with pytest.raises(BenchError, match="out of interval"):
        benches.figures(output, ["dyn_least"])


def test_measure_printed_twice_fails():
    with pytest.raises(BenchError, match="more than once"):
        benches.figures(OUTPUT + "dyn_least = 1.1\n", ["dyn_least"])


def test_measure_that_is_no_number_fails():
    with pytest.raises(BenchError, match="missing"):
        benches.figures("dyn_least = nan\n", ["dyn_least"])


# decks

def test_parameters_replaced_on_param_lines_only():
    deck = "title\n.param tclk=5n setup=195p\n.param tdata={tclk-setup}\nvclk clk 0 pwl(0 0 {tclk} 1)\n"
    text = benches.with_parameters(deck, {"tclk": 2e-9, "setup": -1e-11})
    assert ".param tclk=2e-09 setup=-1e-11\n" in text
    assert ".param tdata={tclk-setup}\n" in text
    assert "pwl(0 0 {tclk} 1)" in text


def test_parameter_missing_from_the_deck_fails():
    with pytest.raises(BenchError, match="no parameter width"):
        benches.with_parameters("title\n.param tclk=5n\n", {"tclk": 1e-9, "width": 1e-9})


def test_parameter_defined_twice_fails():
    with pytest.raises(BenchError, match="more than once"):
        benches.with_parameters("title\n.param tclk=5n\n.param tclk=4n\n", {"tclk": 1e-9})


def test_decks_take_every_stimulus_parameter():
    setup = benches.setup_stimulus(190 * PS, 195 * PS, 2.5074e-9, 18.6e-12, 1e-15)
    benches.with_parameters(benches.DECKS["setup"].read_text(), setup)
    for style, skew in (("fl", None), ("ss", 195 * PS)):
        pulse = benches.pulse_stimulus(style, ["A3"], 2.9e-9, 2.5074e-9, 3e-13, skew)
        benches.with_parameters(benches.DECKS["pulse"].read_text(), pulse)


@pytest.mark.parametrize("setup", [-300 * PS, 0.0, 195 * PS])
def test_setup_edges_start_after_time_zero(setup):
    values = benches.setup_stimulus(benches.short_of(setup), setup, 2.5074e-9, 18.6e-12, 1e-15)
    clock_ramp, data_ramp = values["clockslew"] / 0.6, values["dataslew"] / 0.6
    data = values["tclk"] - values["setup"]
    assert values["tclk"] - clock_ramp / 2 >= benches.LEAD
    assert data - data_ramp / 2 >= benches.LEAD - 1e-18


def test_footless_leg_is_off_before_clk_falls():
    values = benches.pulse_stimulus("fl", ["A6"], 2.6e-9, 2.5074e-9, 3e-13)
    clock_start = values["tfall"] - values["clockslew"] / 0.6 / 2
    assert values["tlegoff"] + values["fastslew"] / 0.6 / 2 < clock_start
    assert [values[f"on{index}"] for index in range(8)] == [0, 0, 0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("setup, lead", [(195 * PS, 195 * PS), (-50 * PS, 0.0)])
def test_stack_scheme_leg_falls_at_the_clk_rise_less_a_positive_setup(setup, lead):
    values = benches.pulse_stimulus("ss", ["A0"], 2.9e-9, 2.5074e-9, 3e-13, setup)
    assert values["tfall"] + values["width"] - values["tlegoff"] == pytest.approx(lead, abs=1e-18)
    assert values["on0"] == 1


# netlist and corner

def test_netlist_ports_must_be_the_decks(tmp_path):
    ports = " ".join(benches.PORTS)
    benches.check_netlist(write(tmp_path, "good.spice", f".subckt isb_dor8_ss_1 {ports}\n.ends\n"), "isb_dor8_ss_1")
    swapped = ports.replace("A0 A1", "A1 A0")
    with pytest.raises(BenchError, match="ports"):
        benches.check_netlist(write(tmp_path, "swapped.spice", f".subckt isb_dor8_ss_1 {swapped}\n"), "isb_dor8_ss_1")
    with pytest.raises(BenchError, match="no subcircuit"):
        benches.check_netlist(tmp_path / "good.spice", "isb_dor8_fl_1")


def environment(tmp_path, **changes):
    header = write(tmp_path, "header.spice", ".param vdd=1.2\n")
    netlist = write(tmp_path, "cells.spice", "* cells\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_corner_from_signoff_variables(tmp_path):
    found = benches.corner_from(environment(tmp_path))
    assert (found.name, found.vdd, found.temperature) == ("tt", 1.2, 25)
    assert benches.library_path(found).name == "isobleed_typ_1p20V_25C.lib"


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER not set"),
    ({"SIGNOFF_CORNER": "ff"}, "no Liberty file"),
    ({"SIGNOFF_VDD": "1.2V"}, "not a number"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "missing"),
])
def test_corner_without_its_files_fails(tmp_path, changes, message):
    with pytest.raises(BenchError, match=message):
        benches.corner_from(environment(tmp_path, **changes))


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in benches.VARIABLES:
        monkeypatch.delenv(name, raising=False)
    assert benches.main(["setup", "isb_dor8_ss_1"]) == 1
    assert "not set" in capsys.readouterr().err
    assert benches.main(["hold", "isb_dor8_ss_1"]) == 1
    assert benches.main(["window", "isb_dor8_ss_1"]) == 1
    assert benches.main(["nobench", "isb_dor8_ss_1"]) == 2


def test_unknown_style_fails(tmp_path):
    write(tmp_path, "isb_or2_1.toml", 'name = "isb_or2_1"\nstyle = "static"\n')
    with pytest.raises(BenchError, match="style 'static'"):
        benches.cell_style("isb_or2_1", tmp_path)
    assert benches.cell_style("isb_dor8_ss_1") == "ss"
