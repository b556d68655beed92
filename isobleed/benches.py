import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString

from . import ROOT, command, ngspice
from .command import Corner
from .session import excused

KIT = "ihp-sg13g2"
NGSPICE = "ngspice"
DECKS = {"setup": ROOT / "benches" / "setup_ss.sp", "pulse": ROOT / "benches" / "pulse.sp",
         "hold": ROOT / "benches" / "hold_ss.sp", "start": ROOT / "benches" / "window_start_ss.sp",
         "end": ROOT / "benches" / "window_end_ss.sp"}
CELLS = ROOT / "cells"
LIBRARIES = ROOT / "build" / "lib"
LIBRARY_NAMES = {"tt": "isobleed_typ_1p20V_25C", "ss": "isobleed_slow_1p08V_125C"}
VARIABLES = command.VARIABLES
USAGE = "usage: python3 -m isobleed.benches setup|hold|pulse|window CELL  (run by signoff, once a corner)"

PORTS = ("A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "CLK", "Z", "VDD", "VSS")
LEGS = PORTS[:8]
STYLES = ("fl", "ss")

# the compare partition: each window kind moves the four inputs of one operand together
COMPARE_PORTS = ("A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3", "CLK", "Z", "VDD", "VSS")
OPERANDS = {"A": COMPARE_PORTS[:4], "B": COMPARE_PORTS[4:8]}
EDGES = ("rise", "fall")
WINDOW_KINDS = tuple(f"{operand}_{edge}" for operand in OPERANDS for edge in EDGES)
# Liberty timing type and sidecar section of each end of the window
LIMITS = {"start": ("setup_rising", "setups"), "end": ("hold_falling", "window")}
# each no-change group opens with the start of one edge and closes with the end of the other
NOCHANGE = {"nochange_high_high": ("rise", "fall"), "nochange_low_high": ("fall", "rise")}

# the Liberty conventions that the decks are written for
UNITS = {
    "time_unit": "1ns",
    "input_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
}
SWING = 0.6
NANO = 1e-9

# edges that set no figure take the kit's least index slew
FAST_SLEW = 18.6e-12
LEAD = 0.2e-9

# Z must rise fully into the pulse load before CLK falls, and no output stage here
# is weaker than 40 kohm at ss
SETTLE = 0.5e-9
SETTLE_OHMS = 40e3

DYN_HELD = 0.9
Z_LOW = 0.1
# a hold lets Z rise at most this much later than with the leg held
PUSH_OUT = 0.01

# after a window end, CLK stays low this long past the later of its fall and the input edge
LOW_SETTLE = 1e-9

# a bench fails the value short by this share of it, or by the floor where that is larger
SHORT_SHARE = 0.05
SHORT_FLOOR = 2e-12

# the sidecar keeps the values unrounded, the Liberty file to six digits
AGREE_SHARE = 1e-5
AGREE_FLOOR = 1e-15

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"\s*([a-z_]\w*)\s*=\s*({NUMBER})(?:\s.*)?", re.IGNORECASE)
TROUBLE = re.compile(r"\berror\b|failed|abort|singular|too small|not found|no such|unknown", re.IGNORECASE)
PARAMETER = re.compile(r"(?<![\w.])([a-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}]+)", re.IGNORECASE)


class BenchError(Exception):
    pass


# margins

def short_of(value):
    return value - max(SHORT_SHARE * abs(value), SHORT_FLOOR)


def agrees(first, second):
    return abs(first - second) <= AGREE_SHARE * max(abs(first), abs(second)) + AGREE_FLOOR


# corner

def finite(text, what):
    return command.finite(text, what, BenchError)


def corner_from(environment):
    return command.corner_from(environment, LIBRARY_NAMES, BenchError)


def library_path(corner):
    return LIBRARIES / f"{LIBRARY_NAMES[corner.name]}.lib"


