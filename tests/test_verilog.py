import copy
import re
import subprocess
import sys

import pytest

from isobleed import ROOT
from isobleed.circuit import read_record
from isobleed.verilog import VerilogError, interpolate, main, model, number, read_library

CASES = ROOT / "tests" / "cases"
LIBRARY = CASES / "verilog_or8.lib"
GARBLED = CASES / "verilog_garbled.lib"
CELLS = ["isb_dor8_fl_1", "isb_dor8_ss_1"]

SLEWS = [0.0186, 0.0966, 0.3294, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.0648, 0.18, 0.3]


def surface(slew, load):
    # bilinear in slew and load, so interpolation must give it back exactly anywhere inside the grid
    return 0.04 + 0.21 * slew + 5.2 * load + 3.1 * slew * load


GRID = [[surface(slew, load) for load in LOADS] for slew in SLEWS]


def record(name):
    return read_record(ROOT / "cells" / f"{name}.toml")


@pytest.fixture(scope="module")
def parsed():
    return read_library(LIBRARY)


@pytest.fixture
def library(parsed):
    return copy.deepcopy(parsed)


def cell_group(library, name):
    return next(group for group in library.get_groups("cell") if group.args == [name])


def pin_group(cell, name):
    return next(group for group in cell.get_groups("pin") if group.args == [name])


def timing_group(pin, related, timing_type):
    return next(group for group in pin.get_groups("timing")
                if str(group["related_pin"]).strip('"') == related and group["timing_type"] == timing_type)


def build(library, name):
    return model(record(name), library, "test", LIBRARY.name)


def paths(text):
    found = {}
    for edge, pin, value in re.findall(r"\((posedge|negedge) (\w+) => \(Z \+: 1'b[01]\)\) = \(([-\d.]+),", text):
        found[f"{edge} {pin}"] = float(value)
    return found


# interpolation

@pytest.mark.parametrize("i, j", [(0, 0), (1, 3), (4, 4), (2, 0)])
def test_interpolate_at_grid_point(i, j):
    assert interpolate(SLEWS, LOADS, GRID, SLEWS[i], LOADS[j]) == GRID[i][j]


@pytest.mark.parametrize("slew, load", [(0.05, 0.005), (0.2, 0.1), (1.9, 0.25), (0.0966, 0.04)])
def test_interpolate_between_points(slew, load):
    assert interpolate(SLEWS, LOADS, GRID, slew, load) == pytest.approx(surface(slew, load), abs=1e-12)


@pytest.mark.parametrize("slew, load, held", [
    (SLEWS[0] - 0.001, 0.005, (SLEWS[0], 0.005)),
    (SLEWS[-1] + 0.001, 0.005, (SLEWS[-1], 0.005)),
    (0.05, LOADS[0] - 0.0001, (0.05, LOADS[0])),
    (0.05, LOADS[-1] + 0.001, (0.05, LOADS[-1])),
])
def test_interpolate_clamps_past_each_end(slew, load, held):
    value = interpolate(SLEWS, LOADS, GRID, slew, load)
    assert value == pytest.approx(surface(*held), abs=1e-12)
    assert value != pytest.approx(surface(slew, load), abs=1e-9)


def test_interpolate_single_point_and_single_row():
    assert interpolate([0.0], [0.0], [[0.15]], 0.05, 0.005) == 0.15
    column = [[row[0]] for row in GRID]
    assert interpolate(SLEWS, [0.0], column, 0.2, 0.005) == pytest.approx(surface(0.2, LOADS[0]), abs=1e-12)


@pytest.mark.parametrize("value", [0.102144, 0.0779554, -0.0213, 1.0, 0.0005, 2.5074])
def test_number_reads_back_to_the_picosecond(value):
    text = number(value)
    assert abs(float(text) - value) < 1e-6
    assert round(float(text) * 1000) == round(value * 1000)
    assert re.fullmatch(r"-?\d+\.\d+", text)


# models from the case library

def test_delays_are_the_tables_at_the_point(library):
    text = build(library, "isb_dor8_ss_1")
    t = (0.05 - 0.0186) / (0.0966 - 0.0186)
    u = (0.005 - 0.001) / (0.0234 - 0.001)
    low = 0.0728 * (1 - u) + 0.1936 * u
    high = 0.0910 * (1 - u) + 0.2180 * u
    assert paths(text)["posedge A0"] == pytest.approx(low * (1 - t) + high * t, abs=1e-6)


