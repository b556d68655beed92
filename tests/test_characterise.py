import math
from itertools import product
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from isobleed.characterise import (
    BEND_ROUNDS,
    CharacteriseError,
    Cell,
    Table,
    bend_jobs,
    bends,
    bisect,
    cell_lines,
    crossing_delay,
    domino_cell,
    edges,
    function_value,
    interpolated,
    leakage_states,
    liberty,
    missed,
    pulse_clock,
    sensitising,
    slew_of,
    slowest,
)

NETLIST = Path("build/extracted/cell.spice")
VDD = 1.2


# bisect

@pytest.mark.parametrize("threshold", [0.3, 0.7, 0.5])
def test_bisect_converges_with_the_safe_end_above(threshold):
    value = bisect(lambda x: x >= threshold, 1.0, 0.0, resolution=1e-3, steps=20)
    assert value >= threshold
    assert value - threshold <= 1e-3


@pytest.mark.parametrize("threshold", [0.3, 0.7, 0.5])
def test_bisect_converges_with_the_safe_end_below(threshold):
    value = bisect(lambda x: x <= threshold, 0.0, 1.0, resolution=1e-3, steps=20)
    assert value <= threshold
    assert threshold - value <= 1e-3


def test_bisect_on_a_negative_range():
    # setups are searched from a positive safe end down to a negative unsafe one
    value = bisect(lambda x: x >= -37e-12, 200e-12, -1.2e-9, resolution=1e-12, steps=16)
    assert -37e-12 <= value <= -36e-12


def test_bisect_safe_end_that_fails_raises():
    with pytest.raises(CharacteriseError, match="safe end"):
        bisect(lambda x: x >= 0.3, 0.2, 0.0, resolution=1e-3, steps=20)


def test_bisect_unsafe_end_that_holds_raises():
    with pytest.raises(CharacteriseError, match="unsafe end"):
        bisect(lambda x: x >= 0.3, 1.0, 0.4, resolution=1e-3, steps=20)


@pytest.mark.parametrize("safe, unsafe", [(1.0, 0.0), (0.0, 1.0)])
def test_bisect_steps_just_enough(safe, unsafe):
    # a unit bracket halved four times is exactly 1/16 wide
    value = bisect(lambda x: abs(x - safe) <= 0.7, safe, unsafe, resolution=1 / 16, steps=4)
    assert abs(value - safe) <= 0.7


@pytest.mark.parametrize("safe, unsafe", [(1.0, 0.0), (0.0, 1.0)])
def test_bisect_one_step_short_raises(safe, unsafe):
    with pytest.raises(CharacteriseError, match="after 3 steps"):
        bisect(lambda x: abs(x - safe) <= 0.7, safe, unsafe, resolution=1 / 16, steps=3)


@pytest.mark.parametrize("safe, unsafe", [(1.0, 0.0), (0.0, 1.0)])
def test_bisect_resolution_just_past_raises(safe, unsafe):
    with pytest.raises(CharacteriseError, match="after 4 steps"):
        bisect(lambda x: abs(x - safe) <= 0.7, safe, unsafe, resolution=1 / 16 * (1 - 1e-9), steps=4)


# worst-of picks

@pytest.mark.parametrize("candidates", [[("A0", 80e-12), ("A1", 95e-12)], [("A1", 95e-12), ("A0", 80e-12)]])
def test_slowest_picks_the_greatest_delay(candidates):
    assert slowest(candidates) == ("A1", 95e-12)


def test_slowest_among_three_in_the_middle():
    assert slowest([("A0", 1.0), ("A3", 3.0), ("A7", 2.0)]) == ("A3", 3.0)


def test_slowest_tie_keeps_the_first():
    assert slowest([("A2", 90e-12), ("A5", 90e-12)]) == ("A2", 90e-12)
    assert slowest([("A5", 90e-12), ("A2", 90e-12)]) == ("A5", 90e-12)


def test_slowest_of_nothing_raises():
    with pytest.raises(CharacteriseError, match="no candidates"):
        slowest([])


@pytest.mark.parametrize("missing", [None, math.nan])
@pytest.mark.parametrize("first", [True, False])
def test_slowest_missing_delay_raises(missing, first):
    candidates = [("A0", missing), ("A1", 80e-12)] if first else [("A1", 80e-12), ("A0", missing)]
    with pytest.raises(CharacteriseError, match="A0 has no delay"):
        slowest(candidates)


# crossings