def cell_record(cell, cells=CELLS):
    path = cells / f"{cell}.toml"
    if not path.is_file():
        raise BenchError(f"no record {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise BenchError(f"{path} does not parse: {err}") from None


def cell_style(cell, cells=CELLS):
    style = cell_record(cell, cells).get("style")
    if style not in STYLES:
        raise BenchError(f"{cell} is of style {style!r}; these benches know {', '.join(STYLES)}")
    return style


def check_compare(cell, cells=CELLS):
    record = cell_record(cell, cells)
    found = (record.get("function"), record.get("style"), tuple(record.get("ports") or ()))
    if found != ("compare", "ss", COMPARE_PORTS):
        raise BenchError(f"{cell} is a {found[0]!r} cell of style {found[1]!r} with ports {' '.join(found[2])}; "
                         f"the window decks take the stack-scheme compare partition ({' '.join(COMPARE_PORTS)})")


def check_netlist(path, cell, expected=PORTS):
    text = Path(path).read_text(errors="replace")
    line = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not line:
        raise BenchError(f"{path} has no subcircuit {cell}")
    ports = tuple(line.group(1).upper().split())
    if ports != expected:
        raise BenchError(f"{cell} in {path} has ports {' '.join(ports)}, the decks expect {' '.join(expected)}")


# liberty

def text_of(value):
    return str(value.value if isinstance(value, EscapedString) else value).strip().strip('"')


def read_library(path, corner=None):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"Liberty file {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except (ParserError, UnicodeDecodeError, ValueError) as err:
        raise BenchError(f"Liberty file {path} does not parse: {err}") from None
    if library.group_name != "library":
        raise BenchError(f"{path} holds a {library.group_name} group, not a library")

    for key, wanted in UNITS.items():
        found = library.get(key)
        if found is None:
            raise BenchError(f"{path}: no {key}")
        same = text_of(found) == wanted if isinstance(wanted, str) else finite(text_of(found), f"{path}: {key}") == wanted
        if not same:
            raise BenchError(f"{path}: {key} is {text_of(found)}, the benches are written for {wanted}")

    if corner is not None:
        for key, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temperature)):
            found = library.get(key)
            if found is None:
                raise BenchError(f"{path}: no {key}")
            if abs(finite(text_of(found), f"{path}: {key}") - wanted) > 1e-6:
                raise BenchError(f"{path}: {key} is {text_of(found)}, the corner {corner.name} has {wanted:g}")
    return library


def only(groups, what):
    if not groups:
        raise BenchError(f"no {what}")
    if len(groups) > 1:
        raise BenchError(f"{what} is given {len(groups)} times")
    return groups[0]


def cell_group(library, cell):
    return only([group for group in library.get_groups("cell") if group.args == [cell]], f"cell {cell}")


def pin_group(cell, pin):
    return only([group for group in cell.get_groups("pin") if group.args == [pin]], f"pin {pin} in {cell.args[0]}")


def scalar(group, what):
    if group.args != ["scalar"]:
        raise BenchError(f"{what} is a table, not a scalar")
    rows = group.get("values")
    if rows is None:
        raise BenchError(f"{what} has no values")
    items = [item for row in (rows if isinstance(rows, list) else [rows]) for item in text_of(row).split(",")]
    if len(items) != 1:
        raise BenchError(f"{what} holds {len(items)} values, not one")
    return finite(items[0].strip(), what)


def pin_constraint(cell, pins, timing_type, side, what):
    """One scalar constraint to CLK (side is rise_constraint or fall_constraint) on every pin, in s; all the same."""
    name = cell.args[0]
    values = []
    for pin_name in pins:
        pin = pin_group(cell, pin_name)
        timing = only(
            [group for group in pin.get_groups("timing")
             if text_of(group.get("related_pin", "")) == "CLK" and text_of(group.get("timing_type", "")) == timing_type],
            f"{timing_type} to CLK on {name}/{pin_name}",
        )
        constraint = only(timing.get_groups(side), f"{side} of the {timing_type} on {name}/{pin_name}")
        values.append(scalar(constraint, f"{what} of {name}/{pin_name}"))
    if len(set(values)) != 1:
        raise BenchError(f"{name}: {' '.join(pins)} carry different {what}s "
                         f"({', '.join(f'{value:g}' for value in values)} ns)")
    return values[0] * NANO


