from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from isobleed import ROOT
from isobleed import latch_char as lc
from isobleed import latch_hold as lh
from isobleed.characterise import FAST, START, CharacteriseError, Cell, Table, analysis, deck, full, liberty, parameters
from isobleed.crosscheck import CheckError, read_library
from isobleed.session import Session

VDD = 1.2
KIT_LATCH = "sg13g2_dlhq_1"
EXTRACTED = ROOT / "build" / "extracted"


def latch(netlist=Path("build/extracted/latch.spice")):
    return Cell("latch", ["Q", "D", "GATE", "VDD", "VSS"], netlist, ["D", "GATE"], "Q", "static", "latch")


def crossing(level_at, times):
    """Times at which a piecewise-linear waveform crosses a level, in order."""
    found = []
    for (t0, v0), (t1, v1) in zip(times, times[1:]):
        if (v0 - level_at) * (v1 - level_at) < 0:
            found.append(t0 + (level_at - v0) / (v1 - v0) * (t1 - t0))
    return found


# setup: Q takes the new value within 1% of its delay with D early

def race(delay, level, rising=True):
    return {"t_in": 1e-9, "t_mid": 1e-9 + delay, "level_end": level, "q_far": level}


@pytest.mark.parametrize("rising, level", [(True, VDD), (False, 0.0)])
def test_setup_holds_just_inside_the_push_out(rising, level):
    assert lc.captured(race(100e-12 * 1.0099, level), 100e-12, rising, VDD)


@pytest.mark.parametrize("rising, level", [(True, VDD), (False, 0.0)])
def test_setup_fails_just_past_the_push_out(rising, level):
    assert not lc.captured(race(100e-12 * 1.0101, level), 100e-12, rising, VDD)


@pytest.mark.parametrize("rising, level", [(True, 0.0), (False, VDD)])
def test_setup_fails_where_q_keeps_the_old_value(rising, level):
    assert not lc.captured(race(100e-12, level), 100e-12, rising, VDD)


@pytest.mark.parametrize("rising", [True, False])
def test_setup_fails_where_q_never_settles(rising):
    assert not lc.captured(race(100e-12, 0.5 * VDD), 100e-12, rising, VDD)


def test_setup_fails_where_q_never_crosses():
    figures = race(100e-12, VDD)
    del figures["t_mid"]
    assert not lc.captured(figures, 100e-12, True, VDD)


@pytest.mark.parametrize("name", ["level_end", "t_in"])
def test_setup_with_a_measure_missing_raises(name):
    figures = race(100e-12, VDD)
    del figures[name]
    with pytest.raises(CharacteriseError, match=f"printed no {name}"):
        lc.captured(figures, 100e-12, True, VDD)


def test_reference_delay_is_d_to_q():
    assert lc.reference_delay(race(123e-12, 0.0), False, VDD) == pytest.approx(123e-12)


@pytest.mark.parametrize("level", [0.0, 0.5 * VDD])
def test_reference_where_q_does_not_follow_raises(level):
    with pytest.raises(CharacteriseError, match="does not follow"):
        lc.reference_delay(race(100e-12, level), True, VDD)


def test_reference_without_a_crossing_raises():
    figures = race(100e-12, VDD)
    del figures["t_mid"]
    with pytest.raises(CharacteriseError, match="does not follow"):
        lc.reference_delay(figures, True, VDD)


# hold: Q keeps the old value with a glitch under 10% of VDD

@pytest.mark.parametrize("rising, old, toward", [(True, 0.0, 1), (False, VDD, -1)])
def test_hold_holds_just_inside_the_glitch(rising, old, toward):
    figures = {"level_end": old, "q_far": old + toward * 0.0999 * VDD}
    assert lc.kept(figures, rising, VDD)


@pytest.mark.parametrize("rising, old, toward", [(True, 0.0, 1), (False, VDD, -1)])
def test_hold_fails_just_past_the_glitch(rising, old, toward):
    figures = {"level_end": old, "q_far": old + toward * 0.1001 * VDD}
    assert not lc.kept(figures, rising, VDD)


@pytest.mark.parametrize("rising, new", [(True, VDD), (False, 0.0)])
def test_hold_fails_where_q_takes_the_new_value(rising, new):
    assert not lc.kept({"level_end": new, "q_far": new}, rising, VDD)


