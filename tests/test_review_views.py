import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from isobleed import ROOT
from isobleed import latch_hold
from isobleed.command import Corner
from isobleed.crosscheck import read_library, simulate
from isobleed.ngspice import CORNERS, corner_text

CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "isobleed.toml"
PENDING = ROOT / "signoff" / "pending"
LIBRARIES = {"tt": ROOT / "lib" / "isobleed_typ_1p20V_25C.lib", "ss": ROOT / "lib" / "isobleed_slow_1p08V_125C.lib"}
BUILT = {"tt": ROOT / "build" / "lib" / "isobleed_typ_1p20V_25C.lib",
         "ss": ROOT / "build" / "lib" / "isobleed_slow_1p08V_125C.lib"}
LATCH_NETLIST = ROOT / "build" / "extracted" / "isb_dlat_1.spice"
CHECKS_PAGE = ROOT / "doc" / "checks" / "characterise.rst"


def need(condition, message):
    # a missing tool or input must fail the run, not count as the expected failure
    if not condition:
        raise RuntimeError(message)


def config():
    return tomllib.loads(CONFIG.read_text())


def pending_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        if line.strip():
            key, _, text = line.partition(" ")
            rows[key] = text.strip()
    return rows


def constraint(corner, cell, pin, timing_type, side):
    library = parse_liberty(LIBRARIES[corner].read_text())
    group = [found for found in library.get_groups("cell") if str(found.args[0]).strip('"') == cell][0]
    pin_group = [found for found in group.get_groups("pin") if str(found.args[0]).strip('"') == pin][0]
    timing = [found for found in pin_group.get_groups("timing")
              if str(found.get("timing_type")).strip('"') == timing_type][0]
    return float(timing.get_groups(side)[0].get_array("values").flatten()[0]) * 1e3


# W1: a pending row that says the latch pulse has no bench

def test_pending_rows_name_no_built_latch_pulse_bench():
    benches = {bench["name"]: bench.get("command", "") for bench in config().get("bench", [])}
    need("pulse_dlat" in benches and "latch_pulse" in benches["pulse_dlat"], "no pulse_dlat bench in the config")
    row = pending_rows().get("plan:bench:latch_pulse", "")
    assert "no own bench" not in row, row


# W2: the latch's constraint tables are not simulated by signoff

def test_latch_setup_tables_are_simulated_by_some_check():
    found = config()
    differs = found.get("models", {}).get("differs", {})
    need("isb_dlat_1" in [cell["name"] for cell in found.get("cell", [])], "isb_dlat_1 is not in the config")
    # signoff skips a kind named in models.differs on every cell of the config
    simulated_by_signoff = "setup" not in differs
    benches = [bench["name"] for bench in found.get("bench", [])
               if "isb_dlat_1" in bench.get("command", "") and "setup" in bench.get("command", "")]
    figures = {spec.get("figure") for spec in found.get("spec", []) if spec.get("min") == 1}
    own_bench = any({f"{name}.setup_captures", f"{name}.setup_fails_short"} <= figures for name in benches)
    assert simulated_by_signoff or own_bench


# W3: the model reports edges that the Liberty window allows

def window_edge(tmp_path, case, offset):
    need(shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on the PATH")
    binary = tmp_path / "edges.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "verilog" / "isb_dcmp4_ss_1.v"),
                               str(CASES / "review4_window_edges.v")], capture_output=True, text=True, timeout=30)
    need(compiled.returncode == 0, compiled.stderr)
    run = subprocess.run(["vvp", "-n", str(binary), f"+case={case}", f"+offset={offset}"],
                         capture_output=True, text=True, timeout=30)
    need(run.returncode == 0 and "FAIL" not in run.stdout, run.stdout + run.stderr)
    samples = dict(re.findall(r"^SAMPLE (\w+) ([01xz])$", run.stdout, re.M))
    need(set(samples) == {"evaluation", "precharge"}, run.stdout)
    return samples, re.findall(r"^ERROR: .*$", run.stdout, re.M)