def test_crossing_delay():
    assert crossing_delay({"t_in": 1.00e-9, "t_mid": 1.08e-9}, "t_in", "t_mid") == pytest.approx(80e-12)


def test_slew_of_rising_and_falling():
    rising = {"t_low": 1.06e-9, "t_high": 1.10e-9}
    falling = {"t_high": 2.03e-9, "t_low": 2.08e-9}
    assert slew_of(rising, True) == pytest.approx(40e-12)
    assert slew_of(falling, False) == pytest.approx(50e-12)


@pytest.mark.parametrize("figures, rising", [({"t_low": 1.10e-9, "t_high": 1.06e-9}, True),
                                             ({"t_high": 2.08e-9, "t_low": 2.03e-9}, False),
                                             ({"t_low": 1e-9, "t_high": 1e-9}, True)])
def test_slew_of_crossings_out_of_order_raises(figures, rising):
    with pytest.raises(CharacteriseError, match="out of order"):
        slew_of(figures, rising)


@pytest.mark.parametrize("figures", [{"t_low": 1e-9}, {"t_high": 1e-9}, {}])
@pytest.mark.parametrize("rising", [True, False])
def test_slew_of_missing_crossing_raises_key_error(figures, rising):
    with pytest.raises(KeyError):
        slew_of(figures, rising)


def test_crossing_delay_missing_crossing_raises_key_error():
    with pytest.raises(KeyError, match="t_mid"):
        crossing_delay({"t_in": 1e-9}, "t_in", "t_mid")


# refinement

SLEWS = [20e-12, 60e-12, 180e-12]
LOADS = [1e-15, 10e-15, 40e-15]


def plane(slew, load):
    return 20e-12 + 0.5 * slew + 3e3 * load


def plane_grid():
    return [[plane(slew, load) for load in LOADS] for slew in SLEWS]


def test_interpolated_is_exact_on_a_plane_and_at_the_corners():
    grid = plane_grid()
    for slew, load in [(20e-12, 1e-15), (180e-12, 40e-15), (40e-12, 5.5e-15), (100e-12, 25e-15)]:
        assert interpolated(SLEWS, LOADS, grid, slew, load) == pytest.approx(plane(slew, load), rel=1e-12)


@pytest.mark.parametrize("slew, load", [(19.9e-12, 5e-15), (181e-12, 5e-15), (40e-12, 0.9e-15), (40e-12, 41e-15)])
def test_interpolated_refuses_a_point_outside_the_index(slew, load):
    with pytest.raises(CharacteriseError, match="outside"):
        interpolated(SLEWS, LOADS, plane_grid(), slew, load)


def test_a_plane_misses_no_probe():
    probes = [(40e-12, 1e-15), (120e-12, 25e-15), (20e-12, 5.5e-15)]
    assert missed(SLEWS, LOADS, plane_grid(), probes, [plane(*probe) for probe in probes]) == []


# the table reads 100 ps at the probe; TOLERANCE is 3%
@pytest.mark.parametrize("actual, caught", [(100e-12 / (1 - 0.03) * (1 + 1e-6), True), (100e-12 / (1 - 0.03) * (1 - 1e-6), False),
                                            (100e-12 / (1 + 0.03) * (1 - 1e-6), True), (100e-12 / (1 + 0.03) * (1 + 1e-6), False)])
def test_relative_tolerance_of_a_probe(actual, caught):
    grid = [[100e-12, 100e-12], [100e-12, 100e-12]]
    found = missed([0.0, 1.0], [0.0, 1.0], grid, [(0.5, 0.5)], [actual])
    assert found == ([(0.5, 0.5)] if caught else [])


# on small values, where 3% is below FLOOR (1 ps)
@pytest.mark.parametrize("actual, caught", [(10e-12 + 1e-12 * (1 + 1e-6), True), (10e-12 + 1e-12 * (1 - 1e-6), False)])
def test_absolute_floor_of_a_probe(actual, caught):
    grid = [[10e-12, 10e-12], [10e-12, 10e-12]]
    assert bool(missed([0.0, 1.0], [0.0, 1.0], grid, [(0.5, 0.5)], [actual])) == caught


def test_missed_needs_a_value_for_every_probe():
    with pytest.raises(CharacteriseError, match="probes"):
        missed(SLEWS, LOADS, plane_grid(), [(40e-12, 1e-15)], [])