def test_hold_fails_where_q_never_settles():
    # a glitch under the limit, but Q left between the rails
    assert not lc.kept({"level_end": 0.5 * VDD, "q_far": 0.05 * VDD}, True, VDD)


@pytest.mark.parametrize("name", ["level_end", "q_far"])
def test_hold_with_a_measure_missing_raises(name):
    figures = {"level_end": 0.0, "q_far": 0.0}
    del figures[name]
    with pytest.raises(CharacteriseError, match=f"printed no {name}"):
        lc.kept(figures, True, VDD)


# pulse

@pytest.mark.parametrize("rising, old, new", [(True, 0.0, VDD), (False, VDD, 0.0)])
def test_pulse_passes_when_q_ends_at_the_new_value(rising, old, new):
    assert lc.passed({"level_start": old, "level_end": new}, rising, VDD)
    assert not lc.passed({"level_start": old, "level_end": old}, rising, VDD)
    assert not lc.passed({"level_start": old, "level_end": 0.5 * VDD}, rising, VDD)


def test_pulse_from_the_wrong_level_raises():
    with pytest.raises(CharacteriseError, match="before the pulse"):
        lc.passed({"level_start": VDD, "level_end": VDD}, True, VDD)


def test_pulse_with_a_measure_missing_raises():
    with pytest.raises(CharacteriseError, match="printed no level_end"):
        lc.passed({"level_start": 0.0}, True, VDD)


@pytest.mark.parametrize("width, slew", [(0.4e-9, 2.5074e-9), (1e-9, 18.6e-12), (5e-9, 2.5074e-9)])
def test_high_pulse_is_width_wide_at_half_swing(width, slew):
    shape = [(0.0, 0.0), *lc.high_pulse(1e-9, slew, width, VDD), (20e-9, 0.0)]
    up, down = crossing(VDD / 2, shape)
    assert down - up == pytest.approx(width, rel=1e-9)
    assert shape[1][1] == 0.0 and shape[-2][1] == 0.0


# worst-of picks

def search(values, runs=1):
    # entries as the fine settings left them
    return {"load": 1e-15, "values": [[*entry, True] for entry in values], "runs": runs}


@pytest.mark.parametrize("rise, fall, edge", [(30e-12, 20e-12, "rise"), (20e-12, 30e-12, "fall")])
def test_binding_entry_is_the_greatest_of_either_edge(rise, fall, edge):
    found = lc.binding(search([[1e-11, 2e-11, rise]]), search([[3e-11, 4e-11, fall]]))
    assert found["edge"] == edge
    assert found["value"] == max(rise, fall)
    assert (found["data_slew"], found["clock_slew"]) == ((1e-11, 2e-11) if edge == "rise" else (3e-11, 4e-11))


@pytest.mark.parametrize("first, second, pair", [(-5e-12, 7e-12, (2e-11, 2e-11)), (7e-12, -5e-12, (1e-11, 1e-11))])
def test_binding_pair_in_both_orders_within_a_table(first, second, pair):
    found = lc.binding(search([[1e-11, 1e-11, first], [2e-11, 2e-11, second]]), search([[1e-11, 1e-11, -1e-9]]))
    assert (found["data_slew"], found["clock_slew"]) == pair


def test_binding_counts_the_runs_of_both_edges():
    assert lc.binding(search([[1e-11, 1e-11, 0.0]], 7), search([[1e-11, 1e-11, 0.0]], 5))["runs"] == 12


def test_binding_of_empty_tables_raises():
    with pytest.raises(CharacteriseError):
        lc.binding(search([]), search([]))


# stimulus

@pytest.mark.parametrize("gap", [-4e-9, -0.3e-9, 0.0, 0.2e-9, 4e-9])
@pytest.mark.parametrize("data_slew, clock_slew", [(18.6e-12, 2.5074e-9), (2.5074e-9, 18.6e-12)])
def test_race_point_puts_the_d_edge_gap_after_the_clock_fall(gap, data_slew, clock_slew):
    point = lc.race_point(latch(), "tt", True, gap, data_slew, clock_slew, 1e-15)
    clock, data = point.sources["GATE"], point.sources["D"]
    for source in (clock, data):
        times = [time for time, _ in source]
        assert times[0] == START and all(later > earlier for earlier, later in zip(times, times[1:]))
    (clock_half,) = crossing(VDD / 2, clock)
    (data_half,) = crossing(VDD / 2, data)
    assert data_half - clock_half == pytest.approx(gap, abs=1e-15)
    assert point.stop > max(clock[-1][0], data[-1][0])
    assert [level for _, level in data] == [0, 0, VDD] and [level for _, level in clock] == [VDD, VDD, 0]


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_race_ends_put_d_off_the_clock_ramp(kind):
    data_slew, clock_slew = 0.51636e-9, 1.263e-9
    safe, unsafe = lc.race_ends(kind, data_slew, clock_slew, 1e-15, latch())
    for value, settled_before in ((safe, kind == "setup"), (unsafe, kind == "hold")):
        gap = -value if kind == "setup" else value
        point = lc.race_point(latch(), "tt", True, gap, data_slew, clock_slew, 1e-15)
        clock, data = point.sources["GATE"], point.sources["D"]
        if settled_before:
            assert data[-1][0] < clock[1][0]
        else:
            assert data[1][0] > clock[-1][0]