def leg_constraint(cell, kind):
    """The fall_constraint of kind (setup or hold) to the CLK rise on every leg, in s; all the same."""
    return pin_constraint(cell, LEGS, f"{kind}_rising", "fall_constraint", kind)


def setup_value(cell):
    return leg_constraint(cell, "setup")


def hold_value(cell):
    return leg_constraint(cell, "hold")


def window_values(cell):
    """Start and end of every window kind, in s, keyed (limit, kind); the no-change groups must agree."""
    name = cell.args[0]
    values = {}
    for operand, pins in OPERANDS.items():
        for limit, (timing_type, _) in LIMITS.items():
            for edge in EDGES:
                values[(limit, f"{operand}_{edge}")] = pin_constraint(
                    cell, pins, timing_type, f"{edge}_constraint", f"{timing_type} {edge}_constraint")
        for timing_type, (opening, closing) in NOCHANGE.items():
            for side, limit, edge in (("rise_constraint", "start", opening), ("fall_constraint", "end", closing)):
                value = pin_constraint(cell, pins, timing_type, side, f"{timing_type} {side}")
                wanted = values[(limit, f"{operand}_{edge}")]
                if not agrees(value, wanted):
                    raise BenchError(f"{name}: {timing_type} {side} of {' '.join(pins)} is {value / NANO:g} ns, "
                                     f"the {limit} of the {edge} edge {wanted / NANO:g} ns")
    return values


def pulse_value(cell):
    """min_pulse_width_low and max_transition of CLK, in s."""
    name = cell.args[0]
    pin = pin_group(cell, "CLK")
    found = []
    for key in ("min_pulse_width_low", "max_transition"):
        value = pin.get(key)
        if value is None:
            raise BenchError(f"{name}/CLK has no {key}")
        value = finite(text_of(value), f"{name}/CLK {key}")
        if value <= 0:
            raise BenchError(f"{name}/CLK {key} is {value:g} ns")
        found.append(value * NANO)
    return tuple(found)


# sidecar

def read_sidecar(path, cell, section):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"sidecar {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise BenchError(f"sidecar {path} does not parse: {err}") from None
    entry = data.get(cell) if isinstance(data, dict) else None
    if not isinstance(entry, dict):
        raise BenchError(f"sidecar {path} has no cell {cell}")
    found = entry.get(section)
    if not isinstance(found, dict):
        raise BenchError(f"sidecar {path} has no {section} for {cell}")
    return found


def sidecar_number(section, key, what):
    value = section.get(key)
    # bool is an int to Python, and true is no time
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{what}: {key} is {value!r}, not a number")
    return float(value)


def sidecar_positive(section, key, what):
    value = sidecar_number(section, key, what)
    if value <= 0:
        raise BenchError(f"{what}: {key} is {value:g}")
    return value


def check_agrees(liberty, sidecar, what):
    if not agrees(liberty, sidecar):
        raise BenchError(f"{what} is {liberty:.6g} s in the Liberty file and {sidecar:.6g} s in the sidecar")


def window_levels(kind, limit):
    """Levels of each operand before and after the edge: a start ends a mismatch, an end makes one."""
    operand, edge = kind.split("_")
    first, second = (0, 1) if edge == "rise" else (1, 0)
    held = second if limit == "start" else first
    levels = {name: (held, held) for name in OPERANDS}
    levels[operand] = (first, second)
    return levels