def test_probes_lie_midway_on_three_lines_of_each_axis():
    table = Table(None, "tt", "A0-Z", "data_rise", "A0", {}, list(SLEWS), list(LOADS))
    probes = table.probes()
    assert (40e-12, 1e-15) in probes and (120e-12, 10e-15) in probes and (120e-12, 40e-15) in probes
    assert (20e-12, 5.5e-15) in probes and (60e-12, 25e-15) in probes and (180e-12, 25e-15) in probes
    assert len(probes) == len(set(probes)) == 12



# rounds of midpoints

class PairTable(Table):
    """A table whose points are their own (slew, load) pairs."""

    def point(self, slew, load):
        return (slew, load)


class PairRun:
    """Runs each session at once on its pairs, and counts the points of each batch."""

    def __init__(self):
        self.batches = []

    def session(self, cell, corner, label, points, done):
        return None, points, done

    def batch(self, jobs):
        self.batches.append(sum(len(points) for _, points, _ in jobs))
        for _, points, done in jobs:
            done(points)


FF = 1e-15
PS = 1e-12


def kinked(slew, load):
    """An output slew flat above 2 fF that rises by 40 ps a fF below it."""
    return 100 * PS + 40 * PS * max(0.0, 2.0 - load / FF) + 0.1 * slew


def bend_case(monkeypatch, slew_of_pair, loads=(1 * FF, 17 * FF)):
    monkeypatch.setattr("isobleed.characterise.edges", lambda table, pair, figures: {
        "rise": {"delay": plane(*figures), "slew": slew_of_pair(*figures)}})
    table = PairTable(SimpleNamespace(name="isb_case"), "tt", "CLK-Z", "clock_rise", "CLK", {},
                      list(SLEWS), list(loads))
    run = PairRun()
    run.batch([run.session(None, "tt", "grid", table.missing(), table.read_all)])
    return table, run


def midpoints_missed(table):
    probes = table.probes()
    actual = [kinked(*probe) for probe in probes]
    return missed(table.slews, table.loads, table.grid("rise", "slew"), probes, actual)


def test_a_plane_takes_one_round_and_no_point(monkeypatch):
    table, run = bend_case(monkeypatch, plane)
    bends(run, [table], run.batch)
    assert len(run.batches) == 2 and table.loads == [1 * FF, 17 * FF] and table.slews == SLEWS


def test_intervals_that_a_joined_point_makes_are_probed_in_turn(monkeypatch):
    # 9, 5, 3 and 2 fF join in turn; 1.5 and 2.5 fF then lie on the table
    table, run = bend_case(monkeypatch, kinked)
    bends(run, [table], run.batch, rounds=5)
    assert table.loads == pytest.approx([1 * FF, 2 * FF, 3 * FF, 5 * FF, 9 * FF, 17 * FF], rel=1e-12)
    assert table.missing() == [] and midpoints_missed(table) == []
    assert len(run.batches) == 6


def test_one_round_short_of_settling_raises(monkeypatch):
    table, run = bend_case(monkeypatch, kinked)
    with pytest.raises(CharacteriseError, match="still bending after 4 rounds"):
        bends(run, [table], run.batch, rounds=4)


def test_a_step_never_settles(monkeypatch):
    table, run = bend_case(monkeypatch, lambda slew, load: 100 * PS + (50 * PS if load > 7.3 * FF else 0.0))
    with pytest.raises(CharacteriseError, match=f"isb_case CLK-Z at tt"):
        bends(run, [table], run.batch)
    assert len(run.batches) == BEND_ROUNDS + 1


def test_rounds_already_run_are_not_run_again(monkeypatch):
    # the latch runs the first round beside its searches
    table, run = bend_case(monkeypatch, kinked)
    run.batch(bend_jobs(run, [table], "bends-1"))
    bends(run, [table], run.batch, done=1, rounds=5)
    assert len(run.batches) == 6 and table.loads[-2] == pytest.approx(9 * FF)


def test_settle_needs_a_point_for_each_grid_point_and_probe(monkeypatch):
    table, _ = bend_case(monkeypatch, kinked)
    missing, probes = table.unsettled()
    with pytest.raises(CharacteriseError, match="points for"):
        table.settle(missing, probes, probes[:-1])


# cell functions

def or4(a, b, c, d):
    return int(a or b or c or d)


