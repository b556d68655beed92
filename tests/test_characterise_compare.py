import pytest
from liberty.parser import parse_liberty

from isobleed.characterise import (
    CharacteriseError,
    Cell,
    Edges,
    LEVEL_LOW,
    DYN_HELD,
    Table,
    compare_constraints,
    edges,
    leakage_states,
    leg_states,
    legs_on,
    liberty,
    parameters,
    partner,
    pin_sides,
    pin_when,
    searched,
    setup_kinds,
    setup_point,
    several_when,
    single_when,
    slowest,
    window_holds,
    window_kinds,
    window_point,
    with_legs,
)
from pathlib import Path

NETLIST = Path("build/extracted/cell.spice")
VDD = 1.2
PINS = ["A0", "A1", "B0", "B1"]


def cmp2():
    return Cell("isb_dcmp2_ss_1", [*PINS, "CLK", "Z", "VDD", "VSS"], NETLIST, ["CLK", *PINS], "Z", "ss", "compare",
                legs=list(PINS), bits=[("A0", "B0"), ("A1", "B1")])


# states

def test_with_legs_sets_the_mismatched_bits_and_matches_the_rest():
    cell = cmp2()
    assert with_legs(cell, {0: "a"}, (1,)) == {"A0": 1, "B0": 0, "A1": 1, "B1": 1}
    assert with_legs(cell, {1: "b"}, (0,)) == {"A0": 0, "B0": 0, "A1": 0, "B1": 1}


def test_leg_states_count_every_leg_and_side():
    cell = cmp2()
    single = leg_states(cell, 1)
    assert len(single) == 2 * 2 * 2
    assert all(legs_on(cell, state) == 1 for state in single)
    assert len(leg_states(cell, 2)) == 4
    assert all(legs_on(cell, state) == 2 for state in leg_states(cell, 2))


def test_a_matched_state_has_no_leg_on():
    cell = cmp2()
    assert legs_on(cell, with_legs(cell, {}, (1, 1))) == 0
    assert legs_on(cell, with_legs(cell, {}, (0, 1))) == 0


def test_partner_of_a_pin_in_no_bit_raises():
    with pytest.raises(CharacteriseError, match="in no bit"):
        partner(cmp2(), "C0")


@pytest.mark.parametrize("pin, rising, level, other", [("A0", True, 0, "B0"), ("A0", False, 1, "B0"),
                                                       ("B1", True, 0, "A1"), ("B1", False, 1, "A1")])
def test_pin_sides_start_matched_so_that_the_edge_opens_a_leg(pin, rising, level, other):
    cell = cmp2()
    states = pin_sides(cell, pin, rising)
    assert len(states) == 2
    for state in states:
        assert state[pin] == state[other] == level
        after = {**state, pin: 1 - level}
        assert legs_on(cell, state) == 0 and legs_on(cell, after) == 1


def test_pin_when_names_the_partner_and_the_other_bits():
    cell = cmp2()
    assert pin_when(cell, "A0", True) == "!B0&!(A1^B1)"
    assert pin_when(cell, "A0", False) == "B0&!(A1^B1)"
    assert pin_when(cell, "B1", True) == "!A1&!(A0^B0)"


def test_single_and_several_when_of_a_compare_cell():
    cell = cmp2()
    assert single_when(cell) == "((A0^B0)&!(A1^B1)) | (!(A0^B0)&(A1^B1))"
    assert several_when(cell) == "((A0^B0) | (A1^B1)) & !(((A0^B0)&!(A1^B1)) | (!(A0^B0)&(A1^B1)))"


# constraint kinds

def test_setup_kinds_go_from_a_mismatch_to_a_match():
    cell = cmp2()
    for kind in setup_kinds(cell):
        for pin in kind.moving:
            start = 0 if pin in kind.rising else 1
            assert start != kind.held[partner(cell, pin)]
            assert 1 - start == kind.held[partner(cell, pin)]
    assert [kind.name for kind in setup_kinds(cell)] == ["A_rise", "A_fall", "B_rise", "B_fall"]


def test_window_kinds_go_from_a_match_to_a_mismatch():
    cell = cmp2()
    for kind in window_kinds(cell):
        for pin in kind.moving:
            start = 0 if pin in kind.rising else 1
            assert start == kind.held[partner(cell, pin)]


def test_setup_point_moves_the_kind_and_holds_the_rest():
    cell = cmp2()
    kind = setup_kinds(cell)[0]
    point = setup_point(cell, "tt", list(kind.falling), 50e-12, 50e-12, 50e-12, 1e-15, rising=kind.rising,
                        held=kind.held)
    assert [level for _, level in point.sources["A0"]] == [0, VDD]
    assert [level for _, level in point.sources["B0"]] == [VDD]