def window_case(entries, kind, limit, stated, where):
    """The data slew, CLK slew and load of one kind, once its sidecar entry matches the deck's edge."""
    entry = entries.get(kind)
    if not isinstance(entry, dict):
        raise BenchError(f"{where} has no {kind}")
    where = f"{where} {kind}"
    check_agrees(stated, sidecar_number(entry, "value", where), f"the {limit} of {kind}")

    operand, edge = kind.split("_")
    levels = window_levels(kind, limit)
    inputs = entry.get("inputs")
    if not isinstance(inputs, list) or sorted(map(str, inputs)) != list(OPERANDS[operand]):
        raise BenchError(f"{where}: inputs are {inputs!r}, the deck moves {' '.join(OPERANDS[operand])}")
    if entry.get("edge") != edge:
        raise BenchError(f"{where}: edge is {entry.get('edge')!r}, not {edge!r}")
    held = entry.get("held")
    wanted = {pin: levels[other][0] for other in OPERANDS if other != operand for pin in OPERANDS[other]}
    if (not isinstance(held, dict) or any(type(level) is not int for level in held.values())
            or held != wanted):
        raise BenchError(f"{where}: held is {held!r}, the deck holds {wanted}")
    return (sidecar_positive(entry, "data_slew", where), sidecar_positive(entry, "clock_slew", where),
            sidecar_positive(entry, "load", where))


# decks

def with_parameters(text, values):
    """The deck with the value of each named parameter replaced on its .param line."""
    wanted = {name.lower(): value for name, value in values.items()}
    count = dict.fromkeys(wanted, 0)

    def replace(match):
        name = match.group(1).lower()
        if name not in wanted:
            return match.group(0)
        count[name] += 1
        return f"{match.group(1)}={wanted[name]:.9g}"

    lines = []
    for line in text.splitlines():
        if line.lstrip().lower().startswith(".param"):
            line = PARAMETER.sub(replace, line)
        lines.append(line)
    missing = [name for name, seen in count.items() if seen == 0]
    if missing:
        raise BenchError(f"the deck has no parameter {', '.join(missing)}")
    doubled = [name for name, seen in count.items() if seen > 1]
    if doubled:
        raise BenchError(f"the deck defines {', '.join(doubled)} more than once")
    return "\n".join(lines) + "\n"


def composed(deck, values, corner, cell, expected=PORTS):
    """The run's deck: title, corner header, netlist, the wrapper dut, then the bench."""
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    ports = " ".join(expected)
    return "\n".join([
        title,
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f".subckt dut {ports}",
        f"xcell {ports} {cell}",
        ".ends",
        with_parameters(body, values),
    ])