@pytest.mark.parametrize("function, reference, names", [
    ("(A+B+C+D)", or4, "ABCD"),
    ("A|B|C|D", or4, "ABCD"),
    ("!(A*B)", lambda a, b: int(not (a and b)), "AB"),
    ("!(A&B)", lambda a, b: int(not (a and b)), "AB"),
    ("A^B", lambda a, b: a ^ b, "AB"),
    ("!(A^B)", lambda a, b: int(not (a ^ b)), "AB"),
    ("!((A1*A2)+B1)", lambda a1, a2, b1: int(not ((a1 and a2) or b1)), ["A1", "A2", "B1"]),
    ("!(!(A))", lambda a: a, "A"),
])
def test_function_value_truth_table(function, reference, names):
    for bits in product((0, 1), repeat=len(names)):
        assert function_value(function, dict(zip(names, bits))) == reference(*bits), bits


@pytest.mark.parametrize("function, reference, names", [
    ("!A*B", lambda a, b: int(not a and b), "AB"),
    ("A*!B", lambda a, b: int(a and not b), "AB"),
    ("!(!A_N*B)", lambda a_n, b: int(not (not a_n and b)), ["A_N", "B"]),
])
def test_function_value_not_binds_tighter_than_and(function, reference, names):
    for bits in product((0, 1), repeat=len(names)):
        assert function_value(function, dict(zip(names, bits))) == reference(*bits), bits


def test_function_value_not_before_or():
    for a, b in product((0, 1), repeat=2):
        assert function_value("!A+B", {"A": a, "B": b}) == int(not a or b)


def test_function_value_name_that_is_no_input_raises():
    with pytest.raises(CharacteriseError, match="names E, which is no input"):
        function_value("(A+B+C+E)", {"A": 0, "B": 0, "C": 0, "D": 0})


@pytest.mark.parametrize("function, value", [("A+1", 1), ("B+0", 0), ("A*0", 0), ("A B", 0), ("A (B+1)", 1), ("A'", 0)])
def test_function_value_constants_spaces_and_postfix_not(function, value):
    assert function_value(function, {"A": 1, "B": 0}) == value


@pytest.mark.parametrize("function", ["A-B", "A#B", "A.B"])
def test_function_value_unreadable_character_raises(function):
    with pytest.raises(CharacteriseError, match="cannot read"):
        function_value(function, {"A": 1, "B": 0})


@pytest.mark.parametrize("function", ["(A+B", "A+", ""])
def test_function_value_garbled_expression_raises_characterise_error(function):
    with pytest.raises(CharacteriseError):
        function_value(function, {"A": 1, "B": 0})


def static_cell(name, function, inputs):
    return Cell(name, [*inputs, "X", "VDD", "VSS"], NETLIST, list(inputs), "X", "static", function)


def test_or4_pin_is_sensitised_only_with_the_others_low():
    cell = static_cell("sg13g2_or4_1", "(A+B+C+D)", ["A", "B", "C", "D"])
    assert sensitising(cell, "A") == [({"B": 0, "C": 0, "D": 0}, True)]
    assert sensitising(cell, "D") == [({"A": 0, "B": 0, "C": 0}, True)]


def test_nand2_sense_is_negative():
    cell = static_cell("sg13g2_nand2_1", "!(A*B)", ["A", "B"])
    assert sensitising(cell, "A") == [({"B": 1}, False)]
    assert sensitising(cell, "B") == [({"A": 1}, False)]


def test_xor2_is_sensitised_both_ways():
    cell = static_cell("sg13g2_xor2_1", "(A^B)", ["A", "B"])
    assert sensitising(cell, "A") == [({"B": 0}, True), ({"B": 1}, False)]


def test_pin_the_output_never_follows_raises():
    cell = static_cell("sg13g2_buf_1", "A", ["A", "B"])
    with pytest.raises(CharacteriseError, match="never follows B"):
        sensitising(cell, "B")


def test_sensitising_unknown_function_name_raises():
    cell = static_cell("sg13g2_or2_1", "(A+C)", ["A", "B"])
    with pytest.raises(CharacteriseError, match="no input"):
        sensitising(cell, "A")


# clock pulse

def crossings(breakpoints, level):
    # first falling and first rising crossing of level along the piecewise-linear wave
    found = {}
    for (t0, v0), (t1, v1) in zip(breakpoints, breakpoints[1:]):
        if v0 > level >= v1 and "fall" not in found:
            found["fall"] = t0 + (v0 - level) / (v0 - v1) * (t1 - t0)
        if v0 <= level < v1 and "fall" in found and "rise" not in found:
            found["rise"] = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return found["fall"], found["rise"]


