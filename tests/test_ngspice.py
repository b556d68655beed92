from types import SimpleNamespace

import pytest

from isobleed import ROOT, ngspice
from isobleed.circuit import read_record, spice
from isobleed.ngspice import SimulationError

CASES = ROOT / "tests" / "cases"
UNG = ROOT / "benches" / "ung_fl.sp"
PROBE = CASES / "ngspice_probe.sp"


def record(cell):
    return read_record(ROOT / "cells" / f"{cell}.toml")


# figures

def test_parse_reads_plain_and_measure_lines():
    text = (
        "dyn0                =  1.199999e+00\n"
        "clk_z_rise          =  1.698e-10 targ=  3.67e-09 trig=  3.5e-09\n"
        "dyn_min_fast        =  1.081523e+00 at=  2.062276e-09\n"
        "foot_precharge_high_long=  1.049835e+00\n"
        "Stack = 0 bytes.\n"
        "lo 1E-12 hi 1.2E-10\n"
    )
    assert ngspice.parse(text) == {
        "dyn0": 1.199999, "clk_z_rise": 1.698e-10, "dyn_min_fast": 1.081523,
        "foot_precharge_high_long": 1.049835,
    }


def test_parse_returns_the_wanted_figures_in_order():
    figures = ngspice.parse("dyn0 = 1.2\nz0 = 0\nung = 0.5\n", ["UNG", "dyn0"])
    assert list(figures.items()) == [("ung", 0.5), ("dyn0", 1.2)]


def test_parse_drops_loop_steps_printed_many_times():
    text = "m_dyn = 1.09e+00 at= 2e-09\nm_dyn = 1.1\nclk_low_min_ps = 150.36\n"
    assert ngspice.parse(text) == {"clk_low_min_ps": 150.36}


@pytest.mark.parametrize("first, second", [("150.36", "151"), ("151", "150.36"), ("151", "151")])
@pytest.mark.parametrize("names", [None, ["clk_low_min_ps"], ["setup_ps"]])
def test_parse_figure_printed_twice_raises(names, first, second):
    text = f"clk_low_min_ps = {first}\nsetup_ps = 1\nclk_low_min_ps = {second}\n"
    with pytest.raises(SimulationError, match="more than once"):
        ngspice.parse(text, names)


def test_parse_missing_figure_raises():
    with pytest.raises(SimulationError, match="missing.*ung"):
        ngspice.parse("dyn0 = 1.2\n", ["dyn0", "ung"])


@pytest.mark.parametrize("value", ["0.4.0", "nan", "inf", "failed", "0.4V", "", "-", "abc", "1_0"])
def test_parse_garbled_number_raises(value):
    with pytest.raises(SimulationError, match="not a number"):
        ngspice.parse(f"dyn0 = 1.2\nung = {value}\n", ["dyn0"])


def test_parse_garbled_step_raises():
    with pytest.raises(SimulationError, match="not a number"):
        ngspice.parse("m_dyn = abc\nsetup_ps = 1\n")


@pytest.mark.parametrize("text", ["", "Reset re-loads circuit\n", "m_dyn = 1.1\n", "Stack = 0 bytes.\n"])
def test_parse_no_figures_raises(text):
    with pytest.raises(SimulationError, match="no figures"):
        ngspice.parse(text)


@pytest.mark.parametrize("value, passes", [("1", True), ("1.000000e+00", True), ("0.999", False),
                                           ("1.001", False), ("0", False)])
def test_ok_figure_must_be_one(value, passes):
    text = f"bracket_ok = {value}\nsetup_ps = -45.5\n"
    if passes:
        assert ngspice.parse(text, ["setup_ps"]) == {"setup_ps": -45.5}
    else:
        with pytest.raises(SimulationError, match="bracket_ok.*not 1"):
            ngspice.parse(text, ["setup_ps"])


# output checks

def test_check_passes_a_clean_run():
    assert ngspice.check("bracket_ok = 1\nsetup_ps = -45.5\n", 0) == {"bracket_ok": 1.0, "setup_ps": -45.5}


