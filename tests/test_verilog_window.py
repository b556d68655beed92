import re
import subprocess

import pytest

from isobleed import ROOT
from isobleed.circuit import read_record
from isobleed.verilog import model, read_library

CASES = ROOT / "tests" / "cases"
LIBRARY = CASES / "verilog_sequential.lib"

# A0 of the case library: setup 150 ps for a rise, window end 30 ps for a rise and -20 ps for a fall
SETUP_RISE_PS, END_RISE_PS = 150, 30

# Z at each sample of the window bench where nothing is reported
QUIET = {"3800": "0", "5000": "0", "7800": "0", "9000": "0", "11800": "0", "13000": "0"}
# B0 is high from 1 ns, so the first two evaluations see bit 0 mismatched
SIDE = QUIET | {"3800": "1", "7800": "1"}


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("window")
    library = read_library(LIBRARY)
    written = {}
    for name, path in (("isb_dcmp4_ss_1", ROOT / "cells" / "isb_dcmp4_ss_1.toml"),
                       ("isb_dlat_1", CASES / "verilog_isb_dlat_1.toml")):
        written[name] = folder / f"{name}.v"
        written[name].write_text(model(read_record(path), library, "test", LIBRARY.name))
    return written


def simulate(models, tmp_path, name, bench, *plusargs, specify=False):
    binary = tmp_path / "bench.vvp"
    options = ["-gspecify"] if specify else []
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary), str(models[name]),
                               str(CASES / bench)], capture_output=True, text=True, timeout=30)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=30)
    assert run.returncode == 0 and "FAIL" not in run.stdout, run.stdout + run.stderr
    samples = dict(re.findall(r"^SAMPLE (\d+) ([01xz])$", run.stdout, re.M))
    errors = re.findall(r"^ERROR: .*$", run.stdout, re.M)
    return samples, errors


def window(models, tmp_path, case, offset=None, specify=False):
    plusargs = [f"+case={case}"] + ([f"+offset={offset}"] if offset is not None else [])
    return simulate(models, tmp_path, "isb_dcmp4_ss_1", "verilog_window_bench.v", *plusargs, specify=specify)


# compare partition

@pytest.mark.parametrize("specify", [False, True])
def test_edges_while_clk_high_are_reported_and_give_x(models, tmp_path, specify):
    samples, errors = window(models, tmp_path, "high", specify=specify)
    assert errors == [
        "ERROR: verilog_window_bench.dut.window_A0: A0 rose at 3000 while CLK is high; Z is unknown until CLK falls",
        "ERROR: verilog_window_bench.dut.window_B0: B0 rose at 3000 while CLK is high; Z is unknown until CLK falls",
    ]
    assert samples == QUIET | {"3800": "x"}


@pytest.mark.parametrize("specify", [False, True])
def test_edges_while_clk_low_give_neither(models, tmp_path, specify):
    # A0 and B0 rise together in precharge, then B0 falls in the next one and the third evaluation misses
    samples, errors = window(models, tmp_path, "low", specify=specify)
    assert errors == []
    assert samples == QUIET | {"11800": "1"}


def test_mismatch_sets_z_and_match_holds_it_low(models, tmp_path):
    samples, errors = window(models, tmp_path, "mismatch")
    assert errors == [] and samples == QUIET | {"3800": "1", "7800": "1", "11800": "1"}
    samples, errors = window(models, tmp_path, "match")
    assert errors == [] and samples == QUIET


@pytest.mark.parametrize("specify", [False, True])
def test_edge_just_inside_the_window_end(models, tmp_path, specify):
    samples, errors = window(models, tmp_path, "late", END_RISE_PS - 1, specify=specify)
    assert errors == ["ERROR: verilog_window_bench.dut.window_A0: A0 rose at 8029, inside its window end after "
                      "CLK fell at 8000; Z is unknown until CLK falls again"]
    # unknown through the rest of the precharge and the evaluation after it
    assert samples == SIDE | {"9000": "x", "11800": "x"}


@pytest.mark.parametrize("offset", [END_RISE_PS, 0])
def test_edge_at_the_window_end_or_with_the_clk_fall(models, tmp_path, offset):
    # an edge in the time step of the CLK fall stands for a zero-delay falling-edge launch
    samples, errors = window(models, tmp_path, "late", offset)
    assert errors == [] and samples == SIDE


def test_negative_window_end_reports_no_edge_after_the_fall(models, tmp_path):
    samples, errors = window(models, tmp_path, "late_fall", 1)
    assert errors == []
    assert samples == QUIET | {"3800": "1", "7800": "1"}


def test_edge_just_inside_the_setup(models, tmp_path):
    samples, errors = window(models, tmp_path, "early", SETUP_RISE_PS - 1)
    assert errors == ["ERROR: verilog_window_bench.dut.window_A0: A0 rose at 9851, inside its setup before CLK "
                      "rose at 10000; Z is unknown until CLK falls"]
    assert samples == SIDE | {"11800": "x"}


def test_edge_at_the_setup(models, tmp_path):
    samples, errors = window(models, tmp_path, "early", SETUP_RISE_PS)
    assert errors == [] and samples == SIDE


def test_bench_without_a_case_fails(models, tmp_path):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(models["isb_dcmp4_ss_1"]),
                    str(CASES / "verilog_window_bench.v")], check=True, capture_output=True, timeout=30)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=30)
    assert "FAIL: no +case=" in run.stdout


# latch

# Q 100 ps and 500 ps after each edge; the case library's delays (D to Q 147 ps rising and 162 ps falling,
# CLK to Q 201 ps falling) lie between the two
OPEN_AND_HELD = {"1500": "0", "2100": "1", "2500": "1", "4100": "0", "4500": "0", "5100": "1", "5500": "1",
                 "6500": "1", "7500": "1", "8500": "1", "9500": "1", "10100": "0", "10500": "0", "11500": "0",
                 "12500": "0"}


@pytest.mark.parametrize("specify", [False, True])
def test_latch_is_transparent_while_clk_is_high_and_holds_while_low(models, tmp_path, specify):
    samples, errors = simulate(models, tmp_path, "isb_dlat_1", "verilog_latch_bench.v", specify=specify)
    assert errors == []
    late = {"2100": "0", "4100": "1", "5100": "0", "10100": "1"} if specify else {}
    assert samples == OPEN_AND_HELD | late
