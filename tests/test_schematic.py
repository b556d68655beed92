import pytest

from isobleed import ROOT, schematic
from isobleed.schematic import SimulationError

CASES = ROOT / "tests" / "cases"
UNG = ROOT / "benches" / "ung_fl.sp"


# parsing

def test_parse_reads_plain_and_measure_lines():
    text = (
        "dyn0                =  1.199999e+00\n"
        "clk_z_rise          =  1.698e-10 targ=  3.67e-09 trig=  3.5e-09\n"
        "foot_precharge_high_long=  1.049835e+00\n"
        "Stack = 0 bytes.\n"
    )
    figures = schematic.parse(text, ["dyn0", "clk_z_rise", "foot_precharge_high_long"])
    assert figures == {"dyn0": 1.199999, "clk_z_rise": 1.698e-10, "foot_precharge_high_long": 1.049835}
    assert "stack" not in schematic.parse(text)


def test_parse_missing_figure_raises():
    with pytest.raises(SimulationError, match="missing.*ung"):
        schematic.parse("dyn0 = 1.2\n", ["dyn0", "ung"])


@pytest.mark.parametrize("value", ["0.4.0", "nan", "inf", "failed", "0.4V"])
def test_parse_garbled_number_raises(value):
    with pytest.raises(SimulationError, match="not a number"):
        schematic.parse(f"ung = {value}\n", ["ung"])


def test_parse_figure_printed_twice_raises():
    with pytest.raises(SimulationError, match="more than once"):
        schematic.parse("ung = 0.5\nung = 0.6\n", ["ung"])


def test_parse_failed_measurement_raises():
    text = " meas tran vx find v(b) at=0.5n failed!\nung = 0.5\n"
    with pytest.raises(SimulationError, match="measurement failed"):
        schematic.parse(text, ["ung"])


# inputs the runner needs

def test_parse_error_line_raises():
    text = "Error: vector foo is not available\nung = 0.5\n"
    with pytest.raises(SimulationError, match="error"):
        schematic.parse(text)


def test_run_with_an_error_line_raises(tmp_path):
    deck = tmp_path / "error_line.sp"
    deck.write_text(
        "an error inside the control block, after which ngspice goes on\n"
        ".include corner.spice\n.include cell.spice\nv1 a 0 1\nr1 a 0 1k\n.op\n"
        ".control\nrun\nlet x = nosuchvector + 1\necho \"y = 1\"\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="error"):
        schematic.run(deck, "isb_dor8_fl_1", "tt", folder=tmp_path / "run")


def test_a_deck_without_cell_files_gets_them_after_its_title():
    text = schematic.supplied("title line\nv1 a 0 1\n.end\n")
    assert text.splitlines()[:3] == ["title line", ".include corner.spice", ".include cell.spice"]


def test_a_deck_with_its_own_cell_file_is_left_alone():
    text = "title line\n.include corner.spice\n.include cell.spice\n.end\n"
    assert schematic.supplied(text) == text


def test_unknown_corner_raises():
    with pytest.raises(SimulationError, match="unknown corner"):
        schematic.run(UNG, "isb_dor8_fl_1", "nocorner", ["ung"])


def test_missing_deck_raises():
    with pytest.raises(SimulationError, match="missing"):
        schematic.run(CASES / "no_such_deck.sp", "isb_dor8_fl_1", "tt", ["ung"])


def test_unknown_cell_raises():
    with pytest.raises(SimulationError, match="missing"):
        schematic.run(UNG, "isb_nosuch_1", "tt", ["ung"])


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        schematic.run(UNG, "isb_dor8_fl_1", "tt", ["ung"])


def test_missing_ngspice_raises(monkeypatch):
    monkeypatch.setattr(schematic, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(SimulationError, match="not on the PATH"):
        schematic.run(UNG, "isb_dor8_fl_1", "tt", ["ung"])


# ngspice runs

def test_failed_run_raises():
    with pytest.raises(SimulationError, match="exited with"):
        schematic.run(CASES / "unknown_subckt.sp", "isb_dor8_fl_1", "tt", ["ung"])


def test_run_returns_figures():
    assert schematic.run(CASES / "figures.sp", "isb_dor8_fl_1", "tt", ["good"]) == {"good": 1.5e-3}


def test_run_missing_figure_raises():
    with pytest.raises(SimulationError, match="missing.*absent"):
        schematic.run(CASES / "figures.sp", "isb_dor8_fl_1", "tt", ["good", "absent"])


def test_run_garbled_figure_raises():
    with pytest.raises(SimulationError, match="not a number"):
        schematic.run(CASES / "figures.sp", "isb_dor8_fl_1", "tt", ["garbled"])


# unity noise gain deck

def test_ung_starts_on_the_precharged_branch():
    figures = schematic.run(UNG, "isb_dor8_fl_1", "tt", ["dyn0", "z0", "precharged", "ung"])
    assert figures["dyn0"] > 0.99 * 1.2
    assert figures["z0"] < 0.01 * 1.2
    assert figures["precharged"] == 1
    assert 0.3 < figures["ung"] < 0.9


def test_ung_without_nodeset_reports_the_middle_branch():
    figures = schematic.run(CASES / "ung_fl_no_nodeset.sp", "isb_dor8_fl_1", "tt", ["dyn0", "z0", "precharged"])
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
    figures = schematic.run(deck, "isb_dor8_fl_1", "tt", ["dyn0", "precharged"])
    assert figures["dyn0"] == pytest.approx(scale * 1.2, abs=1e-3)
    assert figures["precharged"] == flag


# a source on Z places it either side of 0.1 VDD; with Z held there is no unity-gain
# point, so the UNG measurement is left out of these decks
@pytest.mark.parametrize("scale, flag", [(0.11, 0), (0.09, 1)])
def test_branch_limit_on_z(tmp_path, scale, flag):
    deck = altered(tmp_path, ("cz z 0 5f", f"vz z 0 {{{scale}*vdd}}"),
                   ("meas dc ung when excess=0 rise=1", ""))
    assert schematic.run(deck, "isb_dor8_fl_1", "tt", ["precharged"])["precharged"] == flag