@pytest.mark.parametrize("output, returncode, message", [
    ("setup_ps = 1\n", 1, "exited with 1"),
    ("Error: &m_mid: no such variable.\nsetup_ps = 1\n", 0, "no such"),
    ("Error: vector foo is not available\nsetup_ps = 1\n", 0, "Error"),
    ("warning, an error in line 3\nsetup_ps = 1\n", 0, "error"),
    (" meas tran m_next find v(z) at=x failed!\nsetup_ps = 1\n", 0, "failed"),
    ("Warning: singular matrix: check node dyn\nsetup_ps = 1\n", 0, "singular"),
    ("Model sg13_lv_nmos not found\nsetup_ps = 1\n", 0, "not found"),
])
def test_check_trouble_raises(output, returncode, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.check(output, returncode)


# deck and netlists

def test_a_deck_without_cell_files_gets_them_after_its_title():
    text = ngspice.supplied("title line\nv1 a 0 1\n.end\n")
    assert text.splitlines()[:3] == ["title line", ".include corner.spice", ".include cell.spice"]


@pytest.mark.parametrize("lines", [".include corner.spice\n.include cell.spice\n",
                                   ".include corner.spice\n", ".INCLUDE cell.spice\n"])
def test_a_deck_naming_either_file_is_left_alone(lines):
    text = f"title line\n{lines}.end\n"
    assert ngspice.supplied(text) == text


def test_cell_files_are_those_of_the_records_a_deck_includes():
    names = ["isb_dor8_ss_1_nodes.sp", "isb_dor8_fl_1.sp", "dcmp4_stand_in.inc",
             "isb_nosuch_1.sp", "../cells/isb_dor8_fl_1.sp", "corner.spice"]
    assert ngspice.cell_files(names) == {
        "isb_dor8_ss_1_nodes.sp": ("isb_dor8_ss_1", True),
        "isb_dor8_fl_1.sp": ("isb_dor8_fl_1", False),
    }


@pytest.mark.parametrize("cell, nets", [("isb_dor8_fl_1", " VSS DYN"), ("isb_dor8_ss_1", " VSS DYN FOOT STK")])
def test_probe_netlist_brings_out_internal_nets(cell, nets):
    first, *rest = ngspice.probe_netlist(record(cell)).splitlines()
    assert first.startswith(f".SUBCKT {cell}_nodes A0 ")
    assert first.endswith(nets)
    assert rest == spice(record(cell)).splitlines()[1:]


def test_internal_nets_follow_the_device_list(monkeypatch):
    def device(drain, gate, source, bulk):
        return SimpleNamespace(drain=drain, gate=gate, source=source, bulk=bulk)

    listed = [device("DYN", "A0", "MIDX0", "VSS"), device("MIDX0", "BN0", "FOOT", "VSS"),
              device("BN0", "B0", "VSS", "VSS"), device("DYN", "CLK", "VDD", "VDD")]
    monkeypatch.setattr(ngspice, "devices", lambda _: listed)
    compare = {"name": "isb_dcmp4_ss_1", "ports": ["A0", "B0", "CLK", "Z", "VDD", "VSS"]}
    assert ngspice.internal_nets(compare) == ["DYN", "MIDX0", "BN0", "FOOT"]


def test_sizes_change_only_the_cells_that_have_the_device():
    fl, ss = ngspice.sized([record("isb_dor8_fl_1"), record("isb_dor8_ss_1")], {"MN": 0.8, "MK": 0.6})
    assert "MN" not in fl["devices"]
    assert ss["devices"]["MN"]["w"] == 0.8
    assert fl["devices"]["MK"]["w"] == ss["devices"]["MK"]["w"] == 0.6


@pytest.mark.parametrize("cells, device", [(["isb_dor8_fl_1", "isb_dor8_ss_1"], "MX0A"),
                                           (["isb_dor8_fl_1"], "MN"), ([], "MK")])
def test_size_of_a_device_no_cell_has_raises(cells, device):
    with pytest.raises(SimulationError, match=f"--size {device}"):
        ngspice.sized([record(cell) for cell in cells], {device: 1.0})


# arguments

@pytest.mark.parametrize("words", [
    ["--size"], ["--size", "MK"], ["--size", "MK=wide"], ["--size", "MK=0"], ["--size", "MK=-0.5"],
    ["--size", "MK=nan"], ["--size", "MK=inf"], ["--size", "MK=0.6", "--size", "MK=0.7"],
    ["--sise", "MK=0.6"],
])
def test_bad_arguments_fail(words):
    with pytest.raises(SimulationError):
        ngspice.arguments(words)


def test_arguments():
    cases, sizes, rest = ngspice.arguments(["--cases", "--size", "MK=0.6", "--size", "MN=1e-3", "a.sp", "b.sp"])
    assert cases
    assert sizes == {"MK": 0.6, "MN": 0.001}
    assert rest == ["a.sp", "b.sp"]


@pytest.mark.parametrize("words", [[], ["deck.sp"], ["deck.sp", "isb_dor8_fl_1"], ["--size", "MK"]])
def test_main_usage(words, capsys):
    assert ngspice.main(words) == 2
    assert "usage" in capsys.readouterr().err


def test_main_prints_figures_and_cpu_time(monkeypatch, capsys):
    calls = []

    def run(deck, cell, corner, names, sizes):
        calls.append((deck.name, cell, corner, names, sizes))
        if deck.name == "bad.sp":
            raise SimulationError("bad.sp: no figures in the ngspice output, see bad.log")
        return {"setup_ps": -45.5}

    monkeypatch.setattr(ngspice, "run", run)
    assert ngspice.main(["--cases", "--size", "MK=0.6", "a.sp", "bad.sp"]) == 1
    out, err = capsys.readouterr()
    deck, figure, cpu = out.splitlines()
    assert (deck, figure) == ("a.sp", "  setup_ps = -45.5")
    assert cpu.startswith("  cpu_s = ")
    assert "bad.sp" in err and "bad.log" in err
    assert ngspice.main(["ung.sp", "isb_dor8_fl_1", "tt", "ung"]) == 0
    assert calls[-1] == ("ung.sp", "isb_dor8_fl_1", "tt", ["ung"], {})
    assert calls[0] == ("a.sp", None, None, None, {"MK": 0.6})


# inputs the runner needs

def test_unknown_corner_raises():
    with pytest.raises(SimulationError, match="ung_fl.sp: unknown corner"):
        ngspice.run(UNG, "isb_dor8_fl_1", "nocorner", ["ung"])


def test_cell_without_corner_raises():
    with pytest.raises(SimulationError, match="needs a corner"):
        ngspice.run(UNG, "isb_dor8_fl_1", None, ["ung"])


def test_wanted_step_raises():
    with pytest.raises(SimulationError, match="loop steps"):
        ngspice.run(PROBE, figures=["m_dyn"])


def test_missing_deck_raises():
    with pytest.raises(SimulationError, match="no_such_deck.sp: deck .* is missing"):
        ngspice.run(CASES / "no_such_deck.sp", "isb_dor8_fl_1", "tt", ["ung"])


def test_unknown_cell_raises():
    with pytest.raises(SimulationError, match="ung_fl.sp: record .* is missing"):
        ngspice.run(UNG, "isb_nosuch_1", "tt", ["ung"])


def test_size_outside_the_run_raises(tmp_path):
    with pytest.raises(SimulationError, match="ung_fl.sp: --size MN"):
        ngspice.run(UNG, "isb_dor8_fl_1", "tt", ["ung"], {"MN": 0.8}, folder=tmp_path)


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        ngspice.run(UNG, "isb_dor8_fl_1", "tt", ["ung"])


def test_wrong_kit_raises(monkeypatch):
    monkeypatch.setattr(ngspice, "KIT", "nokit")
    with pytest.raises(SimulationError, match="nokit.* is missing"):
        ngspice.run(PROBE)


def test_missing_ngspice_raises(monkeypatch):
    monkeypatch.setattr(ngspice, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(SimulationError, match="not on the PATH"):
        ngspice.run(UNG, "isb_dor8_fl_1", "tt", ["ung"])


# ngspice runs

def test_run_with_an_error_line_raises(tmp_path):
    deck = tmp_path / "error_line.sp"
    deck.write_text(
        "a bad vector inside the control block, after which ngspice goes on\n"
        ".include corner.spice\n.include cell.spice\nv1 a 0 1\nr1 a 0 1k\n.op\n"
        ".control\nrun\nlet x = nosuchvector + 1\necho \"y = 1\"\n.endc\n.end\n")
    with pytest.raises(SimulationError, match=r"error_line.sp: ngspice reported .*[Ee]rror.*ngspice.log"):
        ngspice.run(deck, "isb_dor8_fl_1", "tt", folder=tmp_path / "run")


def test_failed_run_raises(tmp_path):
    with pytest.raises(SimulationError, match="unknown_subckt.sp: ngspice exited with .*ngspice.log"):
        ngspice.run(CASES / "unknown_subckt.sp", "isb_dor8_fl_1", "tt", ["ung"], folder=tmp_path)


def test_case_deck_runs_on_the_probe_netlist_with_a_size(tmp_path):
    figures = ngspice.run(PROBE, sizes={"MN": 0.8}, folder=tmp_path)
    assert set(figures) == {"dyn_v", "stk_v", "precharge_ok"}
    assert figures["dyn_v"] == pytest.approx(1.2, abs=1e-3)
    assert 0 < figures["stk_v"] < 1.2
    assert "XMN DYN FOOT STK VSS sg13_lv_nmos m=1 w=800.00n" in (tmp_path / "isb_dor8_ss_1_nodes.sp").read_text()
    assert (tmp_path / "ngspice_probe.inc").is_file()
    assert not (tmp_path / "cell.spice").exists()


def test_run_missing_figure_raises(tmp_path):
    with pytest.raises(SimulationError, match="ngspice_probe.sp: figures missing .*absent.*ngspice.log"):
        ngspice.run(PROBE, figures=["dyn_v", "absent"], folder=tmp_path)


def test_run_garbled_figure_raises(tmp_path):
    with pytest.raises(SimulationError, match="figures.sp: figure 'garbled' is not a number.*ngspice.log"):
        ngspice.run(CASES / "figures.sp", "isb_dor8_fl_1", "tt", ["good"], folder=tmp_path)


# unity noise gain deck

def test_ung_starts_on_the_precharged_branch():
    figures = ngspice.run(UNG, "isb_dor8_fl_1", "tt", ["dyn0", "z0", "precharged", "ung"])
    assert figures["dyn0"] > 0.99 * 1.2
    assert figures["z0"] < 0.01 * 1.2
    assert figures["precharged"] == 1
    assert 0.3 < figures["ung"] < 0.9


def test_ung_without_nodeset_reports_the_middle_branch():
    figures = ngspice.run(CASES / "ung_fl_no_nodeset.sp", "isb_dor8_fl_1", "tt", ["dyn0", "z0", "precharged"])
    assert figures["precharged"] == 0
    assert figures["dyn0"] < 0.9 * 1.2 and figures["z0"] > 0.1 * 1.2


def test_no_nodeset_case_is_the_bench_without_its_nodeset():
    def body(path):
        lines = path.read_text().splitlines()[1:]
        return [line for line in lines if line.strip() and not line.startswith("*")]

    bench = [line for line in body(UNG) if not line.startswith(".nodeset")]
    assert len(bench) == len(body(UNG)) - 1
    assert body(CASES / "ung_fl_no_nodeset.sp") == bench


def altered(tmp_path, *changes):
    text = UNG.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    deck = tmp_path / "ung_fl.sp"
    deck.write_text(text)
    return deck


# DYN sits on the VDD source, so scaling that source places DYN either side of 0.9 VDD
@pytest.mark.parametrize("scale, flag", [(0.89, 0), (0.91, 1)])
def test_branch_limit_on_dyn(tmp_path, scale, flag):
    deck = altered(tmp_path, ("vdd vdd 0 {vdd}", f"vdd vdd 0 {{{scale}*vdd}}"))
    figures = ngspice.run(deck, "isb_dor8_fl_1", "tt", ["dyn0", "precharged"])
    assert figures["dyn0"] == pytest.approx(scale * 1.2, abs=1e-3)
    assert figures["precharged"] == flag


# a source on Z places it either side of 0.1 VDD; with Z held there is no unity-gain
# point, so the UNG measurement is left out of these decks
@pytest.mark.parametrize("scale, flag", [(0.11, 0), (0.09, 1)])
def test_branch_limit_on_z(tmp_path, scale, flag):
    deck = altered(tmp_path, ("cz z 0 5f", f"vz z 0 {{{scale}*vdd}}"),
                   ("meas dc ung when excess=0 rise=1", ""))
    assert ngspice.run(deck, "isb_dor8_fl_1", "tt", ["precharged"])["precharged"] == flag
