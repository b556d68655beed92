import os
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from isobleed import ROOT, benches
from isobleed import characterise as ch
from isobleed import crosscheck
from isobleed.ngspice import CORNERS, SimulationError, check, corner_text
from isobleed.session import Session
from isobleed.verilog import interpolate

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "review_record_isb_dor8_ss_1.spice"
LIBRARIES = {"tt": ROOT / "lib" / "isobleed_typ_1p20V_25C.lib", "ss": ROOT / "lib" / "isobleed_slow_1p08V_125C.lib"}
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / ch.KIT_LIB.format("typ_1p20V_25C")
LEGS = [f"A{index}" for index in range(8)]


# helpers

def need(condition, message):
    # a missing tool or input must fail the run, not count as the expected failure
    if not condition:
        raise RuntimeError(message)


def library(corner):
    return parse_liberty(LIBRARIES[corner].read_text())


def cell_group(corner, name):
    return [group for group in library(corner).get_groups("cell") if str(group.args[0]).strip('"') == name][0]


def pin_group(cell, name):
    return [group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == name][0]


def stated_setup(corner):
    return benches.setup_value(benches.cell_group(benches.read_library(LIBRARIES[corner]), "isb_dor8_ss_1"))


def bench_corner(tmp_path, name):
    settings = CORNERS[name]
    header = tmp_path / "header.spice"
    header.write_text(corner_text(name))
    return benches.Corner(name, settings.supply, settings.temperature, tmp_path, header, NETLIST)


def sta(script):
    need(shutil.which("sta"), "OpenSTA (sta) is not on the PATH")
    environment = dict(os.environ, KIT_LIB=str(KIT_LIB), LIBRARY=str(LIBRARIES["tt"]), CASES=str(CASES))
    result = subprocess.run(["sta", "-no_init", "-exit", str(CASES / script)], capture_output=True, text=True,
                            env=environment, cwd=CASES)
    need(result.returncode == 0, result.stdout + result.stderr)
    return result.stdout


# the setup between index slews

def test_setup_holds_between_index_slews(tmp_path):
    corner = bench_corner(tmp_path, "ss")
    stated = stated_setup("ss")
    values = benches.setup_stimulus(stated, stated, 120e-12, 2.5074e-9, 1e-15)
    found = benches.simulate(benches.DECKS["setup"], values, corner, "isb_dor8_ss_1", "setup_120ps",
                             ["dyn_least", "dyn_start"])
    assert min(found.values()) >= 0.9 * corner.vdd, f"DYN {min(found.values()):.4f} V at a setup of {stated * 1e12:.2f} ps"


# data slews past the tables

@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", ["isb_dor8_fl_1", "isb_dor8_ss_1"])
def test_leg_inputs_carry_a_slew_limit(corner, name):
    default = library(corner).get("default_max_transition")
    cell = cell_group(corner, name)
    for leg in LEGS:
        limit = pin_group(cell, leg).get("max_transition", default)
        assert limit is not None and float(limit) <= 2.5074, f"{name}/{leg} has no slew limit at {corner}"


# the precharge arc in OpenSTA

def test_latch_hold_is_timed_through_the_precharge():
    output = sta("review_record_capture.tcl")
    assert "v final/Z" in output, output


# the CLK to Z rise arc under its when

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="with A1 and A2 tied high OpenSTA keeps the rising_edge arc for several legs, but reports "
                   "the CLK to Z fall arc as disabled by constant, although CLK low still clears Z")
def test_clock_rise_arc_with_two_legs_tied_high():
    output = sta("review_record_when.tcl")
    need("CLK -> Z" in output, output)
    assert "Disabled by constant" not in output, output


# a leg that falls just after the CLK rise

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="A0 high through the precharge and falling 150 ps after the CLK rise leaves Z low at tt "
                   "(about 180 ps are needed, 270 ps at ss), where the statetable and the Verilog model set Z; the "
                   "Liberty has no hold to the CLK rise, so OpenSTA finds no min path to the leg")
def test_cell_sets_z_when_a0_falls_after_the_clk_rise(tmp_path):
    corner = bench_corner(tmp_path, "tt")
    found = benches.simulate(CASES / "review_record_hold.sp", {"after": 150e-12}, corner, "isb_dor8_ss_1", "hold",
                             ["z_end", "z_peak", "dyn_least"])
    cell_high = found["z_end"] >= 0.9 * corner.vdd

    need(shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on the PATH")
    program = tmp_path / "hold.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(program), str(CASES / "review_record_hold_tb.v"),
                    str(ROOT / "verilog" / "isb_dor8_ss_1.v")], check=True, capture_output=True)
    printed = subprocess.run(["vvp", str(program)], check=True, capture_output=True, text=True).stdout
    need("z_end=" in printed, printed)
    model_high = "z_end=1" in printed

    assert cell_high == model_high, f"cell Z {found['z_end']:.3f} V (DYN down to {found['dyn_least']:.3f} V), model {printed.strip()}"


