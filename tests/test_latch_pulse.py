import json
import os
import sys

import pytest

from isobleed import ROOT
from isobleed import latch_pulse as lp
from isobleed.crosscheck import CheckError, cell_group, read_library

VDD = 1.2
CELL = "isb_dlat_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
BUILT = ROOT / "build" / "lib" / "isobleed_typ_1p20V_25C.json"

# the Liberty and sidecar of the latch at tt, as the characteriser writes them
WIDTH = 0.974722e-9
RISE, FALL = 0.9747216e-9, 0.9221693e-9
SLEW = 2.5074e-9
LOAD = 0.3e-12


def library_text(width="0.974722", transition="2.5074", capacitance="0.3"):
    clock = [f"      max_transition : {transition};" if transition is not None else "",
             f"      min_pulse_width_high : {width};" if width is not None else ""]
    output = f"      max_capacitance : {capacitance};" if capacitance is not None else ""
    return "\n".join([
        "library (latch_typ) {",
        "  capacitive_load_unit (1,pf);",
        '  leakage_power_unit : "1pW";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  nom_temperature : 25;",
        "  nom_voltage : 1.2;",
        f"  cell ({CELL}) {{",
        "    latch (IQ,IQN) {",
        '      enable : "CLK";',
        '      data_in : "D";',
        "    }",
        "    pin (D) {",
        "      direction : input;",
        "    }",
        "    pin (CLK) {",
        "      direction : input;",
        "      clock : true;",
        *clock,
        "    }",
        "    pin (Q) {",
        "      direction : output;",
        '      function : "IQ";',
        output,
        "    }",
        "  }",
        "}",
        "",
    ])


def pulse(**changes):
    entry = {"value": RISE, "edge": "rise", "clock_slew": SLEW, "load": LOAD, "rise": RISE, "fall": FALL,
             "fastest_slew": 18.6e-12, "runs": 46}
    entry.update(changes)
    return {CELL: {"pulse": entry}}


def write_views(folder, text=None, data=None):
    path = folder / "latch_typ.lib"
    path.write_text(library_text() if text is None else text)
    path.with_suffix(".json").write_text(json.dumps(pulse() if data is None else data))
    return path


def environment(tmp_path, netlist=None):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    if netlist is None:
        netlist = tmp_path / f"{CELL}.spice"
        netlist.write_text(f".subckt {CELL} D CLK Q VDD VSS\n.ends\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def cell_of(tmp_path, text):
    path = write_views(tmp_path, text)
    return cell_group(read_library(path, VDD, 25), CELL)


# liberty

def test_stated_width_slew_and_load(tmp_path):
    width, slew, load = lp.stated(cell_of(tmp_path, library_text()), "CLK", "Q")
    assert (width, slew, load) == pytest.approx((WIDTH, SLEW, LOAD))


@pytest.mark.parametrize("change, message", [
    ({"width": None}, "no min_pulse_width_high"),
    ({"width": "0.97x"}, "min_pulse_width_high is not a number"),
    ({"width": "0"}, "min_pulse_width_high is 0"),
    ({"transition": None}, "no max_transition"),
    ({"capacitance": None}, "no max_capacitance"),
    ({"capacitance": "-0.3"}, "max_capacitance is -0.3"),
])
def test_missing_or_garbled_liberty_attribute_fails(tmp_path, change, message):
    cell = cell_of(tmp_path, library_text(**change))
    with pytest.raises(CheckError, match=message):
        lp.stated(cell, "CLK", "Q")


# the wider edge

@pytest.mark.parametrize("widths, edge", [([("rise", 5e-12), ("fall", 7e-12)], "fall"),
                                          ([("rise", 7e-12), ("fall", 5e-12)], "rise"),
                                          ([("rise", 7e-12), ("fall", 7e-12)], "rise")])
def test_wider_in_both_orders(widths, edge):
    assert lp.wider(widths)[0] == edge


@pytest.mark.parametrize("widths", [[], [("rise", 5e-12), ("fall", float("nan"))]])
def test_wider_of_nothing_or_no_number_fails(widths):
    with pytest.raises(CheckError):
        lp.wider(widths)


# sidecar

def entry(tmp_path, data):
    path = write_views(tmp_path, data=data)
    return lp.pulse_entry(path.with_suffix(".json"), CELL, WIDTH, SLEW, LOAD)


def test_sidecar_gives_the_wider_edge(tmp_path):
    assert entry(tmp_path, pulse()) == ("rise", RISE, FALL)


def test_sidecar_gives_the_wider_edge_when_fall_is_wider(tmp_path):
    data = pulse(value=RISE, edge="fall", rise=FALL, fall=RISE)
    assert entry(tmp_path, data) == ("fall", FALL, RISE)


@pytest.mark.parametrize("key", ["value", "clock_slew", "load", "rise", "fall"])
def test_sidecar_entry_missing_fails(tmp_path, key):
    data = pulse()
    del data[CELL]["pulse"][key]
    with pytest.raises(CheckError, match=f"{key} is None"):
        entry(tmp_path, data)


@pytest.mark.parametrize("change, message", [
    ({"value": "0.97n"}, "value is '0.97n'"),
    ({"load": True}, "load is True"),
    ({"fall": float("nan")}, "fall is nan"),
    ({"clock_slew": 0.0}, "clock_slew is 0"),
    ({"edge": "fall"}, "the rise pulse is the wider"),
    ({"edge": None}, "edge is None"),
    ({"value": WIDTH * 1.00002}, "value is"),
    ({"rise": RISE * 1.00002, "value": RISE * 1.00002}, "value is"),
    ({"clock_slew": 1.263e-9}, "clock_slew is"),
    ({"load": 1e-15}, "load is"),
])
def test_garbled_sidecar_entry_fails(tmp_path, change, message):
    with pytest.raises(CheckError, match=message):
        entry(tmp_path, pulse(**change))


def test_sidecar_value_agrees_just_inside_the_liberty_rounding(tmp_path):
    assert entry(tmp_path, pulse(value=WIDTH * 1.000009, rise=WIDTH * 1.000009))[0] == "rise"


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("{", "does not parse"), ("{}", "pulse is missing"),
                                           (json.dumps({CELL: {}}), "pulse is missing")])