# a slew of 120 ps is a full ramp of 200 ps; below it and a 1 ps flat CLK turns early
@pytest.mark.parametrize("width", [201e-12, 201.001e-12, 350e-12])
def test_pulse_clock_trapezoid(width):
    wave = pulse_clock(1e-9, 120e-12, width, VDD)
    assert [level for _, level in wave] == [VDD, 0, 0, VDD]
    assert [time for time, _ in wave] == pytest.approx([1e-9, 1.2e-9, 1e-9 + width, 1.2e-9 + width], abs=1e-18)
    fall, rise = crossings(wave, VDD / 2)
    assert rise - fall == pytest.approx(width, abs=1e-16)


@pytest.mark.parametrize("width", [200.999e-12, 200e-12, 120e-12, 10e-12, 2e-12])
def test_pulse_clock_triangle(width):
    wave = pulse_clock(1e-9, 120e-12, width, VDD)
    times = [time for time, _ in wave]
    assert len(wave) == 4
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert wave[0] == (1e-9, VDD) and wave[-1][1] == VDD
    assert 0 < wave[1][1] <= VDD / 2
    assert wave[1][1] == wave[2][1]
    fall, rise = crossings(wave, VDD / 2)
    assert rise - fall == pytest.approx(width, abs=2e-15)


# edges of a table point

def rising_figures(**changes):
    figures = {
        "t_in": 1.00e-9, "t_mid": 1.08e-9, "t_low": 1.06e-9, "t_high": 1.10e-9,
        "level_end": 1.19, "q_supply": -20e-15, "i_quiet": -1e-9,
        "q_pin_rise": -1.5e-15, "q_pin_fall": 1.4e-15,
    }
    return {**figures, **changes}


def falling_figures(**changes):
    figures = {
        "t_in": 2.00e-9, "t_mid": 2.05e-9, "t_low": 2.08e-9, "t_high": 2.03e-9,
        "level_start": 1.19, "level_end": 0.01, "q_supply": -20e-15, "i_quiet": -1e-9,
    }
    return {**figures, **changes}


def or2_cell(style="ss"):
    return Cell("isb_dor2_ss_1", ["A0", "A1", "CLK", "Z", "VDD", "VSS"], NETLIST, ["CLK", "A0", "A1"], "Z",
                style, "or", legs=["A0", "A1"])


def table(kind, pin="A0", slews=(50e-12,), loads=(5e-15,), state=None):
    return Table(or2_cell(), "tt", f"{pin}-{kind}", kind, pin, state or {}, list(slews), list(loads))


# the energy window at 50 ps and 5 fF is the full ramp (83.3 ps) plus the settling time (650 ps)
WINDOW = 50e-12 / 0.6 + 0.5e-9 + 30e3 * 5e-15


def test_data_rise_delay_slew_energy_and_charges():
    data = table("data_rise")
    data.read((50e-12, 5e-15), rising_figures())
    value = data.values[(50e-12, 5e-15)]
    assert set(value) == {"rise", "charge_rise", "charge_fall"}
    assert value["rise"]["delay"] == pytest.approx(80e-12)
    assert value["rise"]["slew"] == pytest.approx(40e-12)
    expected = 1.2 * 20e-15 - 1.2 * 1e-9 * WINDOW - 5e-15 * 1.2 ** 2
    assert value["rise"]["energy"] == pytest.approx(expected)
    assert value["charge_rise"] == pytest.approx(1.5e-15)
    assert value["charge_fall"] == pytest.approx(1.4e-15)


def test_energy_is_positive_when_the_supply_delivers_charge():
    value = edges(table("clock_fall"), (50e-12, 5e-15), falling_figures(i_quiet=0.0))
    assert value["fall"]["energy"] == pytest.approx(1.2 * 20e-15)
    value = edges(table("clock_fall"), (50e-12, 5e-15), falling_figures(i_quiet=0.0, q_supply=20e-15))
    assert value["fall"]["energy"] == pytest.approx(-1.2 * 20e-15)


def test_load_energy_comes_off_the_rising_output_only():
    pair = (50e-12, 5e-15)
    shared = {"q_supply": -20e-15, "i_quiet": -1e-9}
    rise = edges(table("clock_rise", "CLK"), pair, rising_figures(**shared))["rise"]["energy"]
    fall = edges(table("clock_fall", "CLK"), pair, falling_figures(**shared))["fall"]["energy"]
    assert fall - rise == pytest.approx(5e-15 * 1.2 ** 2)
    assert fall == pytest.approx(1.2 * 20e-15 - 1.2 * 1e-9 * WINDOW)