def test_window_edges_bench_sees_a_violation(tmp_path):
    # B0 to B3 falling 10 ps after the CLK rise are edges while CLK is high, which the model must flag
    samples, errors = window_edge(tmp_path, "late_fall", 10)
    assert len(errors) == 4 and samples["evaluation"] == "x" and samples["precharge"] == "0"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="finding W3: the B fall setup is -14.8 ps, yet the model reports a B fall 10 ps after "
                          "the CLK rise and gives Z = x")
def test_model_allows_a_b_fall_inside_the_negative_setup(tmp_path):
    setup = constraint("tt", "isb_dcmp4_ss_1", "B0", "setup_rising", "fall_constraint")
    need(setup < -10, f"the B0 fall setup is {setup} ps")
    samples, errors = window_edge(tmp_path, "late_fall", 10)
    assert errors == [] and samples["evaluation"] == "0"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="finding W3: the A rise window end is -85.8 ps, yet the model reports an A0 rise 50 ps "
                          "before the CLK fall and gives Z = x")
def test_model_allows_an_a_rise_after_the_negative_window_end(tmp_path):
    end = constraint("tt", "isb_dcmp4_ss_1", "A0", "hold_falling", "rise_constraint")
    need(end < -50, f"the A0 rise window end is {end} ps")
    samples, errors = window_edge(tmp_path, "early_end", 50)
    assert errors == [] and samples["evaluation"] == "0"


# W4: figures of the window pages against the committed Liberty

WINDOW_FIGURES = [
    ("start", "A0", "setup_rising", "rise_constraint", "58.12"),
    ("start", "B0", "setup_rising", "rise_constraint", "220.98"),
    ("end", "A0", "hold_falling", "rise_constraint", "-85.84"),
    ("end", "B0", "hold_falling", "rise_constraint", "-74.24"),
]


@pytest.mark.parametrize("limit, pin, timing_type, side, shown", WINDOW_FIGURES)
def test_window_page_states_the_committed_values(limit, pin, timing_type, side, shown):
    need(f" {shown} " in CHECKS_PAGE.read_text(), f"the page no longer shows {shown}")
    stated = constraint("tt", "isb_dcmp4_ss_1", pin, timing_type, side)
    assert f"{stated:.2f}" == shown


# the coarse entries of the latch hold tables, on the second deck

def hold_corner(tmp_path, name):
    header = tmp_path / "header.spice"
    header.write_text(corner_text(name))
    return Corner(name, CORNERS[name].supply, CORNERS[name].temperature, tmp_path, header, LATCH_NETLIST)


def test_every_latch_hold_entry_keeps_q_on_the_second_deck(tmp_path):
    # only the greatest entry is refined with the benches' settings; the rest are coarse and guarded
    need(LATCH_NETLIST.is_file() and BUILT["tt"].is_file(), "build the extracted latch and the Liberty first")
    corner = hold_corner(tmp_path, "tt")
    library = read_library(BUILT["tt"], corner.vdd, corner.temperature)
    cell = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "isb_dlat_1"][0]
    data, enable, output = latch_hold.latch_pins(cell)
    load = latch_hold.least_load(library, cell, output, data)
    files = {"corner.spice": f'.include "{corner.header}"\n',
             "cell.spice": latch_hold.wrapper(LATCH_NETLIST, "isb_dlat_1", {data: "d", enable: "clk", output: "q"})}
    lost = []
    for position, (edge, data_slew, clock_slew, hold) in enumerate(latch_hold.hold_entries(library, cell, data, enable)):
        rising = edge == "rise"
        files["params.spice"] = (f".param hold={hold:.9g} dataslew={data_slew:.9g} clockslew={clock_slew:.9g} "
                                 f"load={load:.9g} rising={int(rising)}\n")
        found = simulate(latch_hold.DECK, Path(tmp_path) / f"entry{position}", files)
        glitch, kept = latch_hold.judged(found, rising, hold, corner.vdd)
        if not kept:
            lost.append((edge, data_slew, clock_slew, hold, glitch))
    assert lost == []
