import json
import shutil
import tomllib

import pytest
from helpers import deck_names, liberty_head
from liberty.parser import parse_liberty

from isobleed import ROOT, crosscheck
from isobleed.crosscheck import CheckError
from isobleed.ngspice import corner_text

CELL = "isb_dcmp4_ss_1"
PS = 1e-12
FF = 1e-15
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
BUILT = ROOT / "build" / "lib" / "isobleed_typ_1p20V_25C.lib"

# bit 0 mismatched by leg a (A = 15, B = 14), the others matched high
SINGLE = {"A0": 1, "A1": 1, "A2": 1, "A3": 1, "B0": 0, "B1": 1, "B2": 1, "B3": 1}
BITS = [(f"A{bit}", f"B{bit}") for bit in range(4)]
SINGLE_WHEN = " | ".join("(" + "&".join(f"({a}^{b})" if index == chosen else f"!({a}^{b})"
                                        for index, (a, b) in enumerate(BITS)) + ")" for chosen in range(4))
SEVERAL_WHEN = f"({' | '.join(f'({a}^{b})' for a, b in BITS)}) & !({SINGLE_WHEN})"

# rise_transition tables in ns on an index of 18.6 and 96.6 ps, 1 and 12.2 fF; the several-leg
# table reads twice the single-leg one, so that a swap shows
SLEWS_NS = (0.0186, 0.0966)
LOADS_PF = (0.001, 0.0122)
SINGLE_TABLE = ((0.100, 0.200), (0.110, 0.210))


def arc(when, table):
    rows = ", \\\n".join(f'"{", ".join(f"{value:g}" for value in row)}"' for row in table)
    return (f'      timing () {{\n        related_pin : "CLK";\n        timing_type : rising_edge;\n'
            f'        when : "{when}";\n        rise_transition (delay_template) {{\n'
            f'          index_1 ("{", ".join(map(str, SLEWS_NS))}");\n'
            f'          index_2 ("{", ".join(map(str, LOADS_PF))}");\n'
            f'          values ({rows});\n        }}\n      }}\n')


def library_text(single=SINGLE_TABLE, several_first=False):
    several = tuple(tuple(2 * value for value in row) for row in single)
    arcs = [arc(SINGLE_WHEN, single), arc(SEVERAL_WHEN, several)]
    if several_first:
        arcs.reverse()
    head = liberty_head("transition_case", CELL) + "    pin (Z) {\n      direction : output;\n"
    return head + "".join(arcs) + "    }\n  }\n}\n"


def cell_of(text):
    return crosscheck.cell_group(parse_liberty(text), CELL)


def table_value(slew, load):
    """The single-leg table's bilinear value, in s."""
    u = (slew / 1e-9 - SLEWS_NS[0]) / (SLEWS_NS[1] - SLEWS_NS[0])
    v = (load / 1e-12 - LOADS_PF[0]) / (LOADS_PF[1] - LOADS_PF[0])
    (a, b), (c, d) = SINGLE_TABLE
    return ((a * (1 - v) + b * v) * (1 - u) + (c * (1 - v) + d * v) * u) * 1e-9


def write_views(folder, text=None, data=None):
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "isobleed_typ_1p20V_25C.lib"
    library.write_text(library_text() if text is None else text)
    library.with_suffix(".json").write_text(json.dumps({CELL: {"leg_state": SINGLE}} if data is None else data))
    return library