def test_clock_open_raises_clk_twice_with_d_moved_while_closed():
    point = lc.clock_open(latch(), "tt", 0.1e-9, 5e-15)
    clock, data = point.sources["GATE"], point.sources["D"]
    rises = crossing(VDD / 2, clock)[1::2]
    moves = crossing(VDD / 2, data)
    falls = crossing(VDD / 2, clock)[0::2]
    assert len(rises) == 2 and len(moves) == 2 and len(falls) == 2
    for fall, move, rise in zip(falls, moves, rises):
        assert fall < move < rise
    assert clock[4][0] - clock[3][0] == pytest.approx(full(0.1e-9))
    assert data[2][0] - data[1][0] == pytest.approx(full(FAST))


@pytest.mark.parametrize("pin, home", [("D", None), ("GATE", VDD)])
@pytest.mark.parametrize("level", [0, 1])
def test_passive_point_moves_the_pin_away_from_its_standing_level(pin, home, level):
    point = lc.passive_point(latch(), "tt", pin, level, 0.3294e-9)
    levels = [volts for _, volts in point.sources[pin]]
    start = VDD * level if home is None else home
    assert levels == [start, start, VDD - start, VDD - start, start]
    if pin == "D":
        assert point.sources["GATE"][-1][1] == 0 and point.sources["GATE"][-1][0] < point.sources["D"][1][0]
    else:
        assert point.sources["D"] == [(START, VDD * level)]


def test_latch_states_are_the_kits_six():
    whens = [when for when, _, _ in lc.latch_states(latch())]
    assert whens == ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]


def test_energies_take_the_quiet_current_out():
    first, second = lc.energies({"q_supply_a": -10e-15, "q_supply_b": -4e-15, "i_quiet": -1e-9}, VDD, 2e-9)
    assert first == pytest.approx(VDD * (10e-15 - 2e-18))
    assert second == pytest.approx(VDD * (4e-15 - 2e-18))


def test_energies_with_a_measure_missing_raise():
    with pytest.raises(CharacteriseError, match="printed no i_quiet"):
        lc.energies({"q_supply_a": 0.0, "q_supply_b": 0.0}, VDD, 1e-9)


# netlists and the kit's Liberty

