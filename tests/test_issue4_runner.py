import sys
from pathlib import Path

import pytest

# the runner of the case decks lives beside them
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from issue4_run import (CaseError, evaluate, figures, parse_arguments, probe_netlist,
                        records)
from isobleed import ROOT
from isobleed.circuit import read_record


def test_figures_keep_results_and_drop_steps():
    text = "\n".join([
        "m_dyn               =  1.09e+00",
        "dyn_min_fast        =  1.081523e+00 at=  2.062276e-09",
        "clk_low_min_ps = 150.36",
        "lo 1E-12 hi 1.2E-10",
        "clk_low_min_ps = 151",
    ])
    assert figures(text) == {"dyn_min_fast": 1.081523, "clk_low_min_ps": 151.0}


def test_figures_ignore_empty_and_garbled_values():
    assert figures("clk_low_min_ps = \nsetup_ps = abc\nz = -") == {}


def test_evaluate_passes_a_clean_run():
    assert evaluate("deck", "bracket_ok = 1\nsetup_ps = -45.5\n", 0) == {
        "bracket_ok": 1.0, "setup_ps": -45.5}


@pytest.mark.parametrize("output, returncode", [
    ("setup_ps = 1\n", 1),
    ("Error: &m_mid: no such variable.\nsetup_ps = 1\n", 0),
    ("meas tran m_next find v(z) at=x failed!\nsetup_ps = 1\n", 0),
    ("Reset re-loads circuit\n", 0),
    ("", 0),
    ("bracket_ok = 0\nsetup_ps = 1\n", 0),
    ("bracket_ok = 0.999\nsetup_ps = 1\n", 0),
])
def test_evaluate_fails(output, returncode):
    with pytest.raises(CaseError):
        evaluate("deck", output, returncode)


def test_probe_netlist_brings_out_internal_nets():
    record = read_record(ROOT / "cells/isb_dor8_ss_1.toml")
    first = probe_netlist(record).splitlines()[0]
    assert first.startswith(".SUBCKT isb_dor8_ss_1_nodes A0 ")
    assert first.endswith(" VSS DYN FOOT STK")


def test_sizes_change_only_the_cells_that_have_the_device():
    fl, ss = records({"MN": 0.8, "MK": 0.6})
    assert "MN" not in fl["devices"]
    assert ss["devices"]["MN"]["w"] == 0.8
    assert fl["devices"]["MK"]["w"] == ss["devices"]["MK"]["w"] == 0.6


def test_unknown_device_fails():
    with pytest.raises(CaseError):
        records({"MX0A": 1.0})


@pytest.mark.parametrize("words", [
    ["--size"], ["--size", "MK"], ["--size", "MK=wide"], ["--size", "MK=0"],
    ["--sise", "MK=0.6"],
])
def test_bad_arguments_fail(words):
    with pytest.raises(CaseError):
        parse_arguments(words)


def test_arguments():
    sizes, decks = parse_arguments(["--size", "MK=0.6", "a.sp", "b.sp"])
    assert sizes == {"MK": 0.6}
    assert [d.name for d in decks] == ["a.sp", "b.sp"]
