import argparse
import json
import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from itertools import combinations, product
from pathlib import Path

from . import ROOT
from .circuit import RecordError, check_ports, read_record
from .ngspice import CORNERS, SimulationError, corner_text
from .session import Session, child_seconds

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
LIBRARY_CORNERS = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
TEMPLATE = "TIMING_DELAY_7x7ds1"

# the kit's thresholds: delay at 50%, slew from 20% to 80%, a straight input ramp
LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8
SWING = HIGH - LOW

# five of the kit's seven index points on each axis
SUBSET = (0, 1, 3, 5, 6)

# a midpoint is simulated in every interval along three lines of each axis, and joins
# the index where the table interpolates it worse than this share and FLOOR (signoff
# allows 5% or 2 ps); the intervals that joined points make are probed in the next
# round, and a table that still gains points after BEND_ROUNDS rounds is an error
TOLERANCE = 0.03
FLOOR = 1e-12
BEND_ROUNDS = 6

# setups and pulses are bisected to this, in s, and then again to FINE with ACCURATE
# settings at the slew pair that bound them, inside REFINE of the first result
RESOLUTION = 1e-12
SEARCH_STEPS = 16
FINE = 0.25e-12
REFINE = 5e-12

# a long value is refined only to this share of itself, a tenth of its guard
FINE_SHARE = 1e-3

# a value that fails at another slew pair is bracketed from below by steps that double from this
CLIMB = 2e-12

# a hold keeps the Z rise within this push-out of the leg held high
PUSH_OUT = 0.01

# data slews tried about the one whose edge ends at the CLK 50% point, and how often
# (not 1.0 itself, where the data edge's end and the CLK breakpoint coincide and ngspice
# stops with a time step too small)
ALIGNED = (0.9, 0.96, 1.02, 1.08, 1.14)
VERIFIED = (0.96, 1.02, 1.08)
ALIGN_ROUNDS = 8

# the stated value keeps this share (at least GUARD_FLOOR) on the safe side of the
# bisected one, because at the bisected value the margin is a fraction of a millivolt
GUARD = 0.01
GUARD_FLOOR = 0.5e-12

# the settings of the project's own benches, for the fine searches
ACCURATE = ".option method=gear reltol=1e-5"
ACCURATE_STEP = 1e-12

# DYN must stay above this share of VDD through an evaluation, and Z below LEVEL_LOW after a precharge
DYN_HELD = 0.9
LEVEL_LOW = 0.1

# the default trtol lets the step grow across a fast output edge, which reads a 29 ps slew as 41 ps
OPTIONS = ".option method=gear reltol=1e-4 trtol=0.1"
START = 0.1e-9

# the edge of an input that an arc does not time: the kit's fastest slew
FAST = 18.6e-12

# the bottom of a CLK low pulse shorter than its ramps
FLAT = 1e-12

# the kit's greatest index slew, beyond which no table reaches
MAX_TRANSITION = 2.5074e-9


class CharacteriseError(Exception):
    pass


# breakpoints of the stimulus

def ramp(start, slew, low, high):
    return [(start, low), (start + slew / SWING, high)]


def full(slew):
    return slew / SWING


def settle(load, cell=None):
    # generous: the library's weakest output takes under 10 kohm at ss, the kit's
    # four-PMOS pull-up of sg13g2_nor4_1 about 20 kohm; a compare cell's legs take
    # about 1 ns at ss to discharge DYN through the FOOT bridge
    ohms = 60e3 if cell is not None and cell.style == "static" else 30e3
    base = 1.5e-9 if cell is not None and cell.bits else 0.5e-9
    return base + ohms * load


@dataclass
class Point:
    """One transient: source breakpoints, the load, the stop time and the measures."""

    sources: dict
    load: float
    stop: float
    measures: list
    step: float = 1e-12


@dataclass
class Cell:
    name: str
    ports: list
    netlist: Path
    inputs: list
    output: str
    style: str = "static"
    function: str = ""
    area: float = 0.0
    legs: list = field(default_factory=list)
    bits: list = field(default_factory=list)


# decks

def deck(cell, corner, point, options=None):
    # every breakpoint's time and level is a parameter, so that a session's points
    # differ only in parameters and alterparam can step them
    vdd = CORNERS[corner].supply
    lines = [f"* {cell.name} at {corner}", corner_text(corner).rstrip(), f'.include "{cell.netlist}"']
    values = parameters(point)
    sources = []
    for net, breakpoints in point.sources.items():
        words = [f"0 {{v_{net.lower()}_0}}"]
        for index in range(len(breakpoints)):
            words.append(f"{{t_{net.lower()}_{index}}} {{v_{net.lower()}_{index}}}")
        sources.append(f"v{net.lower()} {net.lower()} 0 pwl({' '.join(words)})")
    lines.append(".param " + " ".join(f"{name}={value:.12g}" for name, value in values.items()))
    nets = " ".join(port.lower() for port in cell.ports)
    lines.append(f"xdut {nets} {cell.name}")
    lines.append(f"vvdd vdd 0 {vdd}")
    lines.append("vvss vss 0 0")
    lines += sources
    lines.append(f"cload {cell.output.lower()} 0 {{load}}")
    lines += [options or OPTIONS, ".end", ""]
    return "\n".join(lines)


def parameters(point):
    values = {"load": point.load}
    for net, breakpoints in point.sources.items():
        for index, (time, level) in enumerate(breakpoints):
            values[f"t_{net.lower()}_{index}"] = time
            values[f"v_{net.lower()}_{index}"] = level
    return values


def shape(point):
    return {net: len(breakpoints) for net, breakpoints in point.sources.items()}


def analysis(point, accurate=False):
    if accurate:
        return f"tran {ACCURATE_STEP / 2:.4g} {point.stop:.6g} 0 {ACCURATE_STEP:.4g}"
    return f"tran {point.step:.4g} {point.stop:.6g} 0 {max(point.step * 20, 2e-12):.4g}"


def refine(cell, corner, folder, make, holds, value, safe_side):
    """The value again at FINE resolution with ACCURATE settings, within REFINE of the first.

    A margin of a millivolt decides the searches, and the coarse settings misplace a
    node by about that much, so the stated value is settled with the settings that the
    project's own benches use.
    """
    runs = 0
    with Session(folder, deck(cell, corner, make(value), options=ACCURATE)) as session:

        @remembered
        def accurate(candidate):
            nonlocal runs
            runs += 1
            point = make(candidate)
            return holds(session.point(parameters(point), analysis(point, accurate=True), point.measures))

        safe, unsafe = widened(accurate, value, safe_side)
        found = bisect(accurate, safe, unsafe, resolution=max(FINE, FINE_SHARE * abs(value)))
    return guarded(found, safe_side), runs


def climbed(holds, failing, limit, first=CLIMB):
    """(safe, unsafe): the first of the doubling steps above a failing value that holds, and the step
    below it; limit, which must hold, where none does before it."""
    step, unsafe = first, failing
    while failing + step < limit:
        if holds(failing + step):
            return failing + step, unsafe
        unsafe = failing + step
        step *= 2
    return limit, unsafe


def remembered(run):
    """run() once for each set of arguments: the searches try bracket ends and failing values again."""
    seen = {}

    def wrapped(*arguments):
        if arguments not in seen:
            seen[arguments] = run(*arguments)
        return seen[arguments]
    return wrapped


def widened(holds, value, safe_side, tries=4):
    """A bracket about value, REFINE each way, doubled until it brackets or the tries run out."""
    width = REFINE
    safe = value + safe_side * width
    for _ in range(tries):
        if holds(safe):
            break
        width *= 2
        safe = value + safe_side * width
    width = REFINE
    unsafe = value - safe_side * width
    for _ in range(tries):
        if not holds(unsafe):
            break
        width *= 2
        unsafe = value - safe_side * width
    return safe, unsafe


def guarded(value, safe_side):
    return value + safe_side * max(GUARD * abs(value), GUARD_FLOOR)


def simulate(task):
    """Worker: the points of one session in order, each a dictionary of figures."""
    cell, corner, folder, points = task
    before = child_seconds()
    figures = []
    with Session(folder, deck(cell, corner, points[0])) as session:
        first = shape(points[0])
        for point in points:
            if shape(point) != first:
                raise SimulationError(f"{folder}: a point changes the breakpoints of the session's sources")
            figures.append(session.point(parameters(point), analysis(point), point.measures))
    return figures, child_seconds() - before


# crossings and worst-of picks

def crossing_delay(figures, start, end):
    return figures[end] - figures[start]


def slew_of(figures, rising, low="t_low", high="t_high"):
    slew = figures[high] - figures[low] if rising else figures[low] - figures[high]
    if slew <= 0:
        raise CharacteriseError(f"the {'rising' if rising else 'falling'} edge crossed its thresholds out of order")
    return slew


def slowest(candidates):
    """The key whose delay is greatest; a tie keeps the first."""
    if not candidates:
        raise CharacteriseError("no candidates to choose the slowest from")
    worst = None
    for key, delay in candidates:
        if delay is None or delay != delay:
            raise CharacteriseError(f"candidate {key} has no delay")
        if worst is None or delay > worst[1]:
            worst = (key, delay)
    return worst


def bisect(holds, safe, unsafe, resolution=RESOLUTION, steps=SEARCH_STEPS):
    """The value nearest `unsafe` at which holds() is true, to within resolution.

    Both ends are tried first: a safe end that fails or an unsafe end that holds
    leaves no bracket, and the search fails rather than return an end.
    """
    if not holds(safe):
        raise CharacteriseError(f"the safe end {safe:.4g} does not hold")
    if holds(unsafe):
        raise CharacteriseError(f"the unsafe end {unsafe:.4g} holds")
    for _ in range(steps):
        if abs(safe - unsafe) <= resolution:
            return safe
        middle = (safe + unsafe) / 2
        if holds(middle):
            safe = middle
        else:
            unsafe = middle
    if abs(safe - unsafe) > resolution:
        raise CharacteriseError(f"no bracket of {resolution:.3g} after {steps} steps")
    return safe