def test_clock_fall_delay_and_slew():
    value = edges(table("clock_fall", "CLK"), (50e-12, 5e-15), falling_figures())
    assert set(value) == {"fall"}
    assert value["fall"]["delay"] == pytest.approx(50e-12)
    assert value["fall"]["slew"] == pytest.approx(50e-12)


@pytest.mark.parametrize("kind", ["data_rise", "clock_rise"])
def test_rising_output_just_settled_is_read(kind):
    edges(table(kind), (50e-12, 5e-15), rising_figures(level_end=0.9 * VDD + 1e-6))


@pytest.mark.parametrize("kind", ["data_rise", "clock_rise"])
def test_rising_output_not_settled_high_raises(kind):
    with pytest.raises(CharacteriseError, match="not high"):
        edges(table(kind), (50e-12, 5e-15), rising_figures(level_end=0.9 * VDD - 1e-6))


@pytest.mark.parametrize("changes", [{"level_start": 0.9 * VDD - 1e-6}, {"level_end": 0.1 * VDD + 1e-6}])
def test_falling_output_that_did_not_start_high_or_settle_low_raises(changes):
    with pytest.raises(CharacteriseError, match="Z went from"):
        edges(table("clock_fall", "CLK"), (50e-12, 5e-15), falling_figures(**changes))


def test_falling_output_just_inside_both_levels_is_read():
    edges(table("clock_fall", "CLK"), (50e-12, 5e-15),
          falling_figures(level_start=0.9 * VDD + 1e-6, level_end=0.1 * VDD - 1e-6))


@pytest.mark.parametrize("name", ["t_mid", "t_in", "t_low", "q_supply", "i_quiet", "level_end", "q_pin_fall"])
def test_missing_figure_raises_key_error(name):
    figures = rising_figures()
    del figures[name]
    with pytest.raises(KeyError, match=name):
        edges(table("data_rise"), (50e-12, 5e-15), figures)


def through_figures(**changes):
    figures = {
        "t_in_a": 1.0e-9, "t_mid_a": 1.07e-9, "t_low_a": 1.05e-9, "t_high_a": 1.09e-9, "level_a": 1.19,
        "t_in_b": 2.0e-9, "t_mid_b": 2.06e-9, "t_low_b": 2.08e-9, "t_high_b": 2.04e-9, "level_b": 0.01,
        "q_supply_a": -20e-15, "q_supply_b": -2e-15, "i_quiet": 0.0,
        "q_pin_rise": -1.5e-15, "q_pin_fall": 1.4e-15,
    }
    return {**figures, **changes}


def test_through_arc_of_a_positive_unate_pin():
    value = edges(table("through", "A", state={"B": 0}), (50e-12, 5e-15), through_figures())
    assert value["rise"]["input_rising"] is True
    assert value["fall"]["input_rising"] is False
    assert value["rise"]["delay"] == pytest.approx(70e-12)
    assert value["fall"]["slew"] == pytest.approx(40e-12)
    assert value["rise"]["energy"] == pytest.approx(1.2 * 20e-15 - 5e-15 * 1.2 ** 2)
    assert value["fall"]["energy"] == pytest.approx(1.2 * 2e-15)


def test_through_output_between_levels_raises():
    with pytest.raises(CharacteriseError, match="settled at 0.6"):
        edges(table("through", "A"), (50e-12, 5e-15), through_figures(level_b=0.6))


def test_through_output_that_never_switched_raises():
    with pytest.raises(CharacteriseError):
        edges(table("through", "A"), (50e-12, 5e-15), through_figures(level_b=1.19))


# Liberty

LIBRARY_SLEWS = [20e-12, 100e-12]
LIBRARY_LOADS = [1e-15, 10e-15]


def filled(kind, pin, edge, data=False):
    made = table(kind, pin, LIBRARY_SLEWS, LIBRARY_LOADS)
    for row, slew in enumerate(LIBRARY_SLEWS):
        for column, load in enumerate(LIBRARY_LOADS):
            value = {edge: {"delay": 50e-12 + 10e-12 * row + 20e-12 * column,
                            "slew": 30e-12 + 40e-12 * column, "energy": 5e-15 + 1e-15 * row}}
            if data:
                value.update(charge_rise=1.2e-15, charge_fall=1.1e-15)
            made.values[(slew, load)] = value
    return made