def test_arcs_follow_the_liberty(library):
    footless = build(library, "isb_dor8_fl_1")
    stack = build(library, "isb_dor8_ss_1")
    inputs = [f"posedge A{i}" for i in range(8)]
    assert sorted(paths(footless)) == sorted(inputs + ["negedge CLK"])
    assert sorted(paths(stack)) == sorted(inputs + ["negedge CLK", "posedge CLK"])
    assert "$setup" not in footless
    assert len(re.findall(r"\$setup\(negedge A\d, posedge CLK, ", stack)) == 8


def test_negative_setup_kept(library):
    text = build(library, "isb_dor8_ss_1")
    assert "$setup(negedge A0, posedge CLK, -0.0213);" in text
    assert "$setup(negedge A7, posedge CLK, 0.0035);" in text


# refusals

def test_missing_liberty_refused(tmp_path, capsys):
    assert main(["--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path), "isb_dor8_fl_1"]) == 1
    assert "none.lib is missing" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_garbled_liberty_refused(tmp_path, capsys):
    assert main(["--lib", str(GARBLED), "--out", str(tmp_path), "isb_dor8_fl_1"]) == 1
    assert "does not parse" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_cell_not_in_liberty_refused(library):
    library.groups = [group for group in library.groups if group.args != ["isb_dor8_ss_1"]]
    with pytest.raises(VerilogError, match="isb_dor8_ss_1: not in the Liberty file"):
        build(library, "isb_dor8_ss_1")


def test_cell_missing_from_liberty_refused_and_nothing_written(tmp_path, capsys):
    assert main(["--lib", str(LIBRARY), "--out", str(tmp_path), "isb_dor8_fl_1", "isb_dcmp4_ss_1"]) == 1
    assert "isb_dcmp4_ss_1: not in the Liberty file" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("pin, related, timing_type, table, message", [
    ("Z", "A3", "combinational", "cell_rise", "related_pin A3, combinational: 0 cell_rise tables"),
    ("Z", "CLK", "falling_edge", "cell_fall", "related_pin CLK, falling_edge: 0 cell_fall tables"),
    ("Z", "CLK", "rising_edge", "cell_rise", "related_pin CLK, rising_edge: 0 cell_rise tables"),
    ("A5", "CLK", "setup_rising", "fall_constraint", "pin A5, related_pin CLK, setup_rising: 0 fall_constraint"),
])
def test_missing_table_refused(library, pin, related, timing_type, table, message):
    group = timing_group(pin_group(cell_group(library, "isb_dor8_ss_1"), pin), related, timing_type)
    group.groups = [g for g in group.groups if g.group_name != table]
    with pytest.raises(VerilogError, match=re.escape(message)):
        build(library, "isb_dor8_ss_1")


def test_missing_timing_group_refused(library):
    output = pin_group(cell_group(library, "isb_dor8_fl_1"), "Z")
    output.groups.remove(timing_group(output, "CLK", "falling_edge"))
    with pytest.raises(VerilogError, match="related_pin CLK, falling_edge: no such timing group"):
        build(library, "isb_dor8_fl_1")


def test_pin_mismatch_refused(library):
    pin_group(cell_group(library, "isb_dor8_fl_1"), "A7").args = ["A8"]
    with pytest.raises(VerilogError, match=r"disagree on the pins \(not in the Liberty: \['A7'\], "
                                           r"not in the record: \['A8'\]\)"):
        build(library, "isb_dor8_fl_1")


def test_pin_direction_mismatch_refused(library):
    pin_group(cell_group(library, "isb_dor8_fl_1"), "Z")["direction"] = "input"
    with pytest.raises(VerilogError, match="pin Z has direction input, not output"):
        build(library, "isb_dor8_fl_1")


# iverilog and yosys on the written models

@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    result = subprocess.run([sys.executable, "-m", "isobleed.verilog", "--lib", str(LIBRARY), "--out", str(folder),
                             *CELLS], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: folder / f"{name}.v" for name in CELLS}


def test_first_line_names_the_command(models):
    first = models["isb_dor8_ss_1"].read_text().splitlines()[0]
    assert first == (f"// generated by isobleed.verilog: python3 -m isobleed.verilog --lib {LIBRARY} "
                     f"--out {models['isb_dor8_ss_1'].parent} isb_dor8_ss_1")


def bench(name, text, flip=None):
    """Testbench in ps, in which the check named by flip expects the wrong value."""
    delay = {arc: round(value * 1000) for arc, value in paths(text).items()}
    a3, clear = delay["posedge A3"], delay["negedge CLK"]
    events = [
        (0, "CLK = 1'b0; A = 8'b0;"),
        (1000, ("precharge clears Z", 0)),
        (2000, "CLK = 1'b1;"),
        (3000, "A[3] = 1'b1;"),
        (3000 + a3 - 1, ("Z low just before the A3 delay", 0)),
        (3000 + a3 + 1, ("Z high just after the A3 delay", 1)),
        (4000, "A[3] = 1'b0;"),
        (5000, ("A3 falling in evaluation leaves Z high", 1)),
        (6000, "CLK = 1'b0;"),
        (6000 + clear - 1, ("Z high just before the clear delay", 1)),
        (6000 + clear + 1, ("precharge clears Z again", 0)),
    ]
    if "posedge CLK" in delay:
        rise = delay["posedge CLK"]
        events += [
            (7000, "A[5] = 1'b1;"),
            (7500, ("an input high in precharge leaves Z low", 0)),
            (8000, "CLK = 1'b1;"),
            (8000 + rise - 1, ("Z low just before the CLK delay", 0)),
            (8000 + rise + 1, ("Z high just after the CLK delay", 1)),
        ]
    lines = ["`timescale 1ps/1ps", "module bench;", "  reg CLK;", "  reg [7:0] A;", "  wire Z;",
             "  integer errors = 0;", "",
             f"  {name} dut (A[0], A[1], A[2], A[3], A[4], A[5], A[6], A[7], CLK, Z);", "",
             "  initial begin"]
    now = 0
    for time, event in sorted(events, key=lambda item: item[0]):
        if time > now:
            lines.append(f"    #{time - now};")
        now = time
        if isinstance(event, str):
            lines.append(f"    {event}")
            continue
        label, expected = event
        if label == flip:
            expected = 1 - expected
        lines.append(f"    if (Z !== 1'b{expected}) begin")
        lines.append(f'      $display("FAIL at %0t ps: {label}: Z is %b, not {expected}", $time, Z);')
        lines.append("      errors = errors + 1;")
        lines.append("    end")
    lines += ["    if (errors == 0) $display(\"PASS\");", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(model_path, name, folder, flip=None):
    tb = folder / f"bench_{name}.v"
    tb.write_text(bench(name, model_path.read_text(), flip))
    binary = folder / f"bench_{name}.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(model_path), str(tb)],
                              capture_output=True, text=True, timeout=30)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=30)
    return run.stdout


@pytest.mark.parametrize("name", CELLS)
def test_iverilog_bench_passes(models, tmp_path, name):
    out = simulate(models[name], name, tmp_path)
    assert "PASS" in out and "FAIL" not in out, out


@pytest.mark.parametrize("name, flip", [
    ("isb_dor8_fl_1", "Z low just before the A3 delay"),
    ("isb_dor8_fl_1", "A3 falling in evaluation leaves Z high"),
    ("isb_dor8_ss_1", "Z high just after the A3 delay"),
    ("isb_dor8_ss_1", "Z low just before the CLK delay"),
    ("isb_dor8_ss_1", "precharge clears Z again"),
])
def test_iverilog_bench_with_a_wrong_expectation_fails(models, tmp_path, name, flip):
    out = simulate(models[name], name, tmp_path, flip=flip)
    assert "PASS" not in out
    assert "FAIL" in out and flip in out, out


@pytest.mark.parametrize("option", ["", "-specify"])
@pytest.mark.parametrize("name", CELLS)
def test_yosys_reads_model(models, name, option):
    command = " ".join(part for part in ("read_verilog", option, str(models[name])) if part)
    result = subprocess.run(["yosys", "-q", "-p", command],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout + result.stderr