def interpolated(slews, loads, grid, slew, load):
    """Bilinear value of grid[i][j] (slew i, load j) at a point inside the index."""
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CharacteriseError(f"({slew:.4g}, {load:.4g}) lies outside the index")

    def segment(axis, value):
        index = max(i for i in range(len(axis) - 1) if axis[i] <= value) if value < axis[-1] else len(axis) - 2
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    i, u = segment(slews, slew)
    j, v = segment(loads, load)
    low = grid[i][j] * (1 - v) + grid[i][j + 1] * v
    high = grid[i + 1][j] * (1 - v) + grid[i + 1][j + 1] * v
    return low * (1 - u) + high * u


def missed(slews, loads, grid, probes, actual, tolerance=TOLERANCE, floor=FLOOR):
    """The probes whose simulated value the table interpolates worse than the tolerance."""
    if len(probes) != len(actual):
        raise CharacteriseError(f"{len(actual)} values for {len(probes)} probes")
    return [probe for probe, value in zip(probes, actual)
            if abs(interpolated(slews, loads, grid, *probe) - value) > max(tolerance * abs(value), floor)]


# cells

def domino_cell(name, netlist):
    try:
        record = read_record(ROOT / "cells" / f"{name}.toml")
        ports = check_ports(record)
    except RecordError as err:
        raise CharacteriseError(str(err)) from None
    if record["function"] == "latch":
        return latch_char.own_cell(name, netlist, ports)
    if record["function"] not in ("or", "compare"):
        raise CharacteriseError(f"{name}: only OR and compare cells are characterised so far")
    inputs = [port for port in ports if port not in ("CLK", "Z", "VDD", "VSS")]
    bits = []
    if record["function"] == "compare":
        if record["style"] != "ss":
            raise CharacteriseError(f"{name}: only stack-scheme compare cells are characterised so far")
        bits = [(f"A{index}", f"B{index}") for index in range(record["inputs"])]
        if sorted(pin for bit in bits for pin in bit) != sorted(inputs):
            raise CharacteriseError(f"{name}: the ports are not A0..A{record['inputs'] - 1} and B0..B{record['inputs'] - 1}")
    return Cell(name, ports, Path(netlist), ["CLK", *inputs], "Z", record["style"], record["function"], legs=inputs,
                bits=bits)


def kit_cell(name, netlist, kit):
    """A combinational kit cell: pins, function and area from the kit's Liberty."""
    if name not in kit["cells"]:
        raise CharacteriseError(f"{name} is not in the kit's Liberty")
    entry = kit["cells"][name]
    ports = read_ports(netlist, name)
    return Cell(name, ports, Path(netlist), entry["inputs"], entry["output"], "static", entry["function"], entry["area"])