def or2_plan():
    cell = or2_cell()
    return {
        "cell": cell, "corner": "tt", "slews": LIBRARY_SLEWS, "loads": LIBRARY_LOADS,
        "tables": [filled("data_rise", "A0", "rise", True), filled("data_rise", "A1", "rise", True),
                   filled("clock_rise", "CLK", "rise"), filled("clock_fall", "CLK", "fall")],
        "leakage": [(when, 1e-10 * (number + 1)) for number, (when, _, _) in enumerate(leakage_states(cell))],
        "clock_pin": {"q_pin_rise": -2.4e-15, "q_pin_fall": 2.2e-15, "q_supply_rise": -3e-15,
                      "q_supply_fall": -1e-15, "i_quiet": 0.0},
        "pulse": {"value": 150e-12, "clock_slew": 100e-12},
        "setup": {"value": -20e-12},
        "hold": {"value": 30e-12},
    }


def text_of(value):
    return str(value).strip('"')


def group(parent, kind, name):
    return next(found for found in parent.get_groups(kind) if text_of(found.args[0]) == name)


def timings(pin, related, timing_type):
    return [found for found in pin.get_groups("timing")
            if text_of(found["related_pin"]) == related and text_of(found["timing_type"]) == timing_type]


@pytest.fixture(scope="module")
def written():
    return liberty("isobleed_typ_1p20V_25C", "tt", [or2_plan()], {"isb_dor2_ss_1": 4.5})


@pytest.fixture(scope="module")
def library_cell(written):
    return group(parse_liberty(written), "cell", "isb_dor2_ss_1")


def test_liberty_holds_the_statetable(library_cell):
    (statetable,) = library_cell.get_groups("statetable")
    assert [text_of(arg) for arg in statetable.args] == ["CLK A0 A1", "IQ"]
    rows = [" ".join(row.split()) for row in text_of(statetable["table"]).replace("\\", "").split(",")]
    assert rows == ["L - - : - : L", "H H - : - : H", "H - H : - : H", "H L L : - : N"]
    output = group(library_cell, "pin", "Z")
    assert text_of(output["state_function"]) == "IQ"


def test_liberty_clock_pin_limits(library_cell):
    clock = group(library_cell, "pin", "CLK")
    assert float(clock["min_pulse_width_low"]) == pytest.approx(0.15)
    assert float(clock["max_transition"]) == pytest.approx(0.1)
    assert text_of(clock["clock"]) == "true"
    assert float(clock["rise_capacitance"]) == pytest.approx(2.4e-15 / 1.2 * 1e12, rel=1e-5)
    assert float(clock["fall_capacitance"]) == pytest.approx(2.2e-15 / 1.2 * 1e12, rel=1e-5)


@pytest.mark.parametrize("pin", ["A0", "A1"])
def test_liberty_setup_and_hold_on_every_leg(library_cell, pin):
    (setup,) = timings(group(library_cell, "pin", pin), "CLK", "setup_rising")
    (constraint,) = setup.get_groups("fall_constraint")
    assert constraint.get_array("values").flatten().tolist() == pytest.approx([-0.02])
    (hold,) = timings(group(library_cell, "pin", pin), "CLK", "hold_rising")
    (constraint,) = hold.get_groups("fall_constraint")
    assert constraint.get_array("values").flatten().tolist() == pytest.approx([0.03])
    assert float(group(library_cell, "pin", pin)["max_transition"]) == pytest.approx(0.1)


def test_a_stack_scheme_plan_without_a_hold_is_refused():
    plan = or2_plan()
    del plan["hold"]
    with pytest.raises(CharacteriseError, match="no hold"):
        liberty("isobleed_typ_1p20V_25C", "tt", [plan], {"isb_dor2_ss_1": 4.5})


def test_the_arc_for_several_legs_has_its_own_when():
    plan = or2_plan()
    several = filled("clock_rise", "CLK", "rise")
    several.state = {"A0": 1, "A1": 1}
    plan["tables"].append(several)
    output = group(group(parse_liberty(liberty("isobleed_typ_1p20V_25C", "tt", [plan], {"isb_dor2_ss_1": 4.5})),
                         "cell", "isb_dor2_ss_1"), "pin", "Z")
    conditions = sorted(text_of(arc["when"]) for arc in timings(output, "CLK", "rising_edge"))
    assert conditions == ["(A0 | A1) & !((A0&!A1) | (!A0&A1))", "(A0&!A1) | (!A0&A1)"]


def test_liberty_index_in_ns_and_pf(library_cell):
    output = group(library_cell, "pin", "Z")
    (arc,) = timings(output, "A0", "combinational")
    (delay,) = arc.get_groups("cell_rise")
    assert delay.get_array("index_1").flatten().tolist() == pytest.approx([0.02, 0.1])
    assert delay.get_array("index_2").flatten().tolist() == pytest.approx([0.001, 0.01])
    assert delay.get_array("values").flatten().tolist() == pytest.approx([0.05, 0.07, 0.06, 0.08])
    assert float(output["max_capacitance"]) == pytest.approx(0.01)


