import json
import math
import shutil
import tomllib

import pytest
from helpers import deck_names, liberty_head
from liberty.parser import parse_liberty

from isobleed import ROOT, benches, crosscheck
from isobleed.benches import BenchError, Corner
from isobleed.crosscheck import CheckError
from isobleed.ngspice import corner_text

CELL = "isb_dcmp4_ss_1"
PS = 1e-12
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"

# starts (setups) and ends in ps of each kind, unequal so that a swap shows
STARTS = {"A_rise": 61.5, "A_fall": 48.25, "B_rise": 70.0, "B_fall": 55.5}
ENDS = {"A_rise": -12.5, "A_fall": -20.0, "B_rise": -8.75, "B_fall": -15.0}
SLEWS = {"data_slew": 18.6e-12, "clock_slew": 329.4e-12, "load": 1e-15}


def kind_entry(kind, limit, value):
    operand, edge = kind.split("_")
    other = "B" if operand == "A" else "A"
    rising = edge == "rise"
    level = int(rising) if limit == "start" else int(not rising)
    return {"value": value * PS, **SLEWS, "inputs": [f"{operand}{bit}" for bit in range(4)], "edge": edge,
            "held": {f"{other}{bit}": level for bit in range(4)}, "runs": 20}


def sidecar(starts=STARTS, ends=ENDS):
    return {CELL: {"setups": {kind: kind_entry(kind, "start", value) for kind, value in starts.items()},
                   "window": {kind: kind_entry(kind, "end", value) for kind, value in ends.items()}}}


def timing(kind, rise, fall):
    return (f'      timing () {{\n        related_pin : "CLK";\n        timing_type : {kind};\n'
            f'        rise_constraint (scalar) {{ values ("{rise * 1e-3:.6g}"); }}\n'
            f'        fall_constraint (scalar) {{ values ("{fall * 1e-3:.6g}"); }}\n      }}\n')


def library_text(starts=STARTS, ends=ENDS):
    text = liberty_head("window_case", CELL)
    for operand in "AB":
        start = {edge: starts[f"{operand}_{edge}"] for edge in ("rise", "fall")}
        end = {edge: ends[f"{operand}_{edge}"] for edge in ("rise", "fall")}
        for bit in range(4):
            text += f"    pin ({operand}{bit}) {{\n      direction : input;\n"
            text += timing("setup_rising", start["rise"], start["fall"])
            text += timing("hold_falling", end["rise"], end["fall"])
            text += timing("nochange_high_high", start["rise"], end["fall"])
            text += timing("nochange_low_high", start["fall"], end["rise"])
            text += "    }\n"
    return text + "  }\n}\n"


def write_views(folder, name, text=None, data=None):
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / f"{name}.lib"
    library.write_text(library_text() if text is None else text)
    library.with_suffix(".json").write_text(json.dumps(sidecar() if data is None else data))
    return library


def corner(tmp_path, netlist=None):
    header = tmp_path / "header.spice"
    header.write_text(corner_text("tt"))
    if netlist is None:
        netlist = tmp_path / "cells.spice"
        netlist.write_text(f".subckt {CELL} {' '.join(benches.COMPARE_PORTS)}\n.ends\n")
    return Corner("tt", 1.2, 25, tmp_path / "run", header, netlist)


def environment(tmp_path, netlist=None):
    found = corner(tmp_path, netlist)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(found.folder),
            "SIGNOFF_HEADER": str(found.header), "SIGNOFF_NETLIST": str(found.netlist)}


def cell_of(text):
    return benches.cell_group(parse_liberty(text), CELL)


# liberty of the bench

def test_window_read_from_every_input():
    values = benches.window_values(cell_of(library_text()))
    for kind in benches.WINDOW_KINDS:
        assert values[("start", kind)] == pytest.approx(STARTS[kind] * PS)
        assert values[("end", kind)] == pytest.approx(ENDS[kind] * PS)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_falling;", "timing_type : hold_rising;", "no hold_falling to CLK"),
    ("timing_type : nochange_low_high;", "timing_type : nochange_high_low;", "no nochange_low_high"),
    ('values ("-0.0125")', 'values ("early")', "not a number"),
    ('rise_constraint (scalar) { values ("0.0615"); }', "", "no rise_constraint of the setup_rising"),
])
def test_missing_or_garbled_group_fails(old, new, message):
    text = library_text()
    assert old in text
    with pytest.raises(BenchError, match=message):
        benches.window_values(cell_of(text.replace(old, new, 1)))