def read_ports(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacteriseError(f"{path} has no subcircuit {name}")


def function_value(function, levels):
    """A Liberty function at 0/1 levels: ! and postfix ' not, * & and space and, ^ xor, + | or."""
    tokens = []
    index = 0
    while index < len(function):
        char = function[index]
        if char.isalnum() or char == "_":
            end = index
            while end < len(function) and (function[end].isalnum() or function[end] == "_"):
                end += 1
            tokens.append(function[index:end])
            index = end
            continue
        if char in "!'*&^+|()":
            tokens.append(char)
        elif not char.isspace():
            raise CharacteriseError(f"function {function!r}: cannot read {char!r}")
        elif tokens and tokens[-1] not in "!*&^+|(" and next_operand(function, index):
            tokens.append("&")
        index += 1

    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def operand():
        token = peek()
        if token is None:
            raise CharacteriseError(f"function {function!r} ends too soon")
        take()
        if token == "!":
            value = 1 - operand()
        elif token == "(":
            value = either()
            if peek() != ")":
                raise CharacteriseError(f"function {function!r} has an open parenthesis")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif token in levels:
            value = int(bool(levels[token]))
        elif token[0].isalpha() or token[0] == "_":
            raise CharacteriseError(f"function {function!r} names {token}, which is no input")
        else:
            raise CharacteriseError(f"function {function!r}: {token!r} is out of place")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = operand()
        while peek() in ("*", "&"):
            take()
            value &= operand()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() in ("+", "|"):
            take()
            value |= differ()
        return value

    value = either()
    if position != len(tokens):
        raise CharacteriseError(f"function {function!r}: {tokens[position]!r} is out of place")
    return value


def next_operand(text, index):
    # a space between two operands is an AND
    rest = text[index:].lstrip()
    return bool(rest) and (rest[0].isalnum() or rest[0] in "_(!")


def sensitising(cell, pin):
    """Side states in which the output follows the pin, with the sense."""
    others = [name for name in cell.inputs if name != pin]
    found = []
    for bits in product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low = function_value(cell.function, {**side, pin: 0})
        high = function_value(cell.function, {**side, pin: 1})
        if low != high:
            found.append((side, high > low))
    if not found:
        raise CharacteriseError(f"{cell.name}: {cell.output} never follows {pin}")
    return found


# compare cells: bit n opens leg a (An and BNn) when An > Bn, and leg b (ANn and Bn) when Bn > An

def with_legs(cell, legs, side):
    """Input levels with the bits in legs ({index: 'a' or 'b'}) mismatched and the rest matched at side's levels."""
    levels = {}
    rest = iter(side)
    for index, (a, b) in enumerate(cell.bits):
        if index in legs:
            levels[a], levels[b] = (1, 0) if legs[index] == "a" else (0, 1)
        else:
            levels[a] = levels[b] = next(rest)
    return levels


def leg_states(cell, count):
    """Every state with exactly count bits mismatched, the other bits matched at either level."""
    width = len(cell.bits)
    return [with_legs(cell, dict(zip(chosen, kinds)), side)
            for chosen in combinations(range(width), count)
            for kinds in product("ab", repeat=count)
            for side in product((0, 1), repeat=width - count)]


def partner(cell, pin):
    for a, b in cell.bits:
        if pin in (a, b):
            return b if pin == a else a
    raise CharacteriseError(f"{cell.name}: {pin} is in no bit")


def pin_sides(cell, pin, rising):
    """States from which the pin's edge opens a leg: its bit matched, every other bit matched."""
    level = 0 if rising else 1
    others = [bit for bit in cell.bits if pin not in bit]
    states = []
    for side in product((0, 1), repeat=len(others)):
        levels = {pin: level, partner(cell, pin): level}
        for (a, b), bit_level in zip(others, side):
            levels[a] = levels[b] = bit_level
        states.append(levels)
    return states


def pin_when(cell, pin, rising):
    other = partner(cell, pin)
    terms = [other if not rising else f"!{other}"]
    terms += [f"!({a}^{b})" for a, b in cell.bits if pin not in (a, b)]
    return "&".join(terms)


def legs_on(cell, state):
    if cell.bits:
        return sum(state.get(a, 0) != state.get(b, 0) for a, b in cell.bits)
    return sum(state.values())


def single_when(cell):
    if cell.bits:
        return " | ".join("(" + "&".join(f"({c}^{d})" if (c, d) == bit else f"!({c}^{d})" for c, d in cell.bits) + ")"
                          for bit in cell.bits)
    return " | ".join(f"({condition({name: int(name == leg) for name in cell.legs})})" for leg in cell.legs)


def several_when(cell):
    if cell.bits:
        anything = " | ".join(f"({a}^{b})" for a, b in cell.bits)
    else:
        anything = " | ".join(cell.legs)
    return f"({anything}) & !({single_when(cell)})"


# points

def constant(level):
    return [(START, level)]


def measures_out(output, vdd, rising, after=0.0):
    edge = "rise" if rising else "fall"
    delay = f"td={after:.6g} " if after else ""
    return [
        f"meas tran t_mid when v({output})={MIDDLE * vdd:.6g} {delay}{edge}=1",
        f"meas tran t_low when v({output})={LOW * vdd:.6g} {delay}{edge}=1",
        f"meas tran t_high when v({output})={HIGH * vdd:.6g} {delay}{edge}=1",
    ]


def supply_measures(begin, end):
    """The charge VDD delivers over an event, and the quiet current just before it."""
    return [f"meas tran q_supply integ i(vvdd) from={begin:.6g} to={end:.6g}",
            f"meas tran i_quiet avg i(vvdd) from={begin - 0.2e-9:.6g} to={begin:.6g}"]


def data_rise(cell, corner, pin, slew, load):
    """A leg input rising while CLK is high, then falling again."""
    return data_edge(cell, corner, pin, True, {}, slew, load)


def data_edge(cell, corner, pin, rising, side, slew, load):
    """An input edge while CLK is high that opens a leg, then the edge back; side holds the other inputs."""
    vdd = CORNERS[corner].supply
    fast = full(FAST)
    start = START + fast + 0.3e-9
    edge = full(slew)
    back = start + edge + settle(load, cell)
    stop = back + edge + 0.3e-9
    sources = {"CLK": ramp(START, FAST, 0, vdd)}
    times = (start, start + edge, back, back + edge)
    first, second = (0, vdd) if rising else (vdd, 0)
    for name in cell.legs:
        # the other inputs keep the same breakpoints, so that one session can step the pin
        if name == pin:
            levels = (first, second, second, first)
        else:
            levels = (vdd * side.get(name, 0),) * 4
        sources[name] = list(zip(times, levels))
    z, node = cell.output.lower(), f"v{pin.lower()}"
    rise_window, fall_window = ((start, back), (back, stop)) if rising else ((back, stop), (start, back))
    measures = [
        f"meas tran t_in when v({pin.lower()})={MIDDLE * vdd:.6g} {'rise' if rising else 'fall'}=1",
        *measures_out(z, vdd, True),
        f"meas tran level_end find v({z}) at={back:.6g}",
        *supply_measures(start, back),
        f"meas tran q_pin_rise integ i({node}) from={rise_window[0]:.6g} to={rise_window[1]:.6g}",
        f"meas tran q_pin_fall integ i({node}) from={fall_window[0]:.6g} to={fall_window[1]:.6g}",
    ]
    return Point(sources, load, stop, measures, step=min(edge, 20e-12) / 10)


def clock_fall(cell, corner, state, slew, load):
    """The precharge: CLK falls after an evaluation that raised Z."""
    vdd = CORNERS[corner].supply
    fast = full(FAST)
    sources = {}
    if cell.style == "fl":
        # a footless leg must be off before CLK falls
        (leg,) = [name for name, level in state.items() if level]
        on = START + fast + 0.1e-9
        off = on + fast + settle(load, cell)
        falls = off + fast + 0.2e-9
        times = (on, on + fast, off, off + fast)
        for name in cell.legs:
            levels = (0, vdd, vdd, 0) if name == leg else (0, 0, 0, 0)
            sources[name] = list(zip(times, levels))
    else:
        falls = START + fast + 0.3e-9 + settle(load, cell)
        for name in cell.legs:
            sources[name] = constant(vdd if state.get(name) else 0)
    down = full(slew)
    sources["CLK"] = [(START, 0), (START + fast, vdd), (falls, vdd), (falls + down, 0)]
    stop = falls + down + settle(load, cell)
    z = cell.output.lower()
    measures = [
        f"meas tran t_in when v(clk)={MIDDLE * vdd:.6g} fall=1",
        *measures_out(z, vdd, False, after=falls),
        f"meas tran level_start find v({z}) at={falls:.6g}",
        f"meas tran level_end find v({z}) at={stop - 10e-12:.6g}",
        *supply_measures(falls, stop),
    ]
    return Point(sources, load, stop, measures, step=min(down, 20e-12) / 10)


def clock_rise(cell, corner, state, slew, load):
    """An evaluation started by CLK with the state's legs already on."""
    vdd = CORNERS[corner].supply
    up = full(slew)
    rises = START + 0.3e-9
    stop = rises + up + settle(load, cell)
    sources = {"CLK": [(rises, 0), (rises + up, vdd)]}
    for name in cell.legs:
        sources[name] = constant(vdd if state.get(name) else 0)
    z = cell.output.lower()
    measures = [
        f"meas tran t_in when v(clk)={MIDDLE * vdd:.6g} rise=1",
        *measures_out(z, vdd, True),
        f"meas tran level_end find v({z}) at={stop - 10e-12:.6g}",
        *supply_measures(rises, stop),
    ]
    return Point(sources, load, stop, measures, step=min(up, 20e-12) / 10)


def through(cell, corner, pin, side, slew, load):
    """A combinational arc: the pin rises and falls with the side inputs held."""
    vdd = CORNERS[corner].supply
    edge = full(slew)
    start = START + 0.2e-9
    back = start + edge + settle(load, cell)
    stop = back + edge + settle(load, cell)
    sources = {name: constant(vdd if side.get(name) else 0) for name in cell.inputs}
    sources[pin] = [(start, 0), (start + edge, vdd), (back, vdd), (back + edge, 0)]
    out, node = cell.output.lower(), f"v{pin.lower()}"
    measures = []
    for label, begin, rising in (("a", start, True), ("b", back, False)):
        measures += [f"meas tran t_in_{label} when v({pin.lower()})={MIDDLE * vdd:.6g} td={begin:.6g} {'rise' if rising else 'fall'}=1"]
        for level, fraction in (("mid", MIDDLE), ("low", LOW), ("high", HIGH)):
            measures.append(f"meas tran t_{level}_{label} when v({out})={fraction * vdd:.6g} td={begin:.6g} cross=1")
    measures += [
        f"meas tran level_a find v({out}) at={back:.6g}",
        f"meas tran level_b find v({out}) at={stop - 10e-12:.6g}",
        f"meas tran q_supply_a integ i(vvdd) from={start:.6g} to={back:.6g}",
        f"meas tran q_supply_b integ i(vvdd) from={back:.6g} to={stop:.6g}",
        f"meas tran i_quiet avg i(vvdd) from={start - 0.2e-9:.6g} to={start:.6g}",
        f"meas tran q_pin_rise integ i({node}) from={start:.6g} to={back:.6g}",
        f"meas tran q_pin_fall integ i({node}) from={back:.6g} to={stop:.6g}",
    ]
    return Point(sources, load, stop, measures, step=min(edge, 20e-12) / 10)



def setup_point(cell, corner, falling, setup, data_slew, clock_slew, load, marked=True, rising=(), held=None):
    """Inputs moving together `setup` before the CLK rise, both at their 50% points; held sets the others."""
    vdd = CORNERS[corner].supply
    data, clock = full(data_slew), full(clock_slew)
    # the earlier ramp starts 0.2 ns in: a fine run keeps a 1 ps step over any flat lead-in
    middle = START + 0.2e-9 + max(clock / 2, setup + data / 2)
    # a breakpoint at the CLK 50% point puts a coarse time step where the window opens; the
    # fine settings need none, and with one ngspice stops when a data edge ends next to it
    sources = {"CLK": [(middle - clock / 2, 0), (middle, vdd / 2), (middle + clock / 2, vdd)]}
    if not marked:
        sources["CLK"] = [sources["CLK"][0], sources["CLK"][2]]
    edge = middle - setup
    sources.update(moving_sources(cell, vdd, edge, data, falling, rising, held or {}))
    # DYN is lowest before the later edge ends, and the keeper has restored it 1 ns after
    stop = max(middle + clock / 2, edge + data / 2) + 1e-9
    measures = [f"meas tran dyn_least min v(xdut.dyn) from={middle:.6g} to={stop:.6g}",
                f"meas tran dyn_open find v(xdut.dyn) at={middle:.6g}"]
    return Point(sources, load, stop, measures, step=min(data, clock, 20e-12) / 10)


def moving_sources(cell, vdd, edge, ramp, falling, rising, held):
    """Leg inputs that move with their 50% points at edge, and the others at their held levels."""
    sources = {}
    for name in cell.legs:
        if name in falling:
            sources[name] = [(edge - ramp / 2, vdd), (edge + ramp / 2, 0)]
        elif name in rising:
            sources[name] = [(edge - ramp / 2, 0), (edge + ramp / 2, vdd)]
        else:
            sources[name] = constant(vdd * held.get(name, 0))
    return sources


@dataclass
class Edges:
    """Inputs that move together in a constraint search, and the levels of the others."""

    name: str
    falling: tuple = ()
    rising: tuple = ()
    held: dict = field(default_factory=dict)

    @property
    def moving(self):
        return [*self.falling, *self.rising]


def setup_kinds(cell):
    """Every edge that turns legs off, all bits together: a compare cell goes from a mismatch to a match."""
    if not cell.bits:
        return [Edges("fall", falling=tuple(cell.legs))]
    a_pins, b_pins = [a for a, _ in cell.bits], [b for _, b in cell.bits]
    return [Edges("A_rise", rising=tuple(a_pins), held={pin: 1 for pin in b_pins}),
            Edges("A_fall", falling=tuple(a_pins), held={pin: 0 for pin in b_pins}),
            Edges("B_rise", rising=tuple(b_pins), held={pin: 1 for pin in a_pins}),
            Edges("B_fall", falling=tuple(b_pins), held={pin: 0 for pin in a_pins})]


def window_kinds(cell):
    """Every edge that opens legs after the CLK fall, all bits together from a match."""
    a_pins, b_pins = [a for a, _ in cell.bits], [b for _, b in cell.bits]
    return [Edges("A_rise", rising=tuple(a_pins), held={pin: 0 for pin in b_pins}),
            Edges("A_fall", falling=tuple(a_pins), held={pin: 1 for pin in b_pins}),
            Edges("B_rise", rising=tuple(b_pins), held={pin: 0 for pin in a_pins}),
            Edges("B_fall", falling=tuple(b_pins), held={pin: 1 for pin in a_pins})]


def aligned(setup, slews, factors=None):
    """Slew pairs whose data edge ends near the CLK 50% point at this setup."""
    if setup <= 0:
        return []
    data = sorted({min(max(factor * 2 * SWING * setup, slews[0]), slews[-1]) for factor in factors or ALIGNED})
    return [(slew, clock) for slew in data for clock in slews]


def setup_ends(data_slew, clock_slew, cell=None):
    # safe: the inputs are low before CLK starts to rise; unsafe: they fall long after it is high.
    # A compare cell's rising input turns its leg off only through a complement inverter, which
    # at ss still leaves the leg half on 80 ps after the edge.
    data, clock = full(data_slew), full(clock_slew)
    inverter = 0.3e-9 if cell is not None and cell.bits else 0.0
    return data / 2 + clock / 2 + 0.05e-9 + inverter, -(data / 2 + clock / 2 + 1e-9)


def setup_search(task):
    """Worker: the least setup that holds at every pair of slews, one session."""
    cell, corner, folder, slews, load, kind = task
    vdd = CORNERS[corner].supply
    falling, moving = list(kind.falling), {"rising": kind.rising, "held": kind.held}
    pairs = [(data, clock) for data in slews for clock in slews]
    before = child_seconds()
    runs = 0
    first = setup_point(cell, corner, falling, 0.0, *pairs[0], load, **moving)
    with Session(folder, deck(cell, corner, first)) as session:

        @remembered
        def judged(setup, pair):
            nonlocal runs
            runs += 1
            point = setup_point(cell, corner, falling, setup, *pair, load, **moving)
            figures = session.point(parameters(point), analysis(point), point.measures)
            return min(figures["dyn_least"], figures["dyn_open"]) >= DYN_HELD * vdd

        def holds_at(pair):
            return lambda setup: judged(setup, pair)

        safe, unsafe = setup_ends(*pairs[0], cell)
        value = bisect(holds_at(pairs[0]), safe, unsafe)
        binding = pairs[0]
        for pair in pairs[1:]:
            holds = holds_at(pair)
            if holds(value):
                continue
            safe, _ = setup_ends(*pair, cell)
            value = bisect(holds, *climbed(holds, value, safe))
            binding = pair

        # the dip that the falling inputs couple onto DYN is deepest in the window when their
        # edge ends at the CLK 50% point, a data slew of 2 SWING times the setup, which lies
        # between index points; such slews are run until the setup stops moving
        for _ in range(ALIGN_ROUNDS):
            failing = [pair for pair in aligned(value, slews) if not holds_at(pair)(value)]
            if not failing:
                break
            for pair in failing:
                holds = holds_at(pair)
                if not holds(value):
                    safe, _ = setup_ends(*pair, cell)
                    value = bisect(holds, *climbed(holds, value, safe))
                    binding = pair
        else:
            raise CharacteriseError(f"{cell.name} at {corner}: the setup still moves after {ALIGN_ROUNDS} rounds")

    # the value again with the settings of the project's benches, at the binding pair and then
    # at the slews aligned with it, where the coarse settings misplace DYN by a millivolt
    fine = Path(folder).with_name(Path(folder).name + "-fine")
    unmarked = setup_point(cell, corner, falling, 0.0, *pairs[0], load, marked=False, **moving)
    with Session(fine, deck(cell, corner, unmarked, options=ACCURATE)) as session:

        @remembered
        def judged_finely(setup, pair):
            nonlocal runs
            runs += 1
            point = setup_point(cell, corner, falling, setup, *pair, load, marked=False, **moving)
            figures = session.point(parameters(point), analysis(point, accurate=True), point.measures)
            return min(figures["dyn_least"], figures["dyn_open"]) >= DYN_HELD * vdd

        def accurate_at(pair):
            return lambda setup: judged_finely(setup, pair)

        holds = accurate_at(binding)
        value = guarded(bisect(holds, *widened(holds, value, +1), resolution=FINE), +1)
        for _ in range(ALIGN_ROUNDS):
            # the coarse rounds ran the aligned slews at every CLK slew; the fine ones take the binding CLK slew
            failing = [pair for pair in aligned(value, slews, VERIFIED)
                       if pair[1] == binding[1] and not accurate_at(pair)(value)]
            if not failing:
                break
            for pair in failing:
                holds = accurate_at(pair)
                if not holds(value):
                    safe, _ = widened(holds, value, +1)
                    value = guarded(bisect(holds, safe, value, resolution=FINE), +1)
                    binding = pair
        else:
            raise CharacteriseError(f"{cell.name} at {corner}: the fine setup still moves after {ALIGN_ROUNDS} rounds")
    result = {"value": value, "data_slew": binding[0], "clock_slew": binding[1], "inputs": kind.moving,
              "load": load, "runs": runs}
    if cell.bits:
        result.update(edge="rise" if kind.rising else "fall", held=dict(kind.held))
    return result, child_seconds() - before


def hold_point(cell, corner, leg, hold, data_slew, clock_slew, load):
    """The leg high from the precharge, falling `hold` after the CLK rise, 50% to 50%."""
    vdd = CORNERS[corner].supply
    data, clock = full(data_slew), full(clock_slew)
    middle = START + 0.3e-9 + clock / 2
    edge = middle + hold
    sources = {"CLK": [(middle - clock / 2, 0), (middle + clock / 2, vdd)]}
    for name in cell.legs:
        sources[name] = constant(0)
    sources[leg] = [(START, vdd), (edge - data / 2, vdd), (edge + data / 2, 0)]
    stop = max(middle + clock / 2, edge + data / 2) + settle(load, cell)
    z = cell.output.lower()
    measures = [f"meas tran t_in when v(clk)={MIDDLE * vdd:.6g} rise=1",
                f"meas tran t_mid when v({z})={MIDDLE * vdd:.6g} rise=1",
                f"meas tran level_end find v({z}) at={stop - 10e-12:.6g}"]
    return Point(sources, load, stop, measures, step=min(data, clock, 20e-12) / 10)


def hold_search(task):
    """Worker: the least time the slowest leg must stay high after the CLK rise, at every pair.

    The cell holds when Z still rises to the rail and its 50% point is pushed out by at most
    PUSH_OUT against the leg held through the evaluation, signoff's own definition.
    """
    cell, corner, folder, leg, slews, load = task
    vdd = CORNERS[corner].supply
    pairs = [(data, clock) for data in slews for clock in slews]
    before = child_seconds()
    runs = 0
    first = hold_point(cell, corner, leg, 0.0, *pairs[0], load)
    with Session(folder, deck(cell, corner, first)) as session:

        @remembered
        def run(hold, pair):
            nonlocal runs
            runs += 1
            point = hold_point(cell, corner, leg, hold, *pair, load)
            return session.point(parameters(point), analysis(point), point.measures, may_fail=("t_mid",))

        def holds_at(pair):
            reference = run(held(pair), pair)
            if "t_mid" not in reference or reference["level_end"] < (1 - LEVEL_LOW) * vdd:
                raise CharacteriseError(f"{cell.name} at {corner}: Z does not rise with {leg} held")
            delay = crossing_delay(reference, "t_in", "t_mid")

            def holds(hold):
                figures = run(hold, pair)
                return ("t_mid" in figures and figures["level_end"] >= (1 - LEVEL_LOW) * vdd
                        and crossing_delay(figures, "t_in", "t_mid") <= (1 + PUSH_OUT) * delay)
            return holds

        def held(pair):
            # the leg falls after Z has settled
            data, clock = pair
            return full(clock) + full(data) + settle(load, cell)

        holds = holds_at(pairs[0])
        value = bisect(holds, held(pairs[0]), -full(pairs[0][1]) / 2)
        binding = pairs[0]
        for pair in pairs[1:]:
            holds = holds_at(pair)
            if not holds(value):
                value = bisect(holds, *climbed(holds, value, held(pair)))
                binding = pair
    return {"value": guarded(value, +1), "data_slew": binding[0], "clock_slew": binding[1], "leg": leg,
            "load": load, "runs": runs}, child_seconds() - before


def window_reach(data_slew, clock_slew):
    # safe: the edges start after CLK is low; unsafe: they end long before it starts to fall,
    # the reach of a setup measured the other way from its CLK edge
    return setup_ends(data_slew, clock_slew)


def window_point(cell, corner, kind, end, data_slew, clock_slew, load):
    """Inputs moving together `end` after the CLK fall, from a match to states that open legs.

    CLK then stays low until every edge that the search tries has settled, and rises with the
    fastest slew; Z must stay low from the evaluation to that rise, and DYN be precharged at it.
    """
    vdd = CORNERS[corner].supply
    data, clock, fast = full(data_slew), full(clock_slew), full(FAST)
    late, _ = window_reach(data_slew, clock_slew)
    # the evaluation settles for 0.3 ns before CLK or the edges start to move
    middle = START + fast + 0.3e-9 + max(clock / 2, data / 2 - end)
    falls = middle - clock / 2
    back = middle + late + data / 2 + 1e-9
    sources = {"CLK": [(START, 0), (START + fast, vdd), (falls, vdd), (falls + clock, 0), (back, 0),
                       (back + fast, vdd)]}
    edge = middle + end
    sources.update(moving_sources(cell, vdd, edge, data, kind.falling, kind.rising, kind.held))
    rise = back + fast / 2
    z = cell.output.lower()
    measures = [f"meas tran z_peak max v({z}) from={START + fast + 0.2e-9:.6g} to={rise:.6g}",
                f"meas tran dyn_back find v(xdut.dyn) at={rise:.6g}"]
    return Point(sources, load, rise + 0.02e-9, measures, step=min(data, clock, 20e-12) / 10)


def window_holds(vdd, figures):
    return figures["z_peak"] <= LEVEL_LOW * vdd and figures["dyn_back"] >= DYN_HELD * vdd


def window_search(task):
    """Worker: the earliest edge after the CLK fall that leaves Z low and DYN precharged, at every pair."""
    cell, corner, folder, slews, load, kind = task
    vdd = CORNERS[corner].supply
    pairs = [(data, clock) for data in slews for clock in slews]
    before = child_seconds()
    runs = 0
    first = window_point(cell, corner, kind, 0.0, *pairs[0], load)
    with Session(folder, deck(cell, corner, first)) as session:

        @remembered
        def judged(end, pair):
            nonlocal runs
            runs += 1
            point = window_point(cell, corner, kind, end, *pair, load)
            return window_holds(vdd, session.point(parameters(point), analysis(point), point.measures))

        def holds_at(pair):
            return lambda end: judged(end, pair)

        value = bisect(holds_at(pairs[0]), *window_reach(*pairs[0]))
        binding = pairs[0]
        for pair in pairs[1:]:
            holds = holds_at(pair)
            if not holds(value):
                value = bisect(holds, *climbed(holds, value, window_reach(*pair)[0]))
                binding = pair

    value, extra = refine(cell, corner, Path(folder).with_name(Path(folder).name + "-fine"),
                          lambda end: window_point(cell, corner, kind, end, *binding, load),
                          lambda figures: window_holds(vdd, figures), value, +1)
    return {"value": value, "data_slew": binding[0], "clock_slew": binding[1], "inputs": kind.moving,
            "edge": "rise" if kind.rising else "fall", "held": dict(kind.held), "load": load,
            "runs": runs + extra}, child_seconds() - before


def pulse_clock(start, slew, width, vdd):
    """CLK falling at `start` and back high `width` later, 50% to 50%."""
    edge = full(slew)
    if width >= edge + FLAT:
        return [(start, vdd), (start + edge, 0), (start + width, 0), (start + width + edge, vdd)]
    # CLK turns before reaching ground, after a short flat that keeps the breakpoints apart
    turn = (width + edge - FLAT) / 2
    bottom = vdd * (1 - turn / edge)
    return [(start, vdd), (start + turn, bottom), (start + turn + FLAT, bottom), (start + 2 * turn + FLAT, vdd)]


def pulse_point(cell, corner, legs, width, slew, load, setup, held=None):
    vdd = CORNERS[corner].supply
    fast = full(FAST)
    # Z needs only to be high before CLK falls, which z_high checks, not to settle for an energy
    falls = START + fast + 0.8e-9 + 20e3 * load
    back = falls + full(slew) / 2 + width
    if cell.style == "fl":
        (leg,) = legs
        on = START + fast + 0.1e-9
        times = (on, on + fast, falls - 0.2e-9 - fast, falls - 0.2e-9)
        levels = {True: (0, vdd, vdd, 0), False: (0, 0, 0, 0)}
    else:
        # the legs are held on through the low pulse and fall at the CLK rise, or at the setup before it
        release = back - max(setup, 0.0)
        times = (START, release - fast / 2, release + fast / 2)
        levels = {True: (vdd, vdd, 0), False: (0, 0, 0)}
    sources = {name: list(zip(times, levels[name in legs])) for name in cell.legs}
    for name, level in (held or {}).items():
        if name not in legs:
            sources[name] = list(zip(times, (vdd * level,) * len(times)))
    sources["CLK"] = [(START, 0), (START + fast, vdd), *pulse_clock(falls, slew, width, vdd)]
    stop = back + 0.02e-9
    measures = [
        f"meas tran dyn_end find v(xdut.dyn) at={back:.6g}",
        f"meas tran z_end find v({cell.output.lower()}) at={back:.6g}",
        f"meas tran z_high find v({cell.output.lower()}) at={falls:.6g}",
    ]
    return Point(sources, load, stop, measures, step=min(full(slew), 20e-12) / 10)


def precharged(cell, vdd, figures):
    """True when DYN and Z are back at their precharge levels as CLK rises."""
    if figures["z_high"] < (1 - LEVEL_LOW) * vdd:
        raise CharacteriseError(f"{cell.name}: Z is not high before the pulse")
    return figures["dyn_end"] >= DYN_HELD * vdd and figures["z_end"] <= LEVEL_LOW * vdd


def pulse_search(task):
    """Worker: the least CLK low pulse after an evaluation, at the largest load and CLK slew."""
    cell, corner, folder, legs, slews, load, setup, held = task
    vdd = CORNERS[corner].supply
    slew = max(slews)
    before = child_seconds()
    runs = 0
    first = pulse_point(cell, corner, legs, 2 * full(slew), slew, load, setup, held)
    with Session(folder, deck(cell, corner, first)) as session:

        @remembered
        def holds(width):
            nonlocal runs
            runs += 1
            point = pulse_point(cell, corner, legs, width, slew, load, setup, held)
            return precharged(cell, vdd, session.point(parameters(point), analysis(point), point.measures))

        value = bisect(holds, full(slew) + 5e-9, 1e-12)

    value, extra = refine(cell, corner, Path(folder).with_name(Path(folder).name + "-fine"),
                          lambda width: pulse_point(cell, corner, legs, width, slew, load, setup, held),
                          lambda figures: precharged(cell, vdd, figures), value, +1)
    with Session(Path(folder).with_name(Path(folder).name + "-fastest"), deck(cell, corner, first)) as session:
        point = pulse_point(cell, corner, legs, value, min(slews), load, setup, held)
        if not precharged(cell, vdd, session.point(parameters(point), analysis(point), point.measures)):
            raise CharacteriseError(f"{cell.name}: the fastest CLK slew fails at the pulse {value:.4g}")
    return {"value": value, "clock_slew": slew, "load": load, "legs": list(legs), "runs": runs + extra + 1}, \
        child_seconds() - before


def leakage_states(cell):
    """(when, input levels, node guesses) of each standing state, levels as 0 or 1."""
    states = []
    if cell.style == "static":
        for bits in product((0, 1), repeat=len(cell.inputs)):
            levels = dict(zip(cell.inputs, bits))
            states.append((condition(levels), levels, {}))
        return states

    # the keeper loop is bistable with CLK high, so each state names its branch
    none = {name: 0 for name in cell.legs}
    precharged = {"dyn": 1, cell.output: 0}
    states.append((condition({"CLK": 0, **none}), {"CLK": 0, **none}, precharged))
    states.append((condition({"CLK": 1, **none}, held={cell.output: 0}), {"CLK": 1, **none}, precharged))
    if cell.bits:
        # a compare cell holds in either match, evaluates with a bit mismatched, and may see
        # every bit mismatched while CLK is low
        ones = {name: 1 for name in cell.legs}
        first = with_legs(cell, {0: "a"}, (0,) * (len(cell.bits) - 1))
        every = with_legs(cell, dict.fromkeys(range(len(cell.bits)), "a"), ())
        return [*states,
                (condition({"CLK": 1, **ones}, held={cell.output: 0}), {"CLK": 1, **ones}, precharged),
                (condition({"CLK": 1, **first}), {"CLK": 1, **first}, {"dyn": 0, cell.output: 1}),
                (condition({"CLK": 0, **every}), {"CLK": 0, **every}, precharged)]
    first = {**none, cell.legs[0]: 1}
    states.append((condition({"CLK": 1, **first}), {"CLK": 1, **first}, {"dyn": 0, cell.output: 1}))
    # after an evaluation whose inputs have fallen, DYN floats; at DC it settles where MIN and MIP both conduct
    states.append((condition({"CLK": 1, **none}, held={cell.output: 1}), {"CLK": 1, **none}, {"dyn": 0, cell.output: 1}))
    if cell.style != "fl":
        every = {name: 1 for name in cell.legs}
        states.append((condition({"CLK": 0, **every}), {"CLK": 0, **every}, precharged))
    return states


def leakage_deck(cell, corner, states):
    vdd = CORNERS[corner].supply
    values = {f"level_{net.lower()}": 0.0 for net in cell.inputs}
    guesses = sorted({node for _, _, nodes in states for node in nodes})
    values.update({f"guess_{node.lower()}": 0.0 for node in guesses})
    lines = [f"* {cell.name} standing states at {corner}", corner_text(corner).rstrip(), f'.include "{cell.netlist}"',
             ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items()),
             f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{net.lower()} {net.lower()} 0 {{level_{net.lower()}}}" for net in cell.inputs]
    if guesses:
        nodes = " ".join(f"v({probe(cell, node)})={{guess_{node.lower()}}}" for node in guesses)
        lines.append(f".nodeset {nodes}")
    lines += [OPTIONS, ".end", ""]
    return "\n".join(lines)


def probe(cell, node):
    return node.lower() if node == cell.output else f"xdut.{node.lower()}"


def leakage(task):
    """Worker: the power that every source delivers in each standing state, from an operating point."""
    cell, corner, folder, states = task
    vdd = CORNERS[corner].supply
    before = child_seconds()
    powers = []
    with Session(folder, leakage_deck(cell, corner, states)) as session:
        for _, levels, guesses in states:
            values = {f"level_{net.lower()}": vdd * levels[net] for net in cell.inputs}
            values.update({f"guess_{node.lower()}": vdd * level for node, level in guesses.items()})
            sources = ["vdd", *[net.lower() for net in cell.inputs]]
            measures = [line for net in sources for line in (f"let current_{net} = i(v{net})", f"print current_{net}")]
            figures = session.point(values, "op", measures)
            delivered = -vdd * figures["current_vdd"]
            delivered -= sum(vdd * levels[net] * figures[f"current_{net.lower()}"] for net in cell.inputs)
            powers.append(delivered)
    return powers, child_seconds() - before


def condition(levels, held=None):
    terms = [name if level else f"!{name}" for name, level in levels.items()]
    terms += [name if level else f"!{name}" for name, level in (held or {}).items()]
    return "&".join(terms)


def clock_pins(cell, corner):
    """CLK up and down with every leg off: the pin's charge and the energy of each edge."""
    vdd = CORNERS[corner].supply
    fast = full(FAST)
    up, down, stop = START, START + 1e-9, START + 2e-9
    sources = {"CLK": [(up, 0), (up + fast, vdd), (down, vdd), (down + fast, 0)]}
    for name in cell.legs:
        sources[name] = constant(0)
    measures = [
        f"meas tran q_pin_rise integ i(vclk) from={up:.6g} to={down:.6g}",
        f"meas tran q_pin_fall integ i(vclk) from={down:.6g} to={stop:.6g}",
        f"meas tran q_supply_rise integ i(vvdd) from={up:.6g} to={down:.6g}",
        f"meas tran q_supply_fall integ i(vvdd) from={down:.6g} to={stop:.6g}",
        f"meas tran i_quiet avg i(vvdd) from={up - 0.1e-9:.6g} to={up:.6g}",
    ]
    return Point(sources, 0.0, stop, measures, step=2e-12)


# tables

@dataclass
class Table:
    cell: Cell
    corner: str
    name: str
    kind: str
    pin: str
    state: dict
    slews: list
    loads: list
    values: dict = field(default_factory=dict)
    when: str = ""

    def point(self, slew, load):
        if self.kind in ("data_rise", "data_fall"):
            return data_edge(self.cell, self.corner, self.pin, self.kind == "data_rise", self.state, slew, load)
        if self.kind == "clock_fall":
            return clock_fall(self.cell, self.corner, self.state, slew, load)
        if self.kind == "clock_rise":
            return clock_rise(self.cell, self.corner, self.state, slew, load)
        if self.kind == "through":
            return through(self.cell, self.corner, self.pin, self.state, slew, load)
        raise CharacteriseError(f"unknown table kind {self.kind}")

    def missing(self):
        return [(slew, load) for slew in self.slews for load in self.loads if (slew, load) not in self.values]

    def read(self, pair, figures):
        self.values[pair] = edges(self, pair, figures)

    def read_all(self, figures):
        for pair, point in zip(self.missing(), figures):
            self.read(pair, point)

    def probes(self):
        """Midpoints of every interval, along the first, middle and last line of the other axis."""
        found = []
        lines = sorted({self.loads[0], self.loads[len(self.loads) // 2], self.loads[-1]})
        found += [((low + high) / 2, load) for low, high in zip(self.slews, self.slews[1:]) for load in lines]
        lines = sorted({self.slews[0], self.slews[len(self.slews) // 2], self.slews[-1]})
        found += [(slew, (low + high) / 2) for low, high in zip(self.loads, self.loads[1:]) for slew in lines]
        return found

    def unsettled(self):
        """The grid points not simulated yet, and the midpoints of the index not probed yet."""
        return self.missing(), [probe for probe in self.probes() if probe not in self.values]

    def settle(self, missing, probes, figures):
        """Reads the grid points, then judges the probes on the full grid; true if the index grew."""
        if len(figures) != len(missing) + len(probes):
            raise CharacteriseError(f"{self.name}: {len(figures)} points for {len(missing)} grid points "
                                    f"and {len(probes)} probes")
        for pair, point in zip(missing, figures):
            self.read(pair, point)
        return self.grow(probes, figures[len(missing):]) if probes else False

    def grow(self, probes, figures):
        """Adds the probes that the table misses to its index; true if any were added."""
        results = [edges(self, probe, point) for probe, point in zip(probes, figures)]
        added = set()
        for edge in ("rise", "fall"):
            if edge not in results[0]:
                continue
            for figure in ("delay", "slew"):
                actual = [result[edge][figure] for result in results]
                added |= set(missed(self.slews, self.loads, self.grid(edge, figure), probes, actual))
        for probe, result in zip(probes, results):
            self.values[probe] = result
        self.slews = sorted(set(self.slews) | {slew for slew, _ in added if slew not in self.slews})
        self.loads = sorted(set(self.loads) | {load for _, load in added if load not in self.loads})
        return bool(added)

    def grid(self, edge, figure):
        return [[self.values[(slew, load)][edge][figure] for load in self.loads] for slew in self.slews]


def bend_jobs(run, tables, label):
    """A session for each table with grid points to simulate or midpoints to probe."""
    jobs = []
    for table in tables:
        missing, probes = table.unsettled()
        if missing or probes:
            jobs.append(run.session(table.cell, table.corner, f"{table.name}-{label}",
                                    [table.point(*pair) for pair in missing + probes],
                                    lambda figures, table=table, missing=missing, probes=probes:
                                    table.settle(missing, probes, figures)))
    return jobs


def bends(run, tables, batch, done=0, rounds=BEND_ROUNDS):
    """Rounds of midpoints after the first `done`: each simulates the rows and columns that
    joined in the last and probes the intervals that they make, until no midpoint joins."""
    for index in range(done, rounds):
        jobs = bend_jobs(run, tables, f"bends-{index + 1}")
        if not jobs:
            return
        batch(jobs)
    left = [f"{table.cell.name} {table.name} at {table.corner}" for table in tables if any(table.unsettled())]
    if left:
        raise CharacteriseError(f"still bending after {rounds} rounds of midpoints: {', '.join(left)}")


def edges(table, pair, figures):
    """Delay, slew, energy and pin charge of each output edge that the point made."""
    vdd = CORNERS[table.corner].supply
    slew, load = pair
    where = f"{table.cell.name} {table.name} at {slew * 1e12:.1f} ps, {load * 1e15:.1f} fF"
    result = {}
    if table.kind == "through":
        for label, rising_input in (("a", True), ("b", False)):
            out_high = figures[f"level_{label}"] > (1 - LEVEL_LOW) * vdd
            out_low = figures[f"level_{label}"] < LEVEL_LOW * vdd
            if not (out_high or out_low):
                raise CharacteriseError(f"{where}: output settled at {figures[f'level_{label}']:.3g} V")
            rising = out_high
            if ("rise" if rising else "fall") in result:
                raise CharacteriseError(f"{where}: the output ended at the same level after both input edges")
            energy = -vdd * figures[f"q_supply_{label}"] + vdd * figures["i_quiet"] * settle_window(table, pair)
            if rising:
                energy -= load * vdd * vdd
            result["rise" if rising else "fall"] = {
                "delay": crossing_delay(figures, f"t_in_{label}", f"t_mid_{label}"),
                "slew": slew_of(figures, rising, f"t_low_{label}", f"t_high_{label}"),
                "energy": energy,
                "input_rising": rising_input,
            }
        result["charge_rise"] = -figures["q_pin_rise"]
        result["charge_fall"] = figures["q_pin_fall"]
        return result

    rising = table.kind in ("data_rise", "data_fall", "clock_rise")
    if rising and figures["level_end"] < (1 - LEVEL_LOW) * vdd:
        raise CharacteriseError(f"{where}: Z settled at {figures['level_end']:.3g} V, not high")
    if not rising and (figures["level_start"] < (1 - LEVEL_LOW) * vdd or figures["level_end"] > LEVEL_LOW * vdd):
        raise CharacteriseError(f"{where}: Z went from {figures['level_start']:.3g} to {figures['level_end']:.3g} V")
    energy = -vdd * figures["q_supply"] + vdd * figures["i_quiet"] * settle_window(table, pair)
    if rising:
        energy -= load * vdd * vdd
    result["rise" if rising else "fall"] = {
        "delay": crossing_delay(figures, "t_in", "t_mid"),
        "slew": slew_of(figures, rising),
        "energy": energy,
    }
    if table.kind in ("data_rise", "data_fall"):
        result["charge_rise"] = -figures["q_pin_rise"]
        result["charge_fall"] = figures["q_pin_fall"]
    return result


def settle_window(table, pair):
    slew, load = pair
    return full(slew) + settle(load, table.cell)


# the run

@dataclass
class Tally:
    sessions: int = 0
    points: int = 0
    seconds: float = 0.0

    def add(self, points, seconds):
        self.sessions += 1
        self.points += points
        self.seconds += seconds


class Run:
    def __init__(self, folder, workers):
        self.folder = Path(folder)
        self.workers = workers
        self.tally = {}
        self.counter = 0

    def place(self, cell, corner, label):
        self.counter += 1
        return self.folder / cell.name / corner / f"{self.counter:03d}-{label}"

    def count(self, cell, corner, points, seconds):
        self.tally.setdefault((cell.name, corner), Tally()).add(points, seconds)

    def session(self, cell, corner, label, points, done):
        """A job of points in one ngspice session, handed to done() as a list of figures."""
        return simulate, (cell, corner, self.place(cell, corner, label), points), done

    def batch(self, jobs, searches=None):
        """jobs: (worker, task, done); every worker returns its result and CPU seconds.

        The jobs of a round share the pool, so a long search runs beside the tables. A search
        returns its run count under "runs"; searches defaults to this module's.
        """
        if not jobs:
            return
        searches = SEARCHES if searches is None else searches
        # the searches take longest, so they start first
        jobs = sorted(jobs, key=lambda job: job[0] not in searches)
        if self.workers == 1:
            results = [worker(task) for worker, task, _ in jobs]
        else:
            with ProcessPoolExecutor(max_workers=self.workers) as executor:
                futures = [executor.submit(worker, task) for worker, task, _ in jobs]
                results = [future.result() for future in futures]
        for (worker, task, done), (result, seconds) in zip(jobs, results):
            cell, corner = task[0], task[1]
            self.count(cell, corner, runs_of(worker, result, searches), seconds)
            done(result)


def runs_of(worker, result, searches=None):
    if worker in (SEARCHES if searches is None else searches):
        return result["runs"]
    return len(result)


def index(kit, corner, subset):
    slews, loads = kit["index"][corner]
    if subset:
        return [slews[i] for i in SUBSET], [loads[i] for i in SUBSET]
    return list(slews), list(loads)


def middle_point(slews, loads):
    return slews[len(slews) // 2], loads[len(loads) // 2]


def characterise(cells, corners, kit, run, subset=True):
    """Liberty figures of every cell at every corner, in rounds of sessions that share the pool."""
    plans = {}
    for corner in corners:
        slews, loads = index(kit, corner, subset)
        for cell in cells:
            plans[(cell.name, corner)] = {"cell": cell, "corner": corner, "slews": slews, "loads": loads}

    # slowest states, each scanned at the middle of the table, and the setups
    jobs = []
    for plan in plans.values():
        jobs += scans(plan, run)
        cell, corner = plan["cell"], plan["corner"]
        if cell.style == "ss":
            for kind in setup_kinds(cell):
                label = "setup" if not cell.bits else f"setup-{kind.name}"
                task = (cell, corner, run.place(cell, corner, label), plan["slews"], min(plan["loads"]), kind)
                key = "setup" if not cell.bits else ("setups", kind.name)
                jobs.append((setup_search, task, searched(plan, key)))
    run.batch(jobs)

    # tables, pins, leakage and the low pulses
    jobs = []
    for plan in plans.values():
        cell, corner = plan["cell"], plan["corner"]
        plan["tables"] = tables_of(plan)
        for table in plan["tables"]:
            jobs.append(run.session(cell, corner, table.name, [table.point(*pair) for pair in table.missing()],
                                    lambda figures, table=table: table.read_all(figures)))
        states = leakage_states(cell)
        whens = [when for when, _, _ in states]
        jobs.append((leakage, (cell, corner, run.place(cell, corner, "leakage"), states),
                     searched(plan, "leakage", lambda powers, whens=whens: list(zip(whens, powers)))))
        if cell.style == "static":
            continue
        jobs.append(run.session(cell, corner, "clock-pin", [clock_pins(cell, corner)],
                                searched(plan, "clock_pin", lambda figures: figures[0])))
        # a footless leg must be off in precharge; the others may be held, so the slowest precharge state is
        held = {}
        if cell.style == "fl":
            legs = [name for name, level in plan["leg"].items() if level]
        elif cell.bits:
            # only the mismatched bits turn their legs off at the release; a matched bit stays put
            state = plan["precharge"]
            legs = [pin for bit in cell.bits for pin in bit if state[pin] and state[partner(cell, pin)] == 0]
            held = {name: level for name, level in state.items() if name not in legs}
        else:
            legs = [name for name, level in plan["precharge"].items() if level]
        if cell.bits:
            setup = max(plan["setups"][name]["value"] for name in ("A_fall", "B_fall"))
        else:
            setup = plan["setup"]["value"] if "setup" in plan else 0.0
        task = (cell, corner, run.place(cell, corner, "pulse"), legs, plan["slews"], max(plan["loads"]), setup, held)
        jobs.append((pulse_search, task, searched(plan, "pulse")))
        if cell.bits:
            # the end of the no-change window after the CLK fall, at the least load, where Z swings most
            for kind in window_kinds(cell):
                task = (cell, corner, run.place(cell, corner, f"window-{kind.name}"), plan["slews"],
                        min(plan["loads"]), kind)
                jobs.append((window_search, task, searched(plan, ("window", kind.name))))
        elif cell.style == "ss":
            # a leg on at the CLK rise must stay on until Z has risen; the slowest leg alone is the worst
            leg = [name for name, level in plan["leg"].items() if level][0]
            task = (cell, corner, run.place(cell, corner, "hold"), leg, plan["slews"], max(plan["loads"]))
            jobs.append((hold_search, task, searched(plan, "hold")))
    run.batch(jobs)

    # midpoints where a table bends, and then those of the intervals that the joined points make
    bends(run, [table for plan in plans.values() for table in plan["tables"]], run.batch)
    return plans


def searched(plan, key, convert=None):
    """A job's done() that keeps its result in the plan under key, or under key[0] and key[1]."""
    def done(result):
        value = convert(result) if convert else result
        if isinstance(key, tuple):
            plan.setdefault(key[0], {})[key[1]] = value
        else:
            plan[key] = value
    return done


def scans(plan, run):
    """Sessions that find the slowest side state of each arc that has several."""
    cell, corner = plan["cell"], plan["corner"]
    slew, load = middle_point(plan["slews"], plan["loads"])

    def pick(what, states, delay):
        def done(figures):
            worst, _ = slowest([(tuple(sorted(state.items())), delay(point)) for state, point in zip(states, figures)])
            searched(plan, what)(dict(worst))
        return done

    jobs = []
    if cell.style == "static":
        plan["sides"] = {}
        later = lambda point: max(crossing_delay(point, "t_in_a", "t_mid_a"), crossing_delay(point, "t_in_b", "t_mid_b"))
        for pin in cell.inputs:
            states = sensitising(cell, pin)
            senses = sorted({sense for _, sense in states}, reverse=True)
            for sense in senses:
                # a binate pin gets an arc of each sense, each at its own slowest side
                key = pin if len(senses) == 1 else (pin, sense)
                sides = [side for side, found in states if found == sense]
                plan["sides"][key] = sides[0]
                if len(sides) > 1:
                    points = [through(cell, corner, pin, side, slew, load) for side in sides]
                    label = f"scan-{pin}" if len(senses) == 1 else f"scan-{pin}-{'positive' if sense else 'negative'}"
                    jobs.append(run.session(cell, corner, label, points, pick_side(plan, key, sides, later)))
        return jobs

    delay = lambda point: crossing_delay(point, "t_in", "t_mid")
    if cell.bits:
        width = len(cell.bits)
        single, double = leg_states(cell, 1), leg_states(cell, 2)
        # the precharge is slowest with the most legs on; single legs beside the other bits at either level
        precharge = [with_legs(cell, {index: leg}, (level,) * (width - 1))
                     for index in range(width) for leg in "ab" for level in (0, 1)]
        precharge += leg_states(cell, width)
        for what, states in (("leg", single), ("pair", double)):
            points = [clock_rise(cell, corner, state, slew, load) for state in states]
            jobs.append(run.session(cell, corner, f"scan-evaluate-{what}", points, pick(what, states, delay)))
        points = [clock_fall(cell, corner, state, slew, load) for state in precharge]
        jobs.append(run.session(cell, corner, "scan-precharge", points, pick("precharge", precharge, delay)))
        for pin in cell.legs:
            for rising in (True, False):
                states = pin_sides(cell, pin, rising)
                points = [data_edge(cell, corner, pin, rising, state, slew, load) for state in states]
                jobs.append(run.session(cell, corner, f"scan-{pin}-{'rise' if rising else 'fall'}", points,
                                        pick(("sides", (pin, rising)), states, delay)))
        return jobs

    one_hot = [{name: int(name == leg) for name in cell.legs} for leg in cell.legs]
    if cell.style == "fl":
        points = [data_rise(cell, corner, leg, slew, load) for leg in cell.legs]
        jobs.append(run.session(cell, corner, "scan-legs", points, pick("leg", one_hot, delay)))
    else:
        points = [clock_rise(cell, corner, state, slew, load) for state in one_hot]
        jobs.append(run.session(cell, corner, "scan-evaluate", points, pick("leg", one_hot, delay)))
        pairs = [{name: int(name in pair) for name in cell.legs} for pair in combinations(cell.legs, 2)]
        points = [clock_rise(cell, corner, state, slew, load) for state in pairs]
        jobs.append(run.session(cell, corner, "scan-evaluate-pairs", points, pick("pair", pairs, delay)))
        states = [*one_hot, {name: 1 for name in cell.legs}]
        points = [clock_fall(cell, corner, state, slew, load) for state in states]
        jobs.append(run.session(cell, corner, "scan-precharge", points, pick("precharge", states, delay)))
    return jobs


def pick_side(plan, pin, sides, delay):
    def done(figures):
        worst, _ = slowest([(index, delay(point)) for index, point in enumerate(figures)])
        plan["sides"][pin] = sides[worst]
    return done


def tables_of(plan):
    cell, corner = plan["cell"], plan["corner"]

    def make(name, kind, pin, state):
        return Table(cell, corner, name, kind, pin, state, list(plan["slews"]), list(plan["loads"]))

    if cell.style == "static":
        tables = []
        for pin in cell.inputs:
            if pin in plan["sides"]:
                tables.append(make(f"{pin}-{cell.output}", "through", pin, plan["sides"][pin]))
                continue
            for sense in (True, False):
                table = make(f"{pin}-{cell.output}-{'positive' if sense else 'negative'}", "through", pin,
                             plan["sides"][(pin, sense)])
                sides = [side for side, found in sensitising(cell, pin) if found == sense]
                table.when = " | ".join(f"({condition(side)})" for side in sides) if len(sides) > 1 else condition(sides[0])
                tables.append(table)
        return tables
    if cell.bits:
        tables = []
        for pin in cell.legs:
            for rising in (True, False):
                table = make(f"{pin}-{cell.output}-{'rise' if rising else 'fall'}", "data_rise" if rising else "data_fall",
                             pin, plan["sides"][(pin, rising)])
                # an edge while CLK is high breaks the no-change window; the arc says what the cell then does
                table.when = pin_when(cell, pin, rising)
                tables.append(table)
    else:
        tables = [make(f"{leg}-{cell.output}", "data_rise", leg, {}) for leg in cell.legs]
    if cell.style == "fl":
        leg = [name for name, level in plan["leg"].items() if level][0]
        tables.append(make("CLK-fall", "clock_fall", "CLK", {name: int(name == leg) for name in cell.legs}))
    else:
        tables.append(make("CLK-rise", "clock_rise", "CLK", plan["leg"]))
        tables.append(make("CLK-rise-legs", "clock_rise", "CLK", plan["pair"]))
        tables.append(make("CLK-fall", "clock_fall", "CLK", plan["precharge"]))
    return tables


SEARCHES = (setup_search, pulse_search, hold_search, window_search)


# the kit's Liberty

def kit_library(corners, names=()):
    """Index of the kit's delay tables at each corner, and the named kit cells."""
    from liberty.parser import parse_liberty

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    kit = {"index": {}, "cells": {}}
    for corner in corners:
        path = Path(pdk_root) / KIT_LIB.format(LIBRARY_CORNERS[corner])
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing")
        library = parse_liberty(path.read_text())
        templates = {str(group.args[0]).strip('"'): group for group in library.get_groups("lu_table_template")}
        if TEMPLATE not in templates:
            raise CharacteriseError(f"{path} has no template {TEMPLATE}")
        template = templates[TEMPLATE]
        slews = [float(x) * 1e-9 for x in template.get_array("index_1").flatten()]
        loads = [float(x) * 1e-12 for x in template.get_array("index_2").flatten()]
        kit["index"][corner] = (slews, loads)
        kit.setdefault("constraint", {})[corner] = latch_char.constraint_index(templates)
        for name in names:
            if name in kit["cells"]:
                continue
            for group in library.get_groups("cell"):
                if str(group.args[0]).strip('"') != name:
                    continue
                pins = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}
                if group.get_groups("latch"):
                    kit["cells"][name] = latch_char.kit_entry(name, group, pins)
                    continue
                inputs = [pin for pin, body in pins.items() if str(body["direction"]).strip('"') == "input"]
                outputs = [pin for pin, body in pins.items() if str(body["direction"]).strip('"') == "output"]
                if len(outputs) != 1 or "function" not in pins[outputs[0]]:
                    raise CharacteriseError(f"{name}: not a combinational cell with one output")
                kit["cells"][name] = {
                    "inputs": inputs,
                    "output": outputs[0],
                    "function": str(pins[outputs[0]]["function"]).strip('"'),
                    "area": float(group["area"]),
                }
    missing = [name for name in names if name not in kit["cells"]]
    if missing:
        raise CharacteriseError(f"not in the kit's Liberty: {', '.join(missing)}")
    return kit


# Liberty

def number(value):
    return f"{value:.6g}"


def row(values, scale):
    return ", ".join(number(value * scale) for value in values)


def table_lines(kind, slews, loads, grid, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} (delay_template) {{" if "power" not in kind else f"{pad}{kind} (energy_template) {{"]
    lines.append(f'{pad}  index_1 ("{row(slews, 1e9)}");')
    lines.append(f'{pad}  index_2 ("{row(loads, 1e12)}");')
    rows = [f'{pad}    "{row(values, scale)}"' for values in grid]
    lines.append(f"{pad}  values ( \\")
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def header(name, corner):
    settings = CORNERS[corner]
    return [
        f"library ({name}) {{",
        '  comment : "written by python3 -m isobleed.characterise from ngspice runs on the extracted netlists";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {number(MAX_TRANSITION * 1e9)};",
        "  nom_process : 1;",
        f"  nom_temperature : {number(settings.temperature)};",
        f"  nom_voltage : {number(settings.supply)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(settings.temperature)};",
        f"    voltage : {number(settings.supply)};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        "  }",
    ]


def capacitance(values, vdd):
    ordered = sorted(values)
    return ordered[len(ordered) // 2] / vdd


def compare_constraints(plan, pin):
    """Setups of both edges to the CLK rise, window ends after the CLK fall, and the no-change groups."""
    cell, corner = plan["cell"], plan["corner"]
    group = "A" if pin.startswith("A") else "B"
    values = {}
    for key, what in (("setups", "setup"), ("window", "window end")):
        for edge in ("rise", "fall"):
            try:
                values[(key, edge)] = plan[key][f"{group}_{edge}"]["value"]
            except KeyError:
                raise CharacteriseError(f"{cell.name} at {corner}: no {what} of {pin} {edge}") from None

    def timing(kind, rise, fall):
        return ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind};",
                f'        rise_constraint (scalar) {{ values ("{number(rise * 1e9)}"); }}',
                f'        fall_constraint (scalar) {{ values ("{number(fall * 1e9)}"); }}', "      }"]

    setup_rise, setup_fall = values[("setups", "rise")], values[("setups", "fall")]
    end_rise, end_fall = values[("window", "rise")], values[("window", "fall")]
    # rise_constraint opens the window before the CLK rise, fall_constraint closes it after the CLK fall
    return [*timing("setup_rising", setup_rise, setup_fall), *timing("hold_falling", end_rise, end_fall),
            *timing("nochange_high_high", setup_rise, end_fall), *timing("nochange_low_high", setup_fall, end_rise)]


def cell_lines(plan, area):
    cell, corner = plan["cell"], plan["corner"]
    vdd = CORNERS[corner].supply
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};"]
    leakage = plan["leakage"]
    lines.append(f"    cell_leakage_power : {number(sum(value for _, value in leakage) / len(leakage) * 1e12)};")
    for when, value in leakage:
        lines += ["    leakage_power () {", f"      value : {number(value * 1e12)};", f'      when : "{when}";', "    }"]
    tables = {}
    for table in plan["tables"]:
        if table.kind in ("data_rise", "through"):
            tables.setdefault(table.pin, table)
    if cell.style != "static":
        if cell.style == "fl":
            # a footless leg on while CLK is low fights MPRE, and Z is unknown
            rows = ["L " + " ".join("L" for _ in cell.legs) + " : - : L"]
            rows += ["L " + " ".join("H" if name == leg else "-" for name in cell.legs) + " : - : X"
                     for leg in cell.legs]
        else:
            rows = ["L " + " ".join("-" for _ in cell.legs) + " : - : L"]
        if cell.bits:
            # either leg of a bit sets Z; a match of every bit holds it
            for state in leg_states(cell, 1):
                mismatched = [pin for pin in cell.legs if state[pin] != state[partner(cell, pin)]]
                levels = {pin: "HL"[1 - state[pin]] if pin in mismatched else "-" for pin in cell.legs}
                row = "H " + " ".join(levels[name] for name in cell.legs) + " : - : H"
                if row not in rows:
                    rows.append(row)
            for side in product((0, 1), repeat=len(cell.bits)):
                state = with_legs(cell, {}, side)
                rows.append("H " + " ".join("LH"[state[name]] for name in cell.legs) + " : - : N")
        else:
            for leg in cell.legs:
                rows.append("H " + " ".join("H" if name == leg else "-" for name in cell.legs) + " : - : H")
            rows.append("H " + " ".join("L" for _ in cell.legs) + " : - : N")
        joined = ", \\\n                 ".join(rows)
        lines += [f'    statetable ("CLK {" ".join(cell.legs)}", "IQ") {{', f'      table : "{joined}";', "    }"]

    for pin in cell.inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == "CLK" and cell.style != "static":
            figures = plan["clock_pin"]
            rise, fall = -figures["q_pin_rise"] / vdd, figures["q_pin_fall"] / vdd
            lines += ["      clock : true;",
                      f"      max_transition : {number(plan['pulse']['clock_slew'] * 1e9)};",
                      f"      min_pulse_width_low : {number(plan['pulse']['value'] * 1e9)};"]
            leak = -vdd * figures["i_quiet"] * 1e-9
            energies = (-vdd * figures["q_supply_rise"] - leak, -vdd * figures["q_supply_fall"] - leak)
        else:
            table = tables[pin]
            lines.append(f"      max_transition : {number(max(table.slews) * 1e9)};")
            rise = capacitance([v["charge_rise"] for v in table.values.values()], vdd)
            fall = capacitance([v["charge_fall"] for v in table.values.values()], vdd)
            energies = None
        lines += [f"      capacitance : {number((rise + fall) / 2 * 1e12)};",
                  f"      rise_capacitance : {number(rise * 1e12)};",
                  f"      fall_capacitance : {number(fall * 1e12)};"]
        if pin in cell.legs and cell.bits:
            lines += compare_constraints(plan, pin)
        elif pin in cell.legs and cell.style == "ss":
            if "setup" not in plan:
                raise CharacteriseError(f"{cell.name} at {corner}: no setup was found")
            setup = plan["setup"]["value"]
            lines += ["      timing () {", '        related_pin : "CLK";', "        timing_type : setup_rising;",
                      f'        fall_constraint (scalar) {{ values ("{number(setup * 1e9)}"); }}', "      }"]
            if "hold" not in plan:
                raise CharacteriseError(f"{cell.name} at {corner}: no hold was found")
            hold = plan["hold"]["value"]
            lines += ["      timing () {", '        related_pin : "CLK";', "        timing_type : hold_rising;",
                      f'        fall_constraint (scalar) {{ values ("{number(hold * 1e9)}"); }}', "      }"]
        if energies:
            lines += ["      internal_power () {",
                      f'        rise_power (scalar) {{ values ("{number(energies[0] * 1e12)}"); }}',
                      f'        fall_power (scalar) {{ values ("{number(energies[1] * 1e12)}"); }}',
                      "      }"]
        lines.append("    }")

    output = cell.output
    lines += [f"    pin ({output}) {{", "      direction : output;"]
    if cell.style == "static":
        lines.append(f'      function : "{cell.function}";')
    else:
        lines.append('      state_function : "IQ";')
    lines.append(f"      max_capacitance : {number(max(plan['loads']) * 1e12)};")
    for table in plan["tables"]:
        if table.kind == "through":
            related, kind = table.pin, "combinational"
            sample = next(iter(table.values.values()))
            sense = "positive_unate" if sample["rise"]["input_rising"] else "negative_unate"
        elif table.kind in ("data_rise", "data_fall"):
            related, kind = table.pin, "combinational"
            sense = "positive_unate" if table.kind == "data_rise" else "negative_unate"
        elif table.kind == "clock_rise":
            related, kind, sense = "CLK", "rising_edge", None
        else:
            # a clear arc is a preset/clear arc, which OpenSTA leaves untimed by default
            related, kind, sense = "CLK", "falling_edge", None
        lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
        if table.kind == "clock_rise":
            # one arc for a single leg on and one for several, each at its slowest state
            when = several_when(cell) if legs_on(cell, table.state) > 1 else single_when(cell)
            lines += [f'        when : "{when}";', f'        sdf_cond : "{when}";']
        elif table.when:
            lines += [f'        when : "{table.when}";', f'        sdf_cond : "{table.when}";']
        if sense:
            lines.append(f"        timing_sense : {sense};")
        power = []
        for edge in ("rise", "fall"):
            if edge not in next(iter(table.values.values())):
                continue
            lines += table_lines(f"cell_{edge}", table.slews, table.loads, table.grid(edge, "delay"), 1e9, 8)
            lines += table_lines(f"{edge}_transition", table.slews, table.loads, table.grid(edge, "slew"), 1e9, 8)
            power += table_lines(f"{edge}_power", table.slews, table.loads, table.grid(edge, "energy"), 1e12, 8)
        lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{related}";', *power, "      }"]
    lines += ["    }", "  }"]
    return lines


def liberty(name, corner, plans, areas):
    lines = header(name, corner) + latch_char.templates(plans)
    for plan in plans:
        write = latch_char.cell_lines if plan["cell"].function == "latch" else cell_lines
        lines += write(plan, areas[plan["cell"].name])
    lines.append("}")
    return "\n".join(lines) + "\n"


# command line

def lef_area(name):
    path = ROOT / "lef" / f"{name}.lef"
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return round(float(words[1]) * float(words[3]), 4)
    raise CharacteriseError(f"{path} has no SIZE line")


def summary(plan):
    out = {}
    for key in ("setup", "hold", "pulse"):
        if key in plan:
            out[key] = {name: value for name, value in plan[key].items()}
    out["slowest_leg"] = next((name for name, level in plan.get("leg", {}).items() if level), None)
    out["precharge_state"] = [name for name, level in plan.get("precharge", {}).items() if level]
    if plan["cell"].bits:
        for key in ("setups", "window"):
            out[key] = plan[key]
        out["leg_state"] = plan["leg"]
        out["precharge_levels"] = plan["precharge"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isobleed.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", choices=sorted(LIBRARY_CORNERS))
    parser.add_argument("--kit", action="store_true", help="kit cells, on the kit's full index")
    parser.add_argument("--name", default="isobleed", help="library name before the corner")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("ISOBLEED_WORKERS", len(os.sched_getaffinity(0)))))
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss"]

    try:
        kit = kit_library(corners, args.cells if args.kit else ())
        cells, areas = [], {}
        for name in args.cells:
            netlist = Path(args.netlists) / f"{name}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"{netlist} is missing; run signoff extract first")
            if args.kit:
                cells.append(kit_cell(name, netlist.resolve(), kit))
                areas[name] = kit["cells"][name]["area"]
            else:
                cells.append(domino_cell(name, netlist.resolve()))
                areas[name] = lef_area(name)
        work = Path(args.work)
        for cell in cells:
            for corner in corners:
                folder = work / cell.name / corner
                if folder.exists():
                    shutil.rmtree(folder)
        run = Run(work.resolve(), max(1, args.workers))
        latches = [cell for cell in cells if cell.function == "latch"]
        plans = characterise([cell for cell in cells if cell not in latches], corners, kit, run, subset=not args.kit)
        plans.update(latch_char.characterise(latches, corners, kit, run, subset=not args.kit))
        texts = {}
        for corner in corners:
            name = f"{args.name}_{LIBRARY_CORNERS[corner]}"
            texts[corner] = liberty(name, corner, [plans[(cell.name, corner)] for cell in cells], areas)
    except (CharacteriseError, SimulationError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        name = f"{args.name}_{LIBRARY_CORNERS[corner]}"
        chosen = [plans[(cell.name, corner)] for cell in cells]
        (out / f"{name}.lib").write_text(texts[corner])
        report = {}
        for plan in chosen:
            tally = run.tally[(plan["cell"].name, corner)]
            report[plan["cell"].name] = {**summary(plan), "sessions": tally.sessions, "points": tally.points,
                                         "cpu_s": round(tally.seconds, 1)}
        (out / f"{name}.json").write_text(json.dumps(report, indent=2) + "\n")
        print(f"wrote {out / name}.lib")
    total = Tally()
    for (cell, corner), tally in sorted(run.tally.items()):
        print(f"  {cell} {corner}: {tally.sessions} sessions, {tally.points} points, {tally.seconds:.1f} cpu s")
        total.sessions += tally.sessions
        total.points += tally.points
        total.seconds += tally.seconds
    print(f"  all: {total.sessions} sessions, {total.points} points, {total.seconds:.1f} cpu s")
    return 0


# the latch's characteriser imports from this module, so it comes last
from . import latch_char  # noqa: E402

if __name__ == "__main__":
    # run the package's copy of this module, whose classes and errors isobleed.latch_char shares
    from isobleed.characterise import main as package_main
    sys.exit(package_main())