def test_missing_or_unreadable_sidecar_fails(tmp_path, text, message):
    path = tmp_path / "latch_typ.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=message):
        lp.pulse_entry(path, CELL, WIDTH, SLEW, LOAD)


# judging a run

def run_figures(rise_worst=VDD, fall_worst=0.0, rise_before=0.0, fall_before=VDD, width=WIDTH):
    return {"t_open": [1e-9], "t_shut": [1e-9 + width], "rise_before": [rise_before], "fall_before": [fall_before],
            "rise_worst": [rise_worst], "fall_worst": [fall_worst], "clock_peak": [0.7]}


@pytest.mark.parametrize("share, taken", [(0.8999, False), (0.9001, True)])
def test_a_rise_is_taken_at_ninety_percent(share, taken):
    shares = lp.judged(run_figures(rise_worst=share * VDD), WIDTH, VDD)
    assert shares["rise"] == pytest.approx(share) and lp.taken(shares["rise"]) is taken


@pytest.mark.parametrize("share, taken", [(0.8999, False), (0.9001, True)])
def test_a_fall_is_taken_at_ninety_percent(share, taken):
    shares = lp.judged(run_figures(fall_worst=(1 - share) * VDD), WIDTH, VDD)
    assert shares["fall"] == pytest.approx(share) and lp.taken(shares["fall"]) is taken


@pytest.mark.parametrize("change", [{"rise_before": 0.1001 * VDD}, {"fall_before": 0.8999 * VDD}])
def test_q_away_from_its_old_level_before_the_pulse_fails(change):
    with pytest.raises(CheckError, match="before the pulse"):
        lp.judged(run_figures(**change), WIDTH, VDD)


@pytest.mark.parametrize("offset, placed", [(0.049e-12, True), (0.051e-12, False)])
def test_pulse_placed_to_a_twentieth_of_a_picosecond(offset, placed):
    figures = run_figures(width=WIDTH + offset)
    if placed:
        lp.judged(figures, WIDTH, VDD)
    else:
        with pytest.raises(CheckError, match="wide"):
            lp.judged(figures, WIDTH, VDD)


@pytest.mark.parametrize("name", ["t_shut", "rise_worst", "fall_before"])
def test_a_figure_missing_or_printed_twice_fails(name):
    figures = run_figures()
    del figures[name]
    with pytest.raises(CheckError, match=name):
        lp.judged(figures, WIDTH, VDD)
    figures[name] = [0.0, 0.0]
    with pytest.raises(CheckError, match=name):
        lp.judged(figures, WIDTH, VDD)


@pytest.mark.parametrize("width, short", [(1000e-12, 950e-12), (30e-12, 28e-12)])
def test_short_is_five_percent_or_two_picoseconds(width, short):
    assert lp.short_of(width) == pytest.approx(short)