def environment(tmp_path, netlist=None):
    header = tmp_path / "header.spice"
    header.write_text(corner_text("tt"))
    if netlist is None:
        netlist = tmp_path / "cells.spice"
        netlist.write_text(f".subckt {CELL} {' '.join(crosscheck.COMPARE_PORTS)}\n.ends\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def spec_limit():
    rows = tomllib.loads((ROOT / "signoff" / "isobleed.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "clock_rise_transition_dcmp4"]
    assert "min" not in row
    return row["max"]


# the arc and its table

@pytest.mark.parametrize("several_first", [False, True])
def test_single_leg_arc_in_either_order(several_first):
    group = crosscheck.single_leg_arc(cell_of(library_text(several_first=several_first)), SINGLE)
    slews, loads, values = crosscheck.delay_table(group, "rise_transition")
    assert values[0][0] == pytest.approx(0.1e-9)
    assert slews == pytest.approx([18.6 * PS, 96.6 * PS]) and loads == pytest.approx([1 * FF, 12.2 * FF])


def test_state_with_two_bits_mismatched_fails():
    with pytest.raises(CheckError, match="mismatches 2 bits"):
        crosscheck.single_leg_arc(cell_of(library_text()), dict(SINGLE, B1=0))


@pytest.mark.parametrize("old, new, message", [
    (SEVERAL_WHEN, SINGLE_WHEN, "2 CLK to Z rising_edge groups hold"),
    (SINGLE_WHEN, SEVERAL_WHEN, "0 CLK to Z rising_edge groups hold"),
    (f'        when : "{SINGLE_WHEN}";\n', "", "has no when"),
    (SINGLE_WHEN, SINGLE_WHEN.replace("&", "#", 1), "cannot read"),
])
def test_garbled_arcs_fail(old, new, message):
    text = library_text()
    assert old in text
    with pytest.raises(CheckError, match=message):
        crosscheck.single_leg_arc(cell_of(text.replace(old, new, 1)), SINGLE)


@pytest.mark.parametrize("old, new, message", [
    ('"0.1, 0.2"', '"0.1, x"', "cannot read"),
    ('"0.1, 0.2", \\\n"0.11, 0.21"', '"0.1, 0.2"', "values on a 2x2 index"),
    ("rise_transition", "fall_transition", "0 rise_transition tables"),
])
def test_garbled_table_fails(old, new, message):
    text = library_text()
    assert old in text
    group = crosscheck.single_leg_arc(cell_of(text.replace(old, new, 1)), SINGLE)
    with pytest.raises(CheckError, match=message):
        crosscheck.delay_table(group, "rise_transition")


def test_between_is_bilinear_inside_the_index():
    slews, loads, values = crosscheck.delay_table(crosscheck.single_leg_arc(cell_of(library_text()), SINGLE),
                                                  "rise_transition")
    for slew, load in ((50 * PS, 5 * FF), (18.6 * PS, 12.2 * FF), (96.6 * PS, 1 * FF)):
        assert crosscheck.between(slews, loads, values, slew, load) == pytest.approx(table_value(slew, load))


@pytest.mark.parametrize("slew, load", [(18.5 * PS, 5 * FF), (96.7 * PS, 5 * FF), (50 * PS, 0.9 * FF),
                                        (50 * PS, 12.3 * FF)])
def test_between_refuses_a_point_outside(slew, load):
    slews, loads, values = [18.6 * PS, 96.6 * PS], [1 * FF, 12.2 * FF], [[1.0, 2.0], [3.0, 4.0]]
    with pytest.raises(CheckError, match="outside"):
        crosscheck.between(slews, loads, values, slew, load)


# the allowance

@pytest.mark.parametrize("table, inside", [
    (200 * PS * 1.05 * (1 - 1e-6), True), (200 * PS * 1.05 * (1 + 1e-6), False),
    (200 * PS * 0.95 * (1 + 1e-6), True), (200 * PS * 0.95 * (1 - 1e-6), False),
    (20 * PS + 2 * PS * (1 - 1e-6), True), (20 * PS + 2 * PS * (1 + 1e-6), False),
])
def test_share_just_inside_and_past_the_allowance(table, inside):
    assert (crosscheck.worst_share([(table, 200 * PS if table > 100 * PS else 20 * PS)]) <= spec_limit()) == inside


@pytest.mark.parametrize("pairs", [
    [(188 * PS, 200 * PS), (104 * PS, 100 * PS)],
    [(104 * PS, 100 * PS), (188 * PS, 200 * PS)],
])
def test_worst_share_in_either_order(pairs):
    assert crosscheck.worst_share(pairs) == pytest.approx(1.2)


@pytest.mark.parametrize("pairs", [[], [(float("nan"), 1e-10)], [(1e-10, 0.0)]])
def test_worst_share_of_nothing_or_garbage_fails(pairs):
    with pytest.raises(CheckError):
        crosscheck.worst_share(pairs)


# the sidecar

@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("{", "does not parse"),
    (json.dumps({CELL: {}}), "leg_state is None"),
    (json.dumps({CELL: {"leg_state": {**SINGLE, "A0": 2}}}), "leg_state is"),
    (json.dumps({CELL: {"leg_state": {**SINGLE, "A0": True}}}), "leg_state is"),
    (json.dumps({CELL: {"leg_state": {pin: level for pin, level in SINGLE.items() if pin != "B3"}}}), "leg_state is"),
])
def test_missing_or_garbled_sidecar_fails(tmp_path, text, message):
    path = tmp_path / "lib.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=message):
        crosscheck.leg_levels(path, CELL)


# the bench, on a stand-in for ngspice

def stand_in(shift=None, printed=None, kept=None):
    """Prints what clock_rise_slew.sp prints for each slew of point.spice: Z from 20% to 80% in the
    table's value times (1 + shift), shift keyed by the slew in ps, and what printed changes."""
    def simulate(deck, folder, files):
        assert deck == "clock_rise_slew.sp"
        if kept is not None:
            kept.update(files)
        point = files["point.spice"]
        slews = [float(word) for word in point.split("set slews = (")[1].split(")")[0].split()]
        found = {name: [] for name in ("slew", "z_before", "z_after", "t_in", "t_low", "t_mid", "t_high")}
        for slew in slews:
            width = table_value(slew, 5 * FF) * (1 + (shift or {}).get(round(slew / PS, 1), 0.0))
            found["slew"].append(slew)
            found["z_before"].append(0.01)
            found["z_after"].append(1.19)
            found["t_in"].append(0.5e-9)
            found["t_low"].append(1.0e-9)
            found["t_mid"].append(1.0e-9 + width / 2)
            found["t_high"].append(1.0e-9 + width)
        if printed:
            printed(found)
        return found
    return simulate


def bench(tmp_path, monkeypatch, text=None, data=None, **changes):
    library = write_views(tmp_path / "lib", text, data)
    monkeypatch.setattr(crosscheck, "simulate", stand_in(**changes))
    return crosscheck.transition(CELL, environment(tmp_path), library)


def test_bench_reads_the_table_between_points(tmp_path, monkeypatch):
    found = bench(tmp_path, monkeypatch)
    assert found["liberty_18p6_ps"] == pytest.approx(table_value(18.6 * PS, 5 * FF) / PS)
    assert found["liberty_50p0_ps"] == pytest.approx(table_value(50 * PS, 5 * FF) / PS)
    assert found["error_50p0_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["delay_50p0_ps"] == pytest.approx(500 + found["simulated_50p0_ps"] / 2)
    assert found["worst_share"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("slew", [18.6, 50.0])
def test_bench_just_past_the_allowance_at_either_slew_fails_the_row(tmp_path, monkeypatch, slew):
    # a simulated slew 5.26% above the table is 4.997% off it, one 5.31% above 5.04%
    inside = bench(tmp_path, monkeypatch, shift={slew: 0.0526})
    assert inside["worst_share"] <= spec_limit()
    outside = bench(tmp_path, monkeypatch, shift={slew: 0.0531})
    assert outside["worst_share"] > spec_limit()


def test_bench_takes_the_single_leg_table_not_the_other(tmp_path, monkeypatch):
    # the tables swapped: the bench reads the several-leg values, twice the cell's
    text = library_text().replace(SINGLE_WHEN, "@").replace(SEVERAL_WHEN, SINGLE_WHEN).replace("@", SEVERAL_WHEN)
    found = bench(tmp_path, monkeypatch, text=text)
    assert found["worst_share"] > spec_limit()


@pytest.mark.parametrize("change, message", [
    (lambda found: found["t_high"].pop(), "printed"),
    (lambda found: found["slew"].__setitem__(0, 20e-12), "in place of"),
    (lambda found: found["z_before"].__setitem__(1, 0.7), "before the CLK rise"),
    (lambda found: found["z_after"].__setitem__(0, 0.9), "after the evaluation"),
    (lambda found: found["t_low"].__setitem__(0, 2e-9), "out of order"),
])
def test_bench_on_a_garbled_run_fails(tmp_path, monkeypatch, change, message):
    with pytest.raises(CheckError, match=message):
        bench(tmp_path, monkeypatch, printed=change)


def test_bench_refuses_another_cell(tmp_path, monkeypatch):
    library = write_views(tmp_path / "lib")
    with pytest.raises(CheckError, match="stack-scheme compare"):
        crosscheck.transition("isb_dor8_ss_1", environment(tmp_path), library)


def test_bench_on_other_slew_thresholds_fails(tmp_path, monkeypatch):
    text = library_text().replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90")
    with pytest.raises(CheckError, match="20% to 80%"):
        bench(tmp_path, monkeypatch, text=text)


def test_deck_gets_every_parameter(tmp_path, monkeypatch):
    files = {}
    bench(tmp_path, monkeypatch, kept=files)
    deck = (crosscheck.CHECKS / "clock_rise_slew.sp").read_text()
    used, defined = deck_names(deck, files["point.spice"])
    assert used <= defined
    assert "set slews = ( 1.86e-11 5e-11 )" in files["point.spice"]


def test_command_fails_without_signoff(capsys):
    assert crosscheck.main(["transition", CELL], environment={}) == 1
    assert "not set" in capsys.readouterr().err


# the deck itself, on the extracted cell and the built Liberty at tt

def test_deck_on_the_extracted_cell_reads_near_the_table(tmp_path):
    if shutil.which("ngspice") is None or not NETLIST.is_file() or not BUILT.is_file():
        pytest.fail("ngspice, the extracted netlist and the built Liberty are needed (make lib)")
    found = crosscheck.transition(CELL, environment(tmp_path, NETLIST), BUILT)
    # a swapped edge or a slew read at other thresholds would be far off the table
    for label in ("18p6", "50p0"):
        assert abs(found[f"error_{label}_pct"]) < 10
        assert 50 < found[f"simulated_{label}_ps"] < 500
        assert found[f"delay_{label}_ps"] > found[f"simulated_{label}_ps"]