def test_window_point_puts_the_edge_after_the_clock_fall():
    cell = cmp2()
    kind = window_kinds(cell)[1]
    point = window_point(cell, "tt", kind, 30e-12, 50e-12, 100e-12, 1e-15)
    clock = point.sources["CLK"]
    fall_middle = (clock[2][0] + clock[3][0]) / 2
    (start, high), (end, low) = point.sources["A0"]
    assert (high, low) == (VDD, 0)
    assert (start + end) / 2 - fall_middle == pytest.approx(30e-12)
    assert end < clock[4][0]
    values = parameters(point)
    assert all(value >= 0 for name, value in values.items() if name.startswith("t_"))


@pytest.mark.parametrize("z_peak, dyn_back, holds", [
    (LEVEL_LOW * VDD, DYN_HELD * VDD, True),
    (LEVEL_LOW * VDD + 1e-4, DYN_HELD * VDD, False),
    (0.0, DYN_HELD * VDD - 1e-4, False),
])
def test_window_holds_at_each_limit(z_peak, dyn_back, holds):
    assert window_holds(VDD, {"z_peak": z_peak, "dyn_back": dyn_back}) is holds


def test_window_holds_with_a_measure_missing_raises():
    with pytest.raises(KeyError):
        window_holds(VDD, {"z_peak": 0.0})


# worst-of picks and plan keys

def test_slowest_state_in_both_orders():
    one, two = with_legs(cmp2(), {0: "a"}, (0,)), with_legs(cmp2(), {1: "b"}, (1,))
    key = lambda state: tuple(sorted(state.items()))
    assert slowest([(key(one), 2e-10), (key(two), 3e-10)])[0] == key(two)
    assert slowest([(key(two), 3e-10), (key(one), 2e-10)])[0] == key(two)


def test_searched_keeps_a_result_under_a_pair_of_keys():
    plan = {}
    searched(plan, ("window", "A_rise"))({"value": 1})
    searched(plan, ("window", "B_fall"))({"value": 2})
    assert plan == {"window": {"A_rise": {"value": 1}, "B_fall": {"value": 2}}}


# leakage and Liberty

def test_leakage_states_of_a_compare_cell():
    states = leakage_states(cmp2())
    conditions = [when for when, _, _ in states]
    assert conditions[0].startswith("!CLK")
    assert "CLK&A0&A1&B0&B1&!Z" in conditions
    assert any(levels["CLK"] == 0 and legs_on(cmp2(), levels) == 2 for _, levels, _ in states)
    assert len(set(conditions)) == len(conditions)


def kinds(value):
    return {name: {"value": value + index * 1e-12} for index, name in enumerate(("A_rise", "A_fall", "B_rise", "B_fall"))}


def test_compare_constraints_map_the_edges():
    plan = {"cell": cmp2(), "corner": "tt", "setups": kinds(100e-12), "window": kinds(-20e-12)}
    text = "\n".join(compare_constraints(plan, "B1"))
    assert 'timing_type : setup_rising;\n        rise_constraint (scalar) { values ("0.102"); }' in text
    assert 'timing_type : hold_falling;\n        rise_constraint (scalar) { values ("-0.018"); }' in text
    # held high over the pulse: opened by the rising edge's setup, closed by the falling edge's end
    assert ('timing_type : nochange_high_high;\n        rise_constraint (scalar) { values ("0.102"); }\n'
            '        fall_constraint (scalar) { values ("-0.017"); }') in text
    assert ('timing_type : nochange_low_high;\n        rise_constraint (scalar) { values ("0.103"); }\n'
            '        fall_constraint (scalar) { values ("-0.018"); }') in text


@pytest.mark.parametrize("key, name", [("setups", "A_fall"), ("window", "A_rise")])
def test_compare_constraints_with_an_entry_missing_raise(key, name):
    plan = {"cell": cmp2(), "corner": "tt", "setups": kinds(100e-12), "window": kinds(-20e-12)}
    del plan[key][name]
    with pytest.raises(CharacteriseError, match="no "):
        compare_constraints(plan, "A0")


def filled(kind, pin, state, data=False):
    made = Table(cmp2(), "tt", f"{pin}-{kind}", kind, pin, state, [0.0186e-9, 0.5e-9], [1e-15, 0.3e-12])
    edge = "fall" if kind == "clock_fall" else "rise"
    for slew in made.slews:
        for load in made.loads:
            value = {edge: {"delay": 1e-10, "slew": 5e-11, "energy": 1e-15}}
            if data:
                value.update(charge_rise=1.2e-15, charge_fall=1.1e-15)
            made.values[(slew, load)] = value
    return made