def test_inputs_of_an_operand_must_agree():
    text = library_text().replace('values ("0.0615")', 'values ("0.062")', 1)
    with pytest.raises(BenchError, match="A0 A1 A2 A3 carry different setup_rising rise_constraints"):
        benches.window_values(cell_of(text))


@pytest.mark.parametrize("group, side", [("nochange_high_high", "fall_constraint"),
                                         ("nochange_low_high", "rise_constraint")])
def test_nochange_group_must_state_the_same_window(group, side):
    text = library_text()
    opening, closing = ("B_rise", "B_fall") if group.endswith("high_high") else ("B_fall", "B_rise")
    old = timing(group, STARTS[opening], ENDS[closing])
    rise, fall = STARTS[opening], ENDS[closing]
    if side == "rise_constraint":
        rise += 1
    else:
        fall += 1
    changed = text.replace(old, timing(group, rise, fall))
    assert changed != text
    with pytest.raises(BenchError, match=f"{group} {side} of B0 B1 B2 B3"):
        benches.window_values(cell_of(changed))


# kinds

@pytest.mark.parametrize("kind, limit, levels", [
    ("A_rise", "start", {"A": (0, 1), "B": (1, 1)}),
    ("A_fall", "start", {"A": (1, 0), "B": (0, 0)}),
    ("B_rise", "start", {"A": (1, 1), "B": (0, 1)}),
    ("B_fall", "start", {"A": (0, 0), "B": (1, 0)}),
    ("A_rise", "end", {"A": (0, 1), "B": (0, 0)}),
    ("A_fall", "end", {"A": (1, 0), "B": (1, 1)}),
    ("B_rise", "end", {"A": (0, 0), "B": (0, 1)}),
    ("B_fall", "end", {"A": (1, 1), "B": (1, 0)}),
])
def test_levels_of_each_kind(kind, limit, levels):
    assert benches.window_levels(kind, limit) == levels
    # a start ends in a match and an end leaves one
    after = [pair[1] for pair in levels.values()]
    before = [pair[0] for pair in levels.values()]
    assert (after[0] == after[1]) if limit == "start" else (before[0] == before[1] and after[0] != after[1])
    if limit == "end":
        assert crosscheck.end_levels(kind) == levels


# sidecar of the bench

def test_sidecar_case_gives_slews_and_load():
    entries = sidecar()[CELL]["window"]
    found = benches.window_case(entries, "A_fall", "end", ENDS["A_fall"] * PS, "case")
    assert found == (SLEWS["data_slew"], SLEWS["clock_slew"], SLEWS["load"])


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.pop("data_slew"), "data_slew is None"),
    (lambda entry: entry.update(value=entry["value"] * 2), "in the sidecar"),
    (lambda entry: entry.update(inputs=["A0", "A1", "A2"]), "inputs are"),
    (lambda entry: entry.update(inputs="A0 A1 A2 A3"), "inputs are"),
    (lambda entry: entry.update(edge="rise"), "edge is 'rise'"),
    (lambda entry: entry.update(held={"B0": 0, "B1": 1, "B2": 1, "B3": 1}), "held is"),
    (lambda entry: entry.update(held={"B0": True, "B1": True, "B2": True, "B3": True}), "held is"),
    (lambda entry: entry.update(load=0), "load is 0"),
])
def test_garbled_sidecar_case_fails(change, message):
    entries = sidecar()[CELL]["window"]
    change(entries["A_fall"])
    with pytest.raises(BenchError, match=message):
        benches.window_case(entries, "A_fall", "end", ENDS["A_fall"] * PS, "case")


def test_sidecar_without_the_kind_fails():
    entries = sidecar()[CELL]["setups"]
    del entries["B_rise"]
    with pytest.raises(BenchError, match="has no B_rise"):
        benches.window_case(entries, "B_rise", "start", STARTS["B_rise"] * PS, "case")