def test_liberty_rising_edge_arc_has_a_when(library_cell):
    output = group(library_cell, "pin", "Z")
    (arc,) = timings(output, "CLK", "rising_edge")
    assert text_of(arc["when"]) == "(A0&!A1) | (!A0&A1)"
    assert not arc.get_groups("cell_fall")
    (clear,) = timings(output, "CLK", "falling_edge")
    assert clear.get_groups("cell_fall") and not clear.get_groups("cell_rise")
    assert "timing_sense" not in clear


def test_liberty_leakage_in_pw(library_cell):
    assert float(library_cell["cell_leakage_power"]) == pytest.approx(300)
    values = [float(found["value"]) for found in library_cell.get_groups("leakage_power")]
    assert values == pytest.approx([100, 200, 300, 400, 500])


def test_liberty_without_leakage_raises():
    plan = or2_plan()
    plan["leakage"] = []
    with pytest.raises(ZeroDivisionError):
        cell_lines(plan, 4.5)


@pytest.mark.parametrize("key", ["pulse", "clock_pin", "tables"])
def test_liberty_domino_plan_without_its_figures_raises(key):
    plan = or2_plan()
    del plan[key]
    with pytest.raises(KeyError, match=key):
        cell_lines(plan, 4.5)


# standing states

def test_leakage_states_of_the_footless_cell():
    cell = domino_cell("isb_dor8_fl_1", NETLIST)
    legs = [f"A{index}" for index in range(8)]
    assert cell.legs == legs and cell.inputs == ["CLK", *legs] and cell.style == "fl"
    states = leakage_states(cell)
    off = "&".join(f"!{leg}" for leg in legs)
    first = "A0&" + "&".join(f"!{leg}" for leg in legs[1:])
    assert [when for when, _, _ in states] == [f"!CLK&{off}", f"CLK&{off}&!Z", f"CLK&{first}", f"CLK&{off}&Z"]
    assert states[2][1] == {"CLK": 1, "A0": 1, **{leg: 0 for leg in legs[1:]}}
    assert states[3][1] == states[1][1]
    assert [guesses for _, _, guesses in states] == [{"dyn": 1, "Z": 0}, {"dyn": 1, "Z": 0}, {"dyn": 0, "Z": 1},
                                                     {"dyn": 0, "Z": 1}]


def test_leakage_states_of_the_stack_scheme_cell():
    cell = domino_cell("isb_dor8_ss_1", NETLIST)
    legs = [f"A{index}" for index in range(8)]
    states = leakage_states(cell)
    assert len(states) == 5
    assert states[4] == ("!CLK&" + "&".join(legs), {"CLK": 0, **{leg: 1 for leg in legs}}, {"dyn": 1, "Z": 0})
    assert [when for when, _, _ in states[:4]] == [when for when, _, _ in
                                                   leakage_states(domino_cell("isb_dor8_fl_1", NETLIST))]


def test_leakage_states_of_a_static_cell():
    cell = static_cell("sg13g2_nand2_1", "!(A*B)", ["A", "B"])
    assert leakage_states(cell) == [("!A&!B", {"A": 0, "B": 0}, {}), ("!A&B", {"A": 0, "B": 1}, {}),
                                    ("A&!B", {"A": 1, "B": 0}, {}), ("A&B", {"A": 1, "B": 1}, {})]


def test_domino_cell_of_another_function_raises(monkeypatch):
    import isobleed.characterise as characterise

    record = characterise.read_record(characterise.ROOT / "cells" / "isb_dor8_ss_1.toml")
    monkeypatch.setattr(characterise, "read_record", lambda path: {**record, "function": "and"})
    with pytest.raises(CharacteriseError, match="only OR and compare cells"):
        domino_cell("isb_dor8_ss_1", NETLIST)


def test_compare_cell_has_its_bits():
    cell = domino_cell("isb_dcmp4_ss_1", NETLIST)
    assert cell.bits == [("A0", "B0"), ("A1", "B1"), ("A2", "B2"), ("A3", "B3")]
    assert cell.legs == ["A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3"]


def test_domino_cell_without_record_raises():
    with pytest.raises(CharacteriseError, match="missing"):
        domino_cell("isb_nocell_1", NETLIST)