def compare_plan():
    cell = cmp2()
    tables = []
    for pin in PINS:
        tables.append(filled("data_rise", pin, pin_sides(cell, pin, True)[0], True))
        tables.append(filled("data_fall", pin, pin_sides(cell, pin, False)[0], True))
    tables += [filled("clock_rise", "CLK", with_legs(cell, {0: "a"}, (0,))),
               filled("clock_rise", "CLK", with_legs(cell, {0: "a", 1: "b"}, ())),
               filled("clock_fall", "CLK", with_legs(cell, {0: "a", 1: "b"}, ()))]
    return {"cell": cell, "corner": "tt", "slews": [0.0186e-9, 0.5e-9], "loads": [1e-15, 0.3e-12], "tables": tables,
            "leakage": [(when, 1e-10) for when, _, _ in leakage_states(cell)],
            "clock_pin": {"q_pin_rise": -2.4e-15, "q_pin_fall": 2.2e-15, "q_supply_rise": -3e-15,
                          "q_supply_fall": -1e-15, "i_quiet": 0.0},
            "pulse": {"value": 3e-9, "clock_slew": 0.5e-9},
            "setups": kinds(100e-12), "window": kinds(-20e-12)}


def test_compare_liberty_reads_back():
    text = liberty("isobleed_typ_1p20V_25C", "tt", [compare_plan()], {"isb_dcmp2_ss_1": 40.0})
    library = parse_liberty(text)
    (cell,) = library.get_groups("cell")
    (table,) = cell.get_groups("statetable")
    rows = [row.strip() for row in str(table["table"]).strip('"').replace("\\", "").split(",")]
    assert rows[0] == "L - - - - : - : L"
    assert "H H - L - : - : H" in rows and "H L - H - : - : H" in rows
    assert "H H H H H : - : N" in rows and "H L H L H : - : N" in rows
    assert len([row for row in rows if row.endswith(": N")]) == 4
    z = next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "Z")
    senses = sorted((str(arc["related_pin"]).strip('"'), str(arc["timing_sense"])) for arc in z.get_groups("timing")
                    if str(arc["timing_type"]) == "combinational")
    assert senses == sorted((pin, sense) for pin in PINS for sense in ("positive_unate", "negative_unate"))
    a0 = next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "A0")
    types = sorted(str(arc["timing_type"]) for arc in a0.get_groups("timing"))
    assert types == ["hold_falling", "nochange_high_high", "nochange_low_high", "setup_rising"]


def test_compare_liberty_without_a_window_is_refused():
    plan = compare_plan()
    del plan["window"]
    with pytest.raises(CharacteriseError, match="window end"):
        liberty("isobleed_typ_1p20V_25C", "tt", [plan], {"isb_dcmp2_ss_1": 40.0})


def test_a_data_fall_point_that_leaves_z_low_is_refused():
    table = Table(cmp2(), "tt", "A0-Z-fall", "data_fall", "A0", {}, [50e-12], [5e-15])
    figures = {"t_in": 1e-10, "t_mid": 3e-10, "t_low": 2e-10, "t_high": 4e-10, "level_end": 0.3,
               "q_supply": -1e-15, "i_quiet": 0.0, "q_pin_rise": -1e-15, "q_pin_fall": 1e-15}
    with pytest.raises(CharacteriseError, match="not high"):
        edges(table, (50e-12, 5e-15), figures)


def test_remembered_runs_each_set_of_arguments_once():
    from isobleed.characterise import remembered

    calls = []

    @remembered
    def judged(value, pair):
        calls.append((value, pair))
        return value > pair[0]

    assert judged(2, (1, 0)) is True
    assert judged(2, (1, 0)) is True
    assert judged(0, (1, 0)) is False
    assert judged(2, (3, 0)) is False
    assert calls == [(2, (1, 0)), (0, (1, 0)), (2, (3, 0))]


@pytest.mark.parametrize("threshold", [3e-12, 2e-12, 5e-12, 37e-12, 999e-12])
def test_climbed_brackets_the_least_value_that_holds(threshold):
    from isobleed.characterise import bisect, climbed

    holds = lambda value: value >= threshold
    safe, unsafe = climbed(holds, 0.0, 1e-9)
    assert holds(safe) and not holds(unsafe)
    assert safe - unsafe <= max(threshold, 2e-12)
    assert abs(bisect(holds, safe, unsafe) - threshold) <= 1e-12


def test_climbed_stops_at_the_limit_which_must_hold():
    from isobleed.characterise import bisect, climbed

    holds = lambda value: value >= 2e-9
    safe, unsafe = climbed(holds, 0.0, 1e-9)
    assert safe == 1e-9
    with pytest.raises(CharacteriseError, match="safe end"):
        bisect(holds, safe, unsafe)