def test_start_held_levels_are_not_the_end_ones():
    entries = sidecar()[CELL]["window"]
    with pytest.raises(BenchError, match="held is"):
        benches.window_case(entries, "A_rise", "start", ENDS["A_rise"] * PS, "case")


# the bench, on a stand-in for ngspice: DYN dips below 0.9 VDD when a start comes later than
# the cell's own (a smaller setup), and Z rises when an end comes earlier than its own

def stand_in(own_starts, own_ends, calls):
    def simulate(deck, values, corner, cell, label, names, optional=(), expected=benches.PORTS):
        assert expected == benches.COMPARE_PORTS
        calls.append((label, values))
        kind = "_".join(label.split("_")[2:4]).replace("a_", "A_").replace("b_", "B_")
        if deck == benches.DECKS["start"]:
            dyn = 1.2 if values["setup"] >= own_starts[kind] * PS - 1e-18 else 1.0
            return {"dyn_least": dyn, "dyn_start": 1.2}
        assert deck == benches.DECKS["end"]
        holds = values["end"] >= own_ends[kind] * PS - 1e-18
        return {"z_peak": 0.0 if holds else 0.6, "dyn_back": 1.2 if holds else 0.5}
    return simulate


def run_bench(tmp_path, monkeypatch, own_starts=STARTS, own_ends=ENDS, text=None, data=None):
    write_views(tmp_path / "lib", "isobleed_typ_1p20V_25C", text, data)
    monkeypatch.setattr(benches, "LIBRARIES", tmp_path / "lib")
    calls = []
    monkeypatch.setattr(benches, "simulate", stand_in(own_starts, own_ends, calls))
    found = dict(benches.window_bench(CELL, corner(tmp_path)))
    return found, calls


def test_bench_holds_at_the_stated_window(tmp_path, monkeypatch):
    found, calls = run_bench(tmp_path, monkeypatch)
    assert len(calls) == 16
    for limit in ("start", "end"):
        assert found[f"window_{limit}_holds"] == 4
        assert found[f"window_{limit}_fails_short"] == 4
    assert found["window_end_a_fall_ps"] == pytest.approx(-20.0)
    assert found["window_end_a_fall_short_ps"] == pytest.approx(-22.0)
    assert found["window_start_b_rise_short_ps"] == pytest.approx(66.5)


def test_start_stated_five_percent_too_late_fails_to_hold(tmp_path, monkeypatch):
    own = dict(STARTS, B_fall=STARTS["B_fall"] * 1.05)
    found, _ = run_bench(tmp_path, monkeypatch, own_starts=own)
    assert found["window_start_b_fall_holds"] == 0
    assert found["window_start_holds"] == 3
    assert found["window_end_holds"] == 4


def test_end_stated_too_early_fails_to_hold(tmp_path, monkeypatch):
    own = dict(ENDS, A_rise=ENDS["A_rise"] + 0.25)
    found, _ = run_bench(tmp_path, monkeypatch, own_ends=own)
    assert found["window_end_a_rise_holds"] == 0
    assert found["window_end_holds"] == 3


def test_stated_window_too_wide_does_not_fail_short(tmp_path, monkeypatch):
    # a start 10% earlier than the cell needs, and an end 3 ps later
    own_starts = dict(STARTS, A_fall=STARTS["A_fall"] * 0.9)
    own_ends = dict(ENDS, B_rise=ENDS["B_rise"] - 3)
    found, _ = run_bench(tmp_path, monkeypatch, own_starts=own_starts, own_ends=own_ends)
    assert found["window_start_a_fall_fails_short"] == 0
    assert found["window_end_b_rise_fails_short"] == 0
    assert (found["window_start_fails_short"], found["window_end_fails_short"]) == (3, 3)
    assert (found["window_start_holds"], found["window_end_holds"]) == (4, 4)


@pytest.mark.parametrize("dyn, holds", [(1.08, True), (1.0799, False)])
def test_start_holds_at_exactly_ninety_percent(tmp_path, monkeypatch, dyn, holds):
    monkeypatch.setattr(benches, "simulate", lambda *args, **kwargs: {"dyn_least": dyn, "dyn_start": 1.2})
    found, _ = benches.window_run("start", benches.window_levels("A_rise", "start"), 60 * PS, 60 * PS,
                                  (18.6e-12, 18.6e-12), 1e-15, corner(tmp_path), CELL, "case")
    assert found is holds