def test_leg_input_has_a_hold_check():
    output = sta("review_record_holdcheck.tcl")
    assert "No paths found" not in output, output


# an aborted transient, whose min measure over the missing window reads 0 with no error

def test_check_refuses_an_aborted_transient():
    output = (CASES / "review_record_aborted.txt").read_text()
    with pytest.raises(crosscheck.CheckError):
        crosscheck.check_output(output, 0)
    with pytest.raises(SimulationError):
        check(output, 0)


# the first interval of a table

def test_a0_table_between_the_first_index_points(tmp_path):
    corner, slew, load = "ss", 25e-12, 6e-15
    cell = ch.domino_cell("isb_dor8_ss_1", NETLIST.resolve())
    point = ch.data_rise(cell, corner, "A0", slew, load)
    with Session(tmp_path / "a0", ch.deck(cell, corner, point)) as session:
        figures = session.point(ch.parameters(point), ch.analysis(point), point.measures)
    simulated = figures["t_mid"] - figures["t_in"]

    output = pin_group(cell_group(corner, "isb_dor8_ss_1"), "Z")
    timing = [group for group in output.get_groups("timing") if str(group["related_pin"]).strip('"') == "A0"][0]
    table = timing.get_groups("cell_rise")[0]
    index_1 = [float(value) for value in table.get_array("index_1").flatten()]
    index_2 = [float(value) for value in table.get_array("index_2").flatten()]
    listed = interpolate(index_1, index_2, table.get_array("values").tolist(), slew * 1e9, load * 1e12) * 1e-9

    error = abs(listed - simulated)
    assert error <= max(0.05 * simulated, 2e-12), f"table {listed * 1e12:.1f} ps, ngspice {simulated * 1e12:.1f} ps"


# the figures of the characterisation page

def test_make_kitref_extracts_the_static_or8():
    need(shutil.which("make"), "make is not on the PATH")
    result = subprocess.run(["make", "-n", "-B", "kitref"], cwd=ROOT, capture_output=True, text=True)
    need(result.returncode == 0, result.stderr)
    extract = [line for line in result.stdout.splitlines() if "signoff extract" in line]
    need(extract, result.stdout)
    for name in ("sg13g2_nor4_1", "sg13g2_nand2_1"):
        assert any(name in line for line in extract), f"no make target extracts {name}"


# the kit reference between index points

@pytest.mark.parametrize("pin", ["A", "B", "C", "D"])
def test_kit_reference_fall_slew_inside_the_first_load_interval(tmp_path, pin):
    corner, slew, load = "tt", 18.6e-12, 6e-15
    built = ROOT / "build" / "kitref" / "kitref_typ_1p20V_25C.lib"
    need(built.is_file(), "run make kitref")
    library = parse_liberty(built.read_text())
    kit = ch.kit_library([corner], ["sg13g2_or4_1"])
    cell = ch.kit_cell("sg13g2_or4_1", (CASES / "review_record_sg13g2_or4_1.spice").resolve(), kit)
    side = {name: 0 for name in cell.inputs if name != pin}
    point = ch.through(cell, corner, pin, side, slew, load)
    with Session(tmp_path / pin, ch.deck(cell, corner, point)) as session:
        figures = session.point(ch.parameters(point), ch.analysis(point), point.measures)
    table = ch.Table(cell, corner, pin, "through", pin, side, [slew], [load])
    simulated = ch.edges(table, (slew, load), figures)["fall"]["slew"]

    output = pin_group(library.get_groups("cell")[0], "X")
    timing = [group for group in output.get_groups("timing") if str(group["related_pin"]).strip('"') == pin][0]
    group = timing.get_groups("fall_transition")[0]
    index_1 = [float(value) for value in group.get_array("index_1").flatten()]
    index_2 = [float(value) for value in group.get_array("index_2").flatten()]
    listed = interpolate(index_1, index_2, group.get_array("values").tolist(), slew * 1e9, load * 1e12) * 1e-9

    error = abs(listed - simulated)
    assert error <= max(0.05 * simulated, 2e-12), f"table {listed * 1e12:.1f} ps, ngspice {simulated * 1e12:.1f} ps"


# OpenSTA and the CLK low pulse

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the plan and plan:rule:tag8_clkd_pulse say OpenSTA skips the low pulse of a statetable, "
                   "but the rising_edge arc makes isb_dor8_ss_1 a register, so its 2.93 ns is checked (a 1 ns low "
                   "pulse is a violation) while the 2.61 ns of isb_dor8_fl_1 is never checked")
def test_opensta_checks_both_domino_clock_pulses_alike():
    output = sta("review_record_pulse.tcl")
    checked = {name for name in ("stack/CLK", "footless/CLK") if f"Pin: {name}" in output}
    assert checked in (set(), {"stack/CLK", "footless/CLK"}), f"OpenSTA checks the low pulse of {sorted(checked)} only"