# the whole bench on a stand-in ngspice

STAND_IN = """#!{python}
import json, re, sys
from pathlib import Path
limits = json.loads(Path({limits!r}).read_text())
if limits.get("exit"):
    print("Error: no such model"); sys.exit(limits["exit"])
width = float(re.search(r"width=(\\S+)", Path("params.spice").read_text()).group(1))
rise, fall = (width >= limits[edge] for edge in ("rise", "fall"))
print(f"rise_before = 0\\nfall_before = 1.2\\nt_open = 1e-09\\nt_shut = {{1e-9 + width!r}}")
print(f"rise_worst = {{1.2 if rise else 0.01}}\\nfall_worst = {{0.0 if fall else 1.19}}\\nclock_peak = 0.75")
print(limits.get("extra", ""))
"""


def stand_in(tmp_path, monkeypatch, **limits):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "limits.json").write_text(json.dumps(limits))
    script = folder / "ngspice"
    script.write_text(STAND_IN.format(python=sys.executable, limits=str(folder / "limits.json")))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_bench_passes_at_the_stated_width_and_fails_short(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, rise=0.965e-9, fall=0.913e-9)
    out = lp.check(CELL, environment(tmp_path), write_views(tmp_path))
    assert out["pulse_passes"] == 1 and out["pulse_fails_short"] == 1
    assert out["q_fall_short_pct"] == pytest.approx(100)


def test_stated_width_just_past_the_limit_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, rise=WIDTH + 0.1e-12, fall=0.913e-9)
    out = lp.check(CELL, environment(tmp_path), write_views(tmp_path))
    assert out["pulse_passes"] == 0


@pytest.mark.parametrize("edge, fails", [("rise", 1), ("fall", 0)])
def test_short_is_judged_on_the_sidecar_wider_edge(tmp_path, monkeypatch, edge, fails):
    # only the rise fails short, so the bench fails short only where the rise is the wider
    stand_in(tmp_path, monkeypatch, rise=0.965e-9, fall=0.913e-9)
    data = pulse() if edge == "rise" else pulse(edge="fall", rise=FALL, fall=RISE)
    out = lp.check(CELL, environment(tmp_path), write_views(tmp_path, data=data))
    assert out["pulse_fails_short"] == fails and out["wider_is_rise"] == int(edge == "rise")


def test_stated_width_twice_too_long_does_not_fail_short(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, rise=WIDTH / 2, fall=WIDTH / 2)
    out = lp.check(CELL, environment(tmp_path), write_views(tmp_path))
    assert out["pulse_passes"] == 1 and out["pulse_fails_short"] == 0


@pytest.mark.parametrize("limits", [{"exit": 1}, {"rise": 0.9e-9, "fall": 0.9e-9, "extra": "Error: measure failed"},
                                    {"rise": 0.9e-9, "fall": 0.9e-9, "extra": "t_open = 2e-09"},
                                    {"rise": 0.9e-9, "fall": 0.9e-9, "extra": "fall_worst = nan"}])
def test_failing_or_garbled_ngspice_run_fails(tmp_path, monkeypatch, capsys, limits):
    stand_in(tmp_path, monkeypatch, **limits)
    path = write_views(tmp_path)
    assert lp.main([CELL, "--liberty", str(path)], environment(tmp_path)) == 1
    assert "error: latch pulse" in capsys.readouterr().err


def test_bench_outside_signoff_fails(capsys):
    assert lp.main([CELL], {}) == 1
    assert "not set" in capsys.readouterr().err


# one real run of the latch

def test_latch_fails_a_pulse_just_short_of_its_own_limit(tmp_path):
    for path in (NETLIST, BUILT):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run make extract and make lib")
    found = json.loads(BUILT.read_text())[CELL]["pulse"]
    wider, narrower = ("rise", "fall") if found["edge"] == "rise" else ("fall", "rise")
    # 3% short of the wider edge's limit, where the narrower edge still passes
    width = round(0.97 * found[wider], 12)
    assert found[narrower] < width
    data = pulse(value=width, edge=wider, **{wider: width, narrower: found[narrower]})
    text = library_text(width=f"{width * 1e9:.6f}")
    out = lp.check(CELL, environment(tmp_path, NETLIST), write_views(tmp_path, text, data))
    assert out["pulse_passes"] == 0 and out[f"q_{narrower}_stated_pct"] > 90, out