@pytest.mark.parametrize("z, dyn, holds", [(0.12, 1.08, True), (0.1201, 1.2, False), (0.0, 1.0799, False)])
def test_end_holds_with_z_and_dyn_at_their_limits(tmp_path, monkeypatch, z, dyn, holds):
    monkeypatch.setattr(benches, "simulate", lambda *args, **kwargs: {"z_peak": z, "dyn_back": dyn})
    found, _ = benches.window_run("end", benches.window_levels("A_rise", "end"), -10 * PS, -10 * PS,
                                  (18.6e-12, 18.6e-12), 1e-15, corner(tmp_path), CELL, "case")
    assert found is holds


def test_start_reads_the_lesser_dyn_in_both_orders(tmp_path, monkeypatch):
    for first, second in ((1.2, 1.0), (1.0, 1.2)):
        found = {"dyn_least": first, "dyn_start": second}
        monkeypatch.setattr(benches, "simulate", lambda *args, found=found, **kwargs: found)
        held, levels = benches.window_run("start", benches.window_levels("A_rise", "start"), 60 * PS, 60 * PS,
                                          (18.6e-12, 18.6e-12), 1e-15, corner(tmp_path), CELL, "case")
        assert (held, levels["dyn"]) == (False, 1.0)


def test_end_runs_share_their_clk(tmp_path, monkeypatch):
    _, calls = run_bench(tmp_path, monkeypatch)
    runs = {label: values for label, values in calls if label.startswith("window_end_b_fall")}
    value, short = runs["window_end_b_fall_value"], runs["window_end_b_fall_short"]
    assert (value["tfall"], value["trise"]) == (short["tfall"], short["trise"])
    assert short["end"] == pytest.approx(-17 * PS)
    # both edges start after the evaluation and end 1 ns before CLK rises
    data_ramp = value["dataslew"] / 0.6
    assert short["tfall"] + short["end"] - data_ramp / 2 > value["tup"]
    assert value["trise"] - (value["tfall"] + value["end"] + data_ramp / 2) >= 1e-9


@pytest.mark.parametrize("end", [-2.2e-9, -30 * PS, 0.0, 40 * PS])
def test_end_stimulus_keeps_its_order(end):
    slews = (2.5074e-9, 2.5074e-9)
    values = benches.end_stimulus(benches.window_levels("A_rise", "end"), end, benches.short_of(end), end,
                                  *slews, 1e-15)
    clock_ramp, data_ramp = slews[1] / 0.6, slews[0] / 0.6
    evaluated = values["tup"] + benches.FAST_SLEW / 0.6 / 2
    assert values["tfall"] - clock_ramp / 2 > evaluated
    assert values["tfall"] + benches.short_of(end) - data_ramp / 2 > evaluated
    assert values["trise"] > values["tfall"] + clock_ramp / 2
    benches.with_parameters(benches.DECKS["end"].read_text(), values)


def test_start_stimulus_fits_its_deck():
    values = benches.setup_stimulus(50 * PS, 60 * PS, 18.6e-12, 18.6e-12, 1e-15)
    values.update(benches.level_values(benches.window_levels("B_fall", "start")))
    text = benches.with_parameters(benches.DECKS["start"].read_text(), values)
    assert "afrom=0 ato=0 bfrom=1 bto=0" in text


def first_parameters(deck):
    line = next(line for line in deck.read_text().splitlines() if line.startswith(".param"))
    return {word.split("=")[0] for word in line.split()[1:]}


def test_driver_sets_every_parameter_of_the_first_line():
    start = benches.setup_stimulus(50 * PS, 60 * PS, 18.6e-12, 18.6e-12, 1e-15)
    start.update(benches.level_values(benches.window_levels("A_rise", "start")))
    end = benches.end_stimulus(benches.window_levels("A_rise", "end"), -80 * PS, -84 * PS, -80 * PS,
                               18.6e-12, 18.6e-12, 1e-15)
    assert set(start) == first_parameters(benches.DECKS["start"])
    assert set(end) == first_parameters(benches.DECKS["end"])