NETLIST = """* latch
.subckt latch Q D GATE VDD VSS
X0 qint gate_b net9 VSS sg13_lv_nmos ad=0.1p pd=1u w=0.42u l=0.13u
X1 Q qint VDD VDD sg13_lv_pmos w=1u l=0.13u
Cw0 qint gate_b 1e-17
Rw1 net9 net9a 12.5
.ends
.subckt other A B
X0 hidden A B B sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_internal_nets_in_order_of_use(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text(NETLIST)
    assert lc.internal_nets(path, "latch", ["Q", "D", "GATE", "VDD", "VSS"]) == ["qint", "gate_b", "net9", "net9a"]


@pytest.mark.parametrize("line, message", [("D0 qint VSS dio\n", "cannot read"), ("", "no internal net")])
def test_internal_nets_of_a_garbled_netlist_raise(tmp_path, line, message):
    path = tmp_path / "latch.spice"
    text = NETLIST if line else ".subckt latch Q D GATE VDD VSS\nX0 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    path.write_text(text.replace("Cw0", line + "Cw0"))
    with pytest.raises(CharacteriseError, match=message):
        lc.internal_nets(path, "latch", ["Q", "D", "GATE", "VDD", "VSS"])


KIT_TEXT = """library (kit) {{
  lu_table_template (CONSTRAINT_4x4) {{
    variable_1 : {first};
    variable_2 : {second};
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 1.263, 2.5074");
  }}
  cell (dl) {{
    area : 30.8448;
    pin (Q) {{ direction : "output"; function : "IQ"; }}
    pin (D) {{ direction : "input"; }}
    pin (G) {{ direction : "input"; clock : true; }}
    latch (IQ,IQN) {{ enable : "{enable}"; data_in : "D"; }}
  }}
}}
"""


def kit(first="constrained_pin_transition", second="related_pin_transition", enable="G"):
    library = parse_liberty(KIT_TEXT.format(first=first, second=second, enable=enable))
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    (cell,) = library.get_groups("cell")
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    return templates, cell, pins


def test_constraint_index_in_the_templates_order():
    found = lc.constraint_index(kit()[0])
    assert found["constrained"] == pytest.approx([18.6e-12, 516.36e-12])
    assert found["related"] == pytest.approx([18.6e-12, 1.263e-9, 2.5074e-9])


def test_constraint_index_with_exchanged_variables():
    found = lc.constraint_index(kit("related_pin_transition", "constrained_pin_transition")[0])
    assert found["related"] == pytest.approx([18.6e-12, 516.36e-12])
    assert len(found["constrained"]) == 3


@pytest.mark.parametrize("first, second", [("constrained_pin_transition", "constrained_pin_transition"),
                                           ("constrained_pin_transition", "total_output_net_capacitance")])
def test_constraint_index_with_a_wrong_variable_raises(first, second):
    with pytest.raises(CharacteriseError, match="variable_2"):
        lc.constraint_index(kit(first, second)[0])


def test_constraint_index_without_the_template_is_none():
    assert lc.constraint_index({}) is None


def test_kit_entry_of_a_latch():
    _, cell, pins = kit()
    assert lc.kit_entry("dl", cell, pins) == {"inputs": ["D", "G"], "output": "Q", "function": "latch",
                                              "area": 30.8448}


def test_kit_entry_enabled_by_an_expression_raises():
    _, cell, pins = kit(enable="!G")
    with pytest.raises(CharacteriseError, match="enabled by one input"):
        lc.kit_entry("dl", cell, pins)


def test_own_cell_takes_the_netlists_order(tmp_path):
    path = tmp_path / "isb_dlat_1.spice"
    path.write_text(".subckt isb_dlat_1 Q D CLK VDD VSS\n.ends\n")
    cell = lc.own_cell("isb_dlat_1", path, ["D", "CLK", "Q", "VDD", "VSS"])
    assert cell.ports == ["Q", "D", "CLK", "VDD", "VSS"] and cell.inputs == ["D", "CLK"] and cell.function == "latch"


def test_own_cell_with_other_ports_raises(tmp_path):
    path = tmp_path / "isb_dlat_1.spice"
    path.write_text(".subckt isb_dlat_1 Q D GATE VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="not those of the record"):
        lc.own_cell("isb_dlat_1", path, ["D", "CLK", "Q", "VDD", "VSS"])


# Liberty

SLEWS = [18.6e-12, 2.5074e-9]
LOADS = [1e-15, 0.3e-12]
CONSTRAINT = {"constrained": [18.6e-12, 0.51636e-9], "related": [18.6e-12, 1.263e-9, 2.5074e-9]}


def table(cell, kind_class, pin, rise_delay):
    found = kind_class(cell, "tt", pin, "through", pin, {}, list(SLEWS), list(LOADS))
    for slew in SLEWS:
        for load in LOADS:
            found.values[(slew, load)] = {
                "rise": {"delay": rise_delay + load * 1e3, "slew": 20e-12, "energy": 2e-15, "input_rising": True},
                "fall": {"delay": rise_delay / 2, "slew": 30e-12, "energy": 3e-15, "input_rising": False},
                "charge_rise": 2.4e-15 + slew * 1e-6, "charge_fall": 1.2e-15}
    return found


def plan():
    cell = latch()
    entries = lambda base: [[data, clock, base + data + 0.1 * clock] for data in CONSTRAINT["constrained"]
                            for clock in CONSTRAINT["related"]]
    passive = [{"q_supply_a": -(1 + k) * 1e-15, "q_supply_b": -(2 + k) * 1e-15, "i_quiet": 0.0, "q_far": 0.0}
               for k in range(4)]
    found = {"cell": cell, "corner": "tt", "slews": SLEWS, "loads": LOADS, "constraint": CONSTRAINT,
             "tables": [table(cell, Table, "D", 150e-12), table(cell, lc.ClockTable, "GATE", 160e-12)],
             "leakage": [(when, 300e-12 + 10e-12 * k) for k, (when, _, _) in enumerate(lc.latch_states(cell))],
             "pulse": {"value": 0.4e-9}, "passive_D": passive, "passive_GATE": passive}
    for kind, base in (("setup", 0.1e-9), ("hold", -0.05e-9)):
        for edge, shift in (("rise", 0.0), ("fall", 0.01e-9)):
            found[f"{kind}_{edge}"] = search(entries(base + shift))
    return found


def written():
    text = liberty("latch_typ", "tt", [plan()], {"latch": 30.8448})
    (cell,) = parse_liberty(text).get_groups("cell")
    return text, cell


def timing(pin, related, kind):
    (found,) = [group for group in pin.get_groups("timing")
                if str(group["related_pin"]).strip('"') == related and str(group["timing_type"]) == kind]
    return found


def values(group):
    return [[float(x) for x in row.split(",")] for row in (str(v).strip('"') for v in group["values"])]


def test_liberty_states_the_latch_and_its_templates():
    text, cell = written()
    assert "lu_table_template (constraint_template)" in text and "power_lut_template (passive_energy_template)" in text
    (group,) = cell.get_groups("latch")
    assert str(group["enable"]).strip('"') == "GATE" and str(group["data_in"]).strip('"') == "D"
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert str(pins["Q"]["function"]).strip('"') == "IQ"
    assert float(pins["GATE"]["min_pulse_width_high"]) == pytest.approx(0.4)
    assert str(pins["GATE"]["clock"]) == "true"
    assert len(cell.get_groups("leakage_power")) == 6


def test_liberty_constraint_rows_are_constrained_slews():
    _, cell = written()
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    setup = timing(pins["D"], "GATE", "setup_falling")
    (rise,) = setup.get_groups("rise_constraint")
    grid = values(rise)
    assert len(grid) == 2 and len(grid[0]) == 3
    assert grid[1][0] - grid[0][0] == pytest.approx(0.51636 - 0.0186, abs=1e-5)
    assert grid[0][2] - grid[0][0] == pytest.approx(0.1 * (2.5074 - 0.0186), abs=1e-5)
    (fall,) = timing(pins["D"], "GATE", "hold_falling").get_groups("fall_constraint")
    assert values(fall)[0][0] == pytest.approx(-0.05 + 0.01 + 0.0186 + 0.00186, abs=1e-5)


def test_liberty_arcs_of_q():
    _, cell = written()
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    follow = timing(pins["Q"], "D", "combinational")
    assert str(follow["timing_sense"]) == "positive_unate"
    opened = timing(pins["Q"], "GATE", "rising_edge")
    (rise,) = opened.get_groups("cell_rise")
    assert values(rise)[0][0] == pytest.approx(0.161)
    assert {str(group["related_pin"]).strip('"') for group in pins["Q"].get_groups("internal_power")} == {"D", "GATE"}


def test_liberty_passive_energy_by_q_level():
    _, cell = written()
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    groups = {str(group["when"]).strip('"'): group for group in pins["D"].get_groups("internal_power")}
    assert set(groups) == {"!GATE&!Q", "!GATE&Q"}
    # D leaves Q's level first: a rise from Q low, a fall from Q high
    (rise,) = groups["!GATE&!Q"].get_groups("rise_power")
    (fall,) = groups["!GATE&Q"].get_groups("fall_power")
    assert values(rise)[0] == pytest.approx([VDD * 1e-3, VDD * 2e-3])
    assert values(fall)[0] == pytest.approx([VDD * 3e-3, VDD * 4e-3])
    clock = {str(group["when"]).strip('"'): group for group in pins["GATE"].get_groups("internal_power")}
    assert set(clock) == {"!D&!Q", "D&Q"}
    # CLK falls first
    (fall,) = clock["!D&!Q"].get_groups("fall_power")
    assert values(fall)[0][0] == pytest.approx(VDD * 1e-3)


def test_liberty_with_a_constraint_entry_missing_raises():
    found = plan()
    found["hold_fall"]["values"].pop()
    with pytest.raises(CharacteriseError, match="no entry at 1 slew pairs"):
        liberty("latch_typ", "tt", [found], {"latch": 30.8448})


def test_passive_point_where_q_moved_raises():
    found = plan()
    found["passive_D"] = [dict(point, q_far=0.2 * VDD) for point in found["passive_D"]]
    with pytest.raises(CharacteriseError, match="Q moved"):
        lc.settled(found)


# one session on the kit's latch

def test_kit_latch_keeps_q_with_d_late_and_loses_it_with_d_early(tmp_path):
    netlist = EXTRACTED / f"{KIT_LATCH}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing; run make kitref")
    cell = Cell(KIT_LATCH, ["Q", "D", "GATE", "VDD", "VSS"], netlist.resolve(), ["D", "GATE"], "Q", "static", "latch")
    safe, unsafe = lc.race_ends("hold", 18.6e-12, 18.6e-12, 1e-15, cell)
    points = [lc.race_point(cell, "tt", True, gap, 18.6e-12, 18.6e-12, 1e-15) for gap in (safe, unsafe)]
    with Session(tmp_path, deck(cell, "tt", points[0])) as session:
        late, early = (session.point(parameters(point), analysis(point), point.measures, may_fail=("t_mid",))
                       for point in points)
    assert lc.kept(late, True, VDD)
    assert not lc.kept(early, True, VDD)


# second simulation of the hold

@pytest.fixture(scope="module")
def hold_library(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "latch_typ.lib"
    path.write_text(liberty("latch_typ", "tt", [plan()], {"latch": 30.8448}))
    library = read_library(path, VDD, 25)
    return library, lh.cell_group(library, "latch")


def test_hold_entries_keep_each_slew_on_its_axis(hold_library):
    library, cell = hold_library
    entries = lh.hold_entries(library, cell, "D", "GATE")
    assert len(entries) == 12
    found = {(edge, round(data * 1e12, 2), round(clock * 1e12, 2)): value for edge, data, clock, value in entries}
    assert found[("fall", 516.36, 18.6)] == pytest.approx(-0.05e-9 + 0.01e-9 + 516.36e-12 + 1.86e-12, abs=1e-15)
    assert found[("rise", 18.6, 2507.4)] == pytest.approx(-0.05e-9 + 18.6e-12 + 250.74e-12, abs=1e-15)


def test_latch_pins_and_least_load(hold_library):
    library, cell = hold_library
    assert lh.latch_pins(cell) == ("D", "GATE", "Q")
    assert lh.least_load(library, cell, "Q", "D") == pytest.approx(1e-15)


@pytest.mark.parametrize("entries, edge", [([("rise", 1, 2, 5e-12), ("fall", 1, 2, 7e-12)], "fall"),
                                           ([("rise", 1, 2, 7e-12), ("fall", 1, 2, 5e-12)], "rise"),
                                           ([("rise", 1, 2, 7e-12), ("fall", 1, 2, 7e-12)], "rise")])
def test_greatest_hold_in_both_orders(entries, edge):
    assert lh.greatest(entries)[0] == edge


def test_greatest_of_no_entries_raises():
    with pytest.raises(CheckError):
        lh.greatest([])


def run_figures(top, bottom, end, offset=100e-12):
    return {"q_top": [top], "q_bottom": [bottom], "q_end": [end], "t_clock": [1e-9], "t_data": [1e-9 + offset]}


@pytest.mark.parametrize("share, kept", [(0.0999, True), (0.1001, False)])
def test_judged_glitch_at_the_limit_of_a_rise(share, kept):
    glitch, holds = lh.judged(run_figures(share * VDD, 0.0, 0.0), True, 100e-12, VDD)
    assert glitch == pytest.approx(share) and holds is kept


@pytest.mark.parametrize("share, kept", [(0.0999, True), (0.1001, False)])
def test_judged_glitch_at_the_limit_of_a_fall(share, kept):
    glitch, holds = lh.judged(run_figures(VDD, (1 - share) * VDD, VDD), False, 100e-12, VDD)
    assert glitch == pytest.approx(share) and holds is kept


def test_judged_where_q_took_the_new_value():
    assert not lh.judged(run_figures(VDD, 0.0, VDD), True, 100e-12, VDD)[1]


def test_judged_with_d_misplaced_raises():
    with pytest.raises(CheckError, match="put D"):
        lh.judged(run_figures(0.0, 0.0, 0.0, offset=100.1e-12), True, 100e-12, VDD)


def test_judged_with_a_figure_missing_raises():
    figures = run_figures(0.0, 0.0, 0.0)
    del figures["q_end"]
    with pytest.raises(CheckError, match="q_end"):
        lh.judged(figures, True, 100e-12, VDD)


def test_wrapper_maps_the_pins(tmp_path):
    path = tmp_path / "dl.spice"
    path.write_text(".subckt dl Q D GATE VDD VSS\n.ends\n")
    text = lh.wrapper(path, "dl", {"D": "d", "GATE": "clk", "Q": "q"})
    assert "xcell q d clk vdd vss dl" in text and ".subckt dut d clk q vdd vss" in text


@pytest.mark.parametrize("line", [".subckt dl Q D GATE VDD VSS RST\n.ends\n", ".subckt other Q D GATE VDD VSS\n.ends\n"])
def test_wrapper_of_another_cell_raises(tmp_path, line):
    path = tmp_path / "dl.spice"
    path.write_text(line)
    with pytest.raises(CheckError):
        lh.wrapper(path, "dl", {"D": "d", "GATE": "clk", "Q": "q"})


def test_kit_latch_hold_bench_holds_at_the_stated_hold_and_fails_short(tmp_path):
    library = ROOT / "build" / "kitref" / "kitref_typ_1p20V_25C.lib"
    netlist = EXTRACTED / f"{KIT_LATCH}.spice"
    for path in (library, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run make kitref")
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    out = lh.check(KIT_LATCH, environment, library)
    assert out["hold_holds"] == 1 and out["hold_fails_short"] == 1, out


def test_standing_deck_walks_clk_before_d_and_guesses_every_net():
    text = lc.standing_deck(latch(), "tt", ["qint", "gate_b"])
    clock = next(line for line in text.splitlines() if line.startswith("vgate "))
    data = next(line for line in text.splitlines() if line.startswith("vd "))
    moves = lambda line: float(line.split("pwl(")[1].split()[2])
    assert moves(clock) < moves(data)
    assert ".nodeset v(xdut.qint)={guess_0} v(xdut.gate_b)={guess_1}" in text


# coarse entries and their refinement

def test_a_coarse_entry_states_its_guarded_value():
    assert lc.stated([1e-10, 2e-10, 100e-12, False]) == pytest.approx(101e-12)
    assert lc.stated([1e-10, 2e-10, 100e-12, True]) == 100e-12
    assert lc.stated([1e-10, 2e-10, -20e-12, False]) == pytest.approx(-19.5e-12)


@pytest.mark.parametrize("first, second", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_the_greatest_unrefined_entry_is_refined_next_in_both_orders(first, second):
    table = {"load": 1e-15, "runs": 0, "values": [[1, 1, first, False], [1, 2, second, False]]}
    assert lc.unrefined_top(table)[2] == max(first, second)


def test_a_refined_top_ends_the_refinement():
    table = {"load": 1e-15, "runs": 0, "values": [[1, 1, 30e-12, True], [1, 2, 29e-12, False]]}
    assert lc.unrefined_top(table) is None


def test_a_refined_value_below_a_coarse_one_leaves_the_coarse_one_next():
    table = {"load": 1e-15, "runs": 0, "values": [[1, 1, 30e-12, False], [1, 2, 29e-12, False]]}
    lc.refined(table)({"pair": [1, 1], "value": 28e-12, "runs": 5})
    assert table["values"][0] == [1, 1, 28e-12, True] and table["runs"] == 5
    assert lc.unrefined_top(table)[:2] == [1, 2]


@pytest.mark.parametrize("answer", [-40e-12, -3e-12, 0.0, 3e-12, 90e-12])
def test_near_brackets_the_answer_from_either_side(answer):
    holds = lambda value: value >= answer
    for start in (answer - 10e-12, answer + 10e-12, answer):
        safe, unsafe = lc.near(holds, start, 1e-9, -1e-9)
        assert holds(safe) and not holds(unsafe)
        assert abs(lc.bisect(holds, safe, unsafe) - answer) <= 1e-12


def test_near_stops_at_the_unsafe_end_which_must_fail():
    safe, unsafe = lc.near(lambda value: True, 0.0, 1e-9, -1e-10)
    assert unsafe == -1e-10
    with pytest.raises(lc.CharacteriseError, match="unsafe end"):
        lc.bisect(lambda value: True, safe, unsafe)