def figures(output, names, optional=()):
    """The named measures of one ngspice run; any error line voids the run.

    A measure named in optional, a crossing that a failing run never makes, may be missing.
    """
    output = excused(output, optional)
    for line in output.splitlines():
        if TROUBLE.search(line):
            raise BenchError(f"ngspice reported {line.strip()!r}")
    wanted = [name.lower() for name in [*names, *optional]]
    found = {}
    for line in output.splitlines():
        match = FIGURE.fullmatch(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in found:
            raise BenchError(f"measure {name} is printed more than once")
        found[name] = finite(match.group(2), f"measure {name}")
    missing = [name.lower() for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"measures missing from the ngspice output: {', '.join(missing)}")
    return found


def write_spiceinit(folder):
    try:
        ngspice.write_spiceinit(ngspice.kit_spiceinit(), folder)
    except ngspice.SimulationError as err:
        raise BenchError(str(err)) from None


def simulate(deck, values, corner, cell, label, names, optional=(), expected=PORTS):
    executable = shutil.which(NGSPICE)
    if executable is None:
        raise BenchError(f"{NGSPICE} is not on the PATH")
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{label}.sp"
    path.write_text(composed(deck, values, corner, cell, expected))

    result = subprocess.run([executable, "-b", path.name], cwd=folder, env=dict(os.environ, PDK=KIT),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = folder / f"{label}.log"
    log.write_text(output)
    try:
        if result.returncode != 0:
            trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
            raise BenchError(f"ngspice exited with {result.returncode}" + (f" ({trouble[0]})" if trouble else ""))
        return figures(output, names, optional)
    except BenchError as err:
        raise BenchError(f"{label}: {err}, see {log}") from None


# stimuli

def setup_stimulus(setup, stated, data_slew, clock_slew, load):
    # the CLK edge stays put between the two runs, and both input edges start after LEAD
    data_ramp, clock_ramp = data_slew / SWING, clock_slew / SWING
    clock = LEAD + max(clock_ramp / 2, max(setup, stated) + data_ramp / 2)
    return {"tclk": clock, "setup": setup, "dataslew": data_slew, "clockslew": clock_slew, "load": load}


def level_values(levels):
    return {f"{operand.lower()}{end}": float(level)
            for operand, pair in levels.items() for end, level in zip(("from", "to"), pair)}


def end_stimulus(levels, end, earliest, latest, data_slew, clock_slew, load):
    """An evaluation, then the CLK fall with the edge `end` after it; earliest and latest span the runs."""
    fast_ramp, clock_ramp, data_ramp = FAST_SLEW / SWING, clock_slew / SWING, data_slew / SWING
    evaluated = LEAD + fast_ramp / 2 + SETTLE + SETTLE_OHMS * load
    fall = evaluated + max(clock_ramp / 2, data_ramp / 2 - earliest)
    rise = max(fall + clock_ramp / 2, fall + latest + data_ramp / 2) + LOW_SETTLE + fast_ramp / 2
    values = {"tup": LEAD, "tfall": fall, "trise": rise, "end": end, "dataslew": data_slew,
              "clockslew": clock_slew, "fastslew": FAST_SLEW, "load": load}
    values.update(level_values(levels))
    return values


def pulse_stimulus(style, legs, width, clock_slew, load, setup=None):
    fast_ramp, clock_ramp = FAST_SLEW / SWING, clock_slew / SWING
    clock = LEAD
    leg_on = clock + LEAD
    start = leg_on + fast_ramp / 2 + SETTLE + SETTLE_OHMS * load
    fall = start + clock_ramp / 2
    if style == "fl":
        # off, edge and all, before CLK starts to fall
        leg_off = start - LEAD
    else:
        leg_off = fall + width - max(setup, 0.0)
    values = {f"on{index}": float(name in legs) for index, name in enumerate(LEGS)}
    values.update(tclk=clock, tlegon=leg_on, tlegoff=leg_off, tfall=fall, width=width,
                  clockslew=clock_slew, fastslew=FAST_SLEW, load=load)
    return values


# benches

def stated_constraint(cell, corner, kind):
    """A leg constraint from the Liberty file, with the slew pair and load of the sidecar."""
    path = library_path(corner)
    value = leg_constraint(cell_group(read_library(path, corner), cell), kind)
    sidecar = path.with_suffix(".json")
    section = read_sidecar(sidecar, cell, kind)
    where = f"{sidecar} {cell} {kind}"
    check_agrees(value, sidecar_number(section, "value", where), f"{cell} {kind}")
    slews = sidecar_positive(section, "data_slew", where), sidecar_positive(section, "clock_slew", where)
    return value, section, where, *slews, sidecar_positive(section, "load", where)


def setup_bench(cell, corner):
    stated, section, where, data_slew, clock_slew, load = stated_constraint(cell, corner, "setup")
    inputs = section.get("inputs")
    if not isinstance(inputs, list) or sorted(map(str, inputs)) != list(LEGS):
        raise BenchError(f"{where}: inputs are {inputs!r}, the deck turns off every leg ({' '.join(LEGS)})")
    check_netlist(corner.netlist, cell)

    short = short_of(stated)
    limit = DYN_HELD * corner.vdd
    dyn = {}
    for label, setup in (("value", stated), ("short", short)):
        values = setup_stimulus(setup, stated, data_slew, clock_slew, load)
        found = simulate(DECKS["setup"], values, corner, cell, f"setup_{label}", ["dyn_least", "dyn_start"])
        dyn[label] = min(found.values())
    return [
        ("setup_ps", stated * 1e12),
        ("setup_short_ps", short * 1e12),
        ("setup_data_slew_ps", data_slew * 1e12),
        ("setup_clock_slew_ps", clock_slew * 1e12),
        ("setup_dyn_at_value", dyn["value"]),
        ("setup_dyn_short", dyn["short"]),
        ("setup_holds", int(dyn["value"] >= limit)),
        ("setup_fails_short", int(dyn["short"] < limit)),
    ]


def hold_bench(cell, corner):
    stated, section, where, data_slew, clock_slew, load = stated_constraint(cell, corner, "hold")
    leg = section.get("leg")
    if leg not in LEGS:
        raise BenchError(f"{where}: leg is {leg!r}, not one of {' '.join(LEGS)}")
    check_netlist(corner.netlist, cell)

    # the leg held through the evaluation sets the delay that a hold may push out by 1%
    held = clock_slew / SWING + data_slew / SWING + 0.5e-9 + 30e3 * load
    short = short_of(stated)
    clock = LEAD + clock_slew / SWING / 2 + max(0.0, -min(stated, short)) + data_slew / SWING / 2
    delays, ends = {}, {}
    for label, hold in (("held", held), ("value", stated), ("short", short)):
        values = {"tclk": clock, "hold": hold, "dataslew": data_slew, "clockslew": clock_slew, "load": load}
        values.update({f"on{index}": float(name == leg) for index, name in enumerate(LEGS)})
        found = simulate(DECKS["hold"], values, corner, cell, f"hold_{label}", ["z_end", "t_clock"],
                         optional=["t_output"])
        ends[label] = found["z_end"]
        delays[label] = found["t_output"] - found["t_clock"] if "t_output" in found else None
    high = (1 - Z_LOW) * corner.vdd
    if delays["held"] is None or ends["held"] < high:
        raise BenchError(f"{cell}: Z does not rise with {leg} held")

    def holds(label):
        return delays[label] is not None and ends[label] >= high and delays[label] <= (1 + PUSH_OUT) * delays["held"]

    return [
        ("hold_ps", stated * 1e12),
        ("hold_short_ps", short * 1e12),
        ("hold_delay_held_ps", delays["held"] * 1e12),
        ("hold_delay_at_value_ps", (delays["value"] or 0.0) * 1e12),
        ("hold_z_short", ends["short"]),
        ("hold_holds", int(holds("value"))),
        ("hold_fails_short", int(not holds("short"))),
    ]


def pulse_bench(cell, corner):
    style = cell_style(cell)
    path = library_path(corner)
    library = read_library(path, corner)
    group = cell_group(library, cell)
    width, clock_slew = pulse_value(group)
    setup = setup_value(group) if style == "ss" else None

    sidecar = path.with_suffix(".json")
    section = read_sidecar(sidecar, cell, "pulse")
    where = f"{sidecar} {cell} pulse"
    check_agrees(width, sidecar_number(section, "value", where), f"{cell} CLK min_pulse_width_low")
    check_agrees(clock_slew, sidecar_number(section, "clock_slew", where), f"{cell} CLK max_transition")
    load = sidecar_positive(section, "load", where)
    legs = section.get("legs")
    if not isinstance(legs, list) or not legs or any(leg not in LEGS for leg in legs) or len(set(legs)) != len(legs):
        raise BenchError(f"{where}: legs are {legs!r}, not a list of some of {' '.join(LEGS)}")
    if style == "fl" and len(legs) != 1:
        raise BenchError(f"{where}: a footless pulse is searched with one leg, not {legs!r}")
    check_netlist(corner.netlist, cell)

    short = short_of(width)
    high, low = DYN_HELD * corner.vdd, Z_LOW * corner.vdd
    runs = {}
    for label, value in (("value", width), ("short", short)):
        values = pulse_stimulus(style, legs, value, clock_slew, load, setup)
        runs[label] = simulate(DECKS["pulse"], values, corner, cell, f"pulse_{label}",
                               ["dyn_before", "z_before", "dyn_probe", "z_probe"])

    def evaluated(run):
        return run["z_before"] >= high and run["dyn_before"] <= low

    def precharged(run):
        return run["dyn_probe"] >= high and run["z_probe"] <= low

    at_value, at_short = runs["value"], runs["short"]
    prefix = f"pulse_{style}"
    return [
        (f"{prefix}_ns", width / NANO),
        (f"{prefix}_short_ns", short / NANO),
        (f"{prefix}_clock_slew_ns", clock_slew / NANO),
        (f"{prefix}_dyn_at_value", at_value["dyn_probe"]),
        (f"{prefix}_z_at_value", at_value["z_probe"]),
        (f"{prefix}_dyn_short", at_short["dyn_probe"]),
        (f"{prefix}_z_short", at_short["z_probe"]),
        (f"{prefix}_evaluated", int(evaluated(at_value) and evaluated(at_short))),
        (f"{prefix}_holds", int(evaluated(at_value) and precharged(at_value))),
        (f"{prefix}_fails_short", int(evaluated(at_short) and not precharged(at_short))),
    ]


def window_run(limit, levels, value, stated, slews, load, corner, cell, label):
    """One run at a window limit: whether the cell holds, and the levels that decide it."""
    data_slew, clock_slew = slews
    vdd = corner.vdd
    if limit == "start":
        values = setup_stimulus(value, stated, data_slew, clock_slew, load)
        values.update(level_values(levels))
        found = simulate(DECKS["start"], values, corner, cell, label, ["dyn_least", "dyn_start"],
                         expected=COMPARE_PORTS)
        dyn = min(found["dyn_least"], found["dyn_start"])
        return dyn >= DYN_HELD * vdd, {"dyn": dyn}
    values = end_stimulus(levels, value, short_of(stated), stated, data_slew, clock_slew, load)
    found = simulate(DECKS["end"], values, corner, cell, label, ["z_peak", "dyn_back"], expected=COMPARE_PORTS)
    holds = found["z_peak"] <= Z_LOW * vdd and found["dyn_back"] >= DYN_HELD * vdd
    return holds, {"z": found["z_peak"], "dyn": found["dyn_back"]}


def window_bench(cell, corner):
    check_compare(cell)
    path = library_path(corner)
    stated = window_values(cell_group(read_library(path, corner), cell))
    sidecar = path.with_suffix(".json")
    cases = []
    for limit, (_, section) in LIMITS.items():
        entries = read_sidecar(sidecar, cell, section)
        for kind in WINDOW_KINDS:
            value = stated[(limit, kind)]
            data_slew, clock_slew, load = window_case(entries, kind, limit, value, f"{sidecar} {cell} {section}")
            cases.append((limit, kind, value, (data_slew, clock_slew), load))
    check_netlist(corner.netlist, cell, COMPARE_PORTS)

    results = []
    counts = {(limit, outcome): 0 for limit in LIMITS for outcome in ("holds", "fails_short")}
    for limit, kind, value, slews, load in cases:
        levels = window_levels(kind, limit)
        prefix = f"window_{limit}_{kind.lower()}"
        short = short_of(value)
        runs = {label: window_run(limit, levels, at, value, slews, load, corner, cell, f"{prefix}_{label}")
                for label, at in (("value", value), ("short", short))}
        holds, fails_short = runs["value"][0], not runs["short"][0]
        counts[(limit, "holds")] += holds
        counts[(limit, "fails_short")] += fails_short
        results += [(f"{prefix}_ps", value * 1e12), (f"{prefix}_short_ps", short * 1e12),
                    (f"{prefix}_data_slew_ps", slews[0] * 1e12), (f"{prefix}_clock_slew_ps", slews[1] * 1e12)]
        for label, (_, levels_read) in runs.items():
            suffix = "at_value" if label == "value" else "short"
            results += [(f"{prefix}_{node}_{suffix}", level) for node, level in levels_read.items()]
        results += [(f"{prefix}_holds", int(holds)), (f"{prefix}_fails_short", int(fails_short))]
    results += [(f"window_{limit}_{outcome}", count) for (limit, outcome), count in counts.items()]
    return results


BENCHES = {"setup": setup_bench, "hold": hold_bench, "pulse": pulse_bench, "window": window_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    bench, cell = argv
    try:
        corner = corner_from(os.environ)
        results = BENCHES[bench](cell, corner)
    except BenchError as err:
        print(f"error: {bench} {cell}: {err}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