@pytest.mark.parametrize("text, data, message", [
    (None, {CELL: {"setups": sidecar()[CELL]["setups"]}}, "no window for"),
    (None, {"isb_dor8_ss_1": {}}, "no cell isb_dcmp4_ss_1"),
    (library_text().replace("cell (isb_dcmp4_ss_1)", "cell (isb_dcmp2_ss_1)"), None, "no cell isb_dcmp4_ss_1"),
    (library_text()[:400], None, "does not parse"),
    (library_text().replace("nom_voltage : 1.2", "nom_voltage : 1.08"), None, "nom_voltage"),
])
def test_bench_without_its_views_fails(tmp_path, monkeypatch, text, data, message):
    with pytest.raises(BenchError, match=message):
        run_bench(tmp_path, monkeypatch, text=text, data=data)


def test_bench_refuses_another_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "LIBRARIES", tmp_path)
    with pytest.raises(BenchError, match="window decks take"):
        benches.window_bench("isb_dor8_ss_1", corner(tmp_path))


def test_command_without_signoff_fails(monkeypatch, capsys):
    for name in benches.VARIABLES:
        monkeypatch.delenv(name, raising=False)
    assert benches.main(["window", CELL]) == 1
    assert "not set" in capsys.readouterr().err


# ngspice

def need_ngspice():
    if shutil.which("ngspice") is None or not NETLIST.is_file():
        pytest.fail("ngspice and the extracted netlist are needed (run signoff extract)")


def test_failing_ngspice_run_fails(tmp_path):
    need_ngspice()
    broken = tmp_path / "broken.spice"
    broken.write_text(f".subckt {CELL} {' '.join(benches.COMPARE_PORTS)}\nx1 a b missing_model\n.ends\n")
    with pytest.raises(BenchError, match="window_end_case"):
        benches.window_run("end", benches.window_levels("A_rise", "end"), 100 * PS, 100 * PS,
                           (18.6e-12, 18.6e-12), 1e-15, corner(tmp_path, broken), CELL, "window_end_case")


def test_end_deck_on_the_extracted_cell(tmp_path):
    # an edge 300 ps after the CLK fall, well past the end: Z stays low and DYN precharged
    need_ngspice()
    held, levels = benches.window_run("end", benches.window_levels("B_fall", "end"), 300 * PS, 300 * PS,
                                      (18.6e-12, 18.6e-12), 1e-15, corner(tmp_path, NETLIST), CELL, "late")
    assert held
    assert levels["z"] < 0.05 and levels["dyn"] > 1.15


# second simulation: liberty and sidecar

def test_ends_read_from_hold_falling():
    ends = crosscheck.window_ends(cell_of(library_text()))
    assert ends == pytest.approx({kind: value * PS for kind, value in ENDS.items()})


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_falling;", "timing_type : hold_rising;", "0 timing groups"),
    ('values ("-0.0125")', 'values ("-0.013")', "different hold_falling rise_constraints"),
    ('fall_constraint (scalar) { values ("-0.02"); }', 'fall_constraint (tmpl) { values ("-0.02, -0.03"); }',
     "not one scalar"),
    ('values ("-0.0125")', 'values ("x")', "cannot read"),
])
def test_garbled_ends_fail(old, new, message):
    text = library_text()
    assert old in text
    with pytest.raises(CheckError, match=message):
        crosscheck.window_ends(cell_of(text.replace(old, new, 1)))


@pytest.mark.parametrize("ends, kind", [
    ({"A_rise": -12e-12, "A_fall": -20e-12}, "A_rise"),
    ({"A_fall": -20e-12, "A_rise": -12e-12}, "A_rise"),
    ({"B_rise": 3e-12, "B_fall": -1e-12}, "B_rise"),
    ({"B_fall": -1e-12, "B_rise": 3e-12}, "B_rise"),
    ({"A_rise": -5e-12, "B_fall": -5e-12}, "A_rise"),
])
def test_latest_end_in_either_order(ends, kind):
    assert crosscheck.latest(ends)[0] == kind


@pytest.mark.parametrize("ends", [{}, {"A_rise": math.nan}])
def test_latest_of_nothing_fails(ends):
    with pytest.raises(CheckError):
        crosscheck.latest(ends)


def test_window_entry_checks_the_kind(tmp_path):
    path = tmp_path / "lib.json"
    path.write_text(json.dumps(sidecar()))
    found = crosscheck.window_entry(path, CELL, "B_rise", ENDS["B_rise"] * PS)
    assert found == (SLEWS["data_slew"], SLEWS["clock_slew"], SLEWS["load"])


@pytest.mark.parametrize("change, message", [
    (lambda data: data[CELL]["window"].pop("B_rise"), "is missing"),
    (lambda data: data[CELL].pop("window"), "is missing"),
    (lambda data: data[CELL]["window"]["B_rise"].update(value=8.75e-12), "the Liberty end"),
    (lambda data: data[CELL]["window"]["B_rise"].update(edge="fall"), "edge is"),
    (lambda data: data[CELL]["window"]["B_rise"].update(held={f"A{bit}": 1 for bit in range(4)}), "held is"),
    (lambda data: data[CELL]["window"]["B_rise"].update(inputs=["A0", "A1", "A2", "A3"]), "inputs are"),
    (lambda data: data[CELL]["window"]["B_rise"].update(clock_slew="329p"), "not a number"),
    (lambda data: data[CELL]["window"]["B_rise"].update(load=-1e-15), "load is"),
])
def test_garbled_window_entry_fails(tmp_path, change, message):
    data = sidecar()
    change(data)
    path = tmp_path / "lib.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CheckError, match=message):
        crosscheck.window_entry(path, CELL, "B_rise", ENDS["B_rise"] * PS)


@pytest.mark.parametrize("text, message", [(None, "missing"), ("{", "does not parse")])
def test_missing_or_garbled_sidecar_fails(tmp_path, text, message):
    path = tmp_path / "lib.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=message):
        crosscheck.window_entry(path, CELL, "B_rise", ENDS["B_rise"] * PS)


# second simulation: the sweep

def test_offsets_are_fixed_steps_about_the_end():
    offsets = crosscheck.sweep_offsets(-8.75e-12)
    steps = {round((later - earlier) / PS, 9) for earlier, later in zip(offsets, offsets[1:])}
    assert steps == {crosscheck.SWEEP_STEP / PS}
    assert offsets[len(offsets) // 2] == -8.75e-12
    assert offsets[0] == pytest.approx(-8.75e-12 - crosscheck.SWEEP_SPAN)


def test_first_hold_after_the_last_failure():
    offsets = [index * PS for index in range(6)]
    assert crosscheck.first_hold(offsets, [False, False, True, True, True, True]) == (2 * PS, 0)
    assert crosscheck.first_hold(offsets, [False, True, False, True, True, True]) == (3 * PS, 1)


@pytest.mark.parametrize("holds, message", [
    ([True, True, True], "first holds"),
    ([False, False, False], "last fails"),
    ([False, True], "2 results for 3"),
])
def test_sweep_that_does_not_cross_fails(holds, message):
    with pytest.raises(CheckError, match=message):
        crosscheck.first_hold([0.0, PS, 2 * PS], holds)


def spec_limits(name):
    rows = tomllib.loads((ROOT / "signoff" / "isobleed.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == name]
    return row["min"], row["max"]


def sweep_case(tmp_path, monkeypatch, own_ends=ENDS, stated=ENDS, runs=None, files=None):
    """The check on a stand-in for the sweep deck, whose cell holds from its own end (ps) of each kind on."""
    write_views(tmp_path / "lib", "isobleed_typ_1p20V_25C", library_text(ends=stated), sidecar(ends=stated))
    environment_values = environment(tmp_path)
    kept = files

    def simulate(deck, folder, files):
        assert deck == "window_sweep.sp"
        if kept is not None:
            kept.update(files)
        point = files["point.spice"]
        levels = dict(word.split("=") for word in point.splitlines()[0].split()[1:])
        (kind,) = [kind for kind in crosscheck.WINDOW_KINDS
                   if all(levels[f"{operand.lower()}_{side}"] == str(pair[index])
                          for operand, pair in crosscheck.end_levels(kind).items()
                          for index, side in enumerate(("from", "to")))]
        own = own_ends[kind] * PS
        offsets = [float(word) for word in point.split("set offsets = (")[1].split(")")[0].split()]
        found = {"offset": offsets,
                 "z_peak": [0.0 if offset >= own - 1e-18 else 0.7 for offset in offsets],
                 "dyn_back": [1.2 if offset >= own - 1e-18 else 0.3 for offset in offsets]}
        return runs(found) if runs else found

    monkeypatch.setattr(crosscheck, "simulate", simulate)
    return crosscheck.window(CELL, environment_values, tmp_path / "lib" / "isobleed_typ_1p20V_25C.lib")


def test_sweep_agrees_with_the_stated_end(tmp_path, monkeypatch):
    found = sweep_case(tmp_path, monkeypatch, dict(ENDS, B_rise=-8.9))
    low, high = spec_limits("window_end_dcmp4")
    assert found["sweep_b_rise_ps"] == pytest.approx(-8.75)
    assert not any(name.startswith("sweep_") and name != "sweep_b_rise_ps" for name in found)
    assert low <= found["difference_ps"] <= high
    assert found["liberty_a_fall_ps"] == pytest.approx(-20.0)


@pytest.mark.parametrize("own", [
    ENDS["B_rise"] / 2,        # the end stated at twice the cell's
    -ENDS["B_rise"],           # the sign lost
])
def test_end_off_by_a_factor_or_sign_fails_the_row(tmp_path, monkeypatch, own):
    low, high = spec_limits("window_end_dcmp4")
    try:
        found = sweep_case(tmp_path, monkeypatch, dict(ENDS, B_rise=own))
    except CheckError as err:
        assert "does not cross" in str(err)
        return
    assert not low <= found["difference_ps"] <= high


def test_end_just_past_each_limit_of_the_row_fails(tmp_path, monkeypatch):
    low, high = spec_limits("window_end_dcmp4")
    step = crosscheck.SWEEP_STEP / PS
    for limit, beyond in ((high, high + step), (low, low - step)):
        inside = sweep_case(tmp_path, monkeypatch, dict(ENDS, B_rise=ENDS["B_rise"] + limit))
        assert inside["difference_ps"] == pytest.approx(limit)
        outside = sweep_case(tmp_path, monkeypatch, dict(ENDS, B_rise=ENDS["B_rise"] + beyond))
        assert not low <= outside["difference_ps"] <= high


def test_swapped_edges_fail_the_row(tmp_path, monkeypatch):
    # the B ends stated the wrong way round: the latest is then B fall, which the cell ends at -15 ps
    low, high = spec_limits("window_end_dcmp4")
    swapped = dict(ENDS, B_rise=ENDS["B_fall"], B_fall=ENDS["B_rise"])
    found = sweep_case(tmp_path, monkeypatch, stated=swapped)
    assert ENDS["B_fall"] <= found["sweep_b_fall_ps"] < ENDS["B_fall"] + crosscheck.SWEEP_STEP / PS
    assert not low <= found["difference_ps"] <= high


def test_sweep_with_a_point_missing_fails(tmp_path, monkeypatch):
    def drop(found):
        found["z_peak"] = found["z_peak"][:-1]
        return found
    with pytest.raises(CheckError, match="printed"):
        sweep_case(tmp_path, monkeypatch, runs=drop)


def test_sweep_run_at_other_offsets_fails(tmp_path, monkeypatch):
    def shifted(found):
        found["offset"] = [offset + PS for offset in found["offset"]]
        return found
    with pytest.raises(CheckError, match="in place of"):
        sweep_case(tmp_path, monkeypatch, runs=shifted)


def test_sweep_deck_gets_every_parameter(tmp_path, monkeypatch):
    files = {}
    sweep_case(tmp_path, monkeypatch, files=files)
    deck = (crosscheck.CHECKS / "window_sweep.sp").read_text()
    used, defined = deck_names(deck, files["point.spice"])
    assert used - {"max"} <= defined
    assert "set offsets = (" in files["point.spice"]


def test_sweep_command_fails_without_signoff(capsys):
    assert crosscheck.main(["window", CELL], environment={}) == 1
    assert "not set" in capsys.readouterr().err
