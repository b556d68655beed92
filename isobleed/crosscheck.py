import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import ROOT, command
from .command import Corner
from .ngspice import SimulationError, kit_spiceinit, write_spiceinit
from .characterise import CharacteriseError, function_value
from .circuit import RecordError, read_record
from .verilog import interpolate

CHECKS = ROOT / "benches" / "checks"
LIBRARIES = {
    "tt": ROOT / "build" / "lib" / "isobleed_typ_1p20V_25C.lib",
    "ss": ROOT / "build" / "lib" / "isobleed_slow_1p08V_125C.lib",
}
ENVIRONMENT = command.VARIABLES
KIT = "ihp-sg13g2"
NGSPICE = "ngspice"

LEGS = tuple(f"A{index}" for index in range(8))
PORTS = (*LEGS, "CLK", "Z", "VDD", "VSS")
INTERNAL = ("dyn", "foot", "stk")
UNITS = {"leakage_power_unit": "1pW", "time_unit": "1ns", "voltage_unit": "1V"}

# states of the leakage deck
EVALUATED = "CLK&A0&" + "&".join(f"!{leg}" for leg in LEGS[1:])
PRECHARGED = "!CLK&" + "&".join(f"!{leg}" for leg in LEGS)

# an event's window ends 0.5 ns plus 30 kohm times the load after its edge, as the window of the
# library's energies and rising pin charge does, and a falling pin is read for 0.3 ns after its edge
SETTLE = 0.5e-9
SETTLE_RESISTANCE = 30e3
SETTLE_BACK = 0.3e-9

# a state counts as reached when every node is within this share of VDD of its rail
RAIL = 0.1

PATH_POINTS = 9

# the compare partition: each window kind moves the four inputs of one operand together
COMPARE_PORTS = ("A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3", "CLK", "Z", "VDD", "VSS")
OPERANDS = {"A": COMPARE_PORTS[:4], "B": COMPARE_PORTS[4:8]}
WINDOW_KINDS = ("A_rise", "A_fall", "B_rise", "B_fall")

# the input edge runs at fixed steps this far each side of the Liberty end of the window
SWEEP_SPAN = 8e-12
SWEEP_STEP = 0.5e-12

# a state counts as precharged with DYN at or above this share of VDD and Z at or below RAIL
DYN_HELD = 0.9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)((?:\s+[a-z]+=\s*{NUMBER})*)\s*")
TROUBLE = re.compile(r"\berror\b|failed|singular|not found|no such|too small|aborted", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class CheckError(Exception):
    pass


# environment

def corner_from(environment):
    return command.corner_from(environment, LIBRARIES, CheckError)


# liberty

def liberty_text(value):
    return str(value).strip().strip('"').replace(" ", "")


def liberty_number(value, where):
    return command.finite(value, where, CheckError)


def read_library(path, vdd, temperature):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; run python3 -m isobleed.characterise first")
    try:
        library = parse_liberty(path.read_text())
    except Exception as err:
        raise CheckError(f"{path} cannot be read as Liberty: {err}") from None
    for key, unit in UNITS.items():
        if liberty_text(library.get(key, "")) != unit:
            raise CheckError(f"{path}: {key} is {library.get(key)}, not {unit}")
    load_unit = library.get("capacitive_load_unit")
    if not load_unit or [str(part).lower() for part in load_unit] not in (["1", "pf"], ["1.0", "pf"]):
        raise CheckError(f"{path}: capacitive_load_unit is {load_unit}, not (1,pf)")
    voltage = liberty_number(library.get("nom_voltage"), f"{path} nom_voltage")
    nominal = liberty_number(library.get("nom_temperature"), f"{path} nom_temperature")
    if abs(voltage - vdd) > 1e-6 or abs(nominal - temperature) > 1e-6:
        raise CheckError(f"{path} is for {voltage:g} V and {nominal:g} C, "
                         f"the corner for {vdd:g} V and {temperature:g} C")
    return library


def named(groups, name, what):
    found = [group for group in groups if group.args and liberty_text(group.args[0]) == name]
    if len(found) != 1:
        raise CheckError(f"{what} {name}: {len(found)} groups in the Liberty, not 1")
    return found[0]


def cell_group(library, name):
    return named(library.get_groups("cell"), name, "cell")


def pin_group(cell, name):
    return named(cell.get_groups("pin"), name, f"{liberty_text(cell.args[0])} pin")


def leakage_value(cell, when):
    """The leakage_power value of one state, in W."""
    values = [group for group in cell.get_groups("leakage_power") if liberty_text(group.get("when", "")) == when]
    if len(values) != 1:
        raise CheckError(f"{liberty_text(cell.args[0])}: {len(values)} leakage_power groups for {when}, not 1")
    value = liberty_number(values[0].get("value"), f"leakage_power {when}")
    return value * 1e-12


def threshold_share(library, edge):
    lower = liberty_number(library.get(f"slew_lower_threshold_pct_{edge}"), f"slew_lower_threshold_pct_{edge}")
    upper = liberty_number(library.get(f"slew_upper_threshold_pct_{edge}"), f"slew_upper_threshold_pct_{edge}")
    if not 0 <= lower < upper <= 100:
        raise CheckError(f"slew thresholds of {edge} edges are {lower} and {upper}%")
    return (upper - lower) / 100


@dataclass
class TablePoint:
    slew: float
    load: float
    value: float


def energy_table(cell, related, kind):
    """The output's internal_power table for a related pin: slews in s, loads in F, energies in J."""
    output = pin_group(cell, "Z")
    groups = [group for group in output.get_groups("internal_power")
              if liberty_text(group.get("related_pin", "")) == related]
    where = f"{liberty_text(cell.args[0])} Z {kind} related to {related}"
    tables = [table for group in groups for table in group.get_groups(kind)]
    if len(tables) != 1:
        raise CheckError(f"{where}: {len(tables)} tables, not 1")
    table = tables[0]
    try:
        slews = [float(value) * 1e-9 for value in table.get_array("index_1").flatten()]
        loads = [float(value) * 1e-12 for value in table.get_array("index_2").flatten()]
        values = table.get_array("values")
    except Exception as err:
        raise CheckError(f"{where}: cannot read the table ({err})") from None
    if values.shape != (len(slews), len(loads)):
        raise CheckError(f"{where}: {values.shape[0]}x{values.shape[1]} values on a {len(slews)}x{len(loads)} index")
    energies = [[liberty_number(value, where) * 1e-12 for value in line] for line in values]
    return slews, loads, energies


def energy_point(cell, related, kind, row, column):
    slews, loads, energies = energy_table(cell, related, kind)
    if not (0 <= row < len(slews) and 0 <= column < len(loads)):
        raise CheckError(f"Z {kind} related to {related}: no point ({row}, {column})")
    return TablePoint(slews[row], loads[column], energies[row][column])


def middle_point(cell, related, kind):
    slews, loads, _ = energy_table(cell, related, kind)
    return energy_point(cell, related, kind, len(slews) // 2, len(loads) // 2)


def pin_capacitance(cell, pin):
    """Rise and fall capacitance of an input, in F."""
    group = pin_group(cell, pin)
    return tuple(liberty_number(group.get(f"{edge}_capacitance"), f"{pin} {edge}_capacitance") * 1e-12
                 for edge in ("rise", "fall"))


# netlist

def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise CheckError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    capacitors: list
    internal: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(path, name):
    """The cell's subcircuit: ports, device lines, capacitors as (net, net, F) and internal nets."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    inside, found, ports, devices, capacitors = False, False, [], [], []
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == name:
                if found:
                    raise CheckError(f"{path} defines {name} twice")
                inside, found, ports = True, True, words[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x") and len(words) >= 6:
            devices.append(line)
        elif keyword.startswith("c") and len(words) == 4:
            capacitors.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
        else:
            raise CheckError(f"{path}: cannot read {line!r} in {name}")
    if not found:
        raise CheckError(f"{path} has no subcircuit {name}")
    if inside:
        raise CheckError(f"{path}: {name} has no .ends")
    if tuple(port.upper() for port in ports) != PORTS:
        raise CheckError(f"{path}: {name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if not devices:
        raise CheckError(f"{path}: {name} has no devices")
    nets = []
    for line in devices:
        for net in line.split()[1:5]:
            if net.upper() not in PORTS and net.lower() not in nets:
                nets.append(net.lower())
    for a, b, _ in capacitors:
        for net in (a, b):
            if net.upper() not in PORTS and net not in nets:
                raise CheckError(f"{path}: capacitor on {net}, which no device touches")
    strange = [net for net in nets if net not in INTERNAL]
    if strange or "dyn" not in nets:
        raise CheckError(f"{path}: internal nets {' '.join(nets)}; these checks know {' '.join(INTERNAL)} and need dyn")
    return Netlist(name, ports, devices, capacitors, [net for net in INTERNAL if net in nets])


def wrapper(netlist):
    ports = " ".join(PORTS)
    return f".subckt dut {ports}\nxcell {ports} {netlist.name}\n.ends dut\n"


def devices_only(netlist):
    lines = [f".subckt {netlist.name} {' '.join(netlist.ports)}", *netlist.devices, f".ends {netlist.name}"]
    return "\n".join(lines) + "\n" + wrapper(netlist)


def wire_charge(capacitors, swings, fed):
    """Charge that the fed nets draw through the capacitors, each net moving by its swing."""
    total = 0.0
    for a, b, value in capacitors:
        if (a in fed) == (b in fed):
            continue
        near, far = (a, b) if a in fed else (b, a)
        for net in (near, far):
            if net not in swings:
                raise CheckError(f"no swing for net {net}")
        total += value * (swings[near] - swings[far])
    return total


def simpson(values):
    count = len(values)
    if count < 3 or count % 2 == 0:
        raise CheckError(f"Simpson's rule needs an odd number of points, not {count}")
    step = 1 / (count - 1)
    inner = sum((4 if index % 2 else 2) * value for index, value in enumerate(values[1:-1], 1))
    return step / 3 * (values[0] + values[-1] + inner)


def ratio(second, liberty, name):
    if not (math.isfinite(second) and math.isfinite(liberty)):
        raise CheckError(f"{name}: cannot compare {second} with {liberty}")
    if liberty <= 0:
        raise CheckError(f"{name}: the Liberty value {liberty:g} is not positive")
    return second / liberty


# ngspice

def figures(output):
    """Every 'name = number' line, each name with its values in order."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise CheckError(f"figure {name} is not a number: {line.strip()!r}")
        found.setdefault(name, []).append(float(value))
    return found


def check_output(output, returncode):
    if returncode != 0:
        raise CheckError(f"ngspice exited with {returncode}")
    for line in output.splitlines():
        if TROUBLE.search(line):
            raise CheckError(f"ngspice reported {line.strip()!r}")
    found = figures(output)
    if not found:
        raise CheckError("no figures in the ngspice output")
    return found


def single(found, name):
    values = found.get(name, [])
    if len(values) != 1:
        raise CheckError(f"figure {name} printed {len(values)} times, not once")
    return values[0]


def simulate(deck, folder, files):
    try:
        spiceinit = kit_spiceinit()
    except SimulationError as err:
        raise CheckError(str(err)) from None
    source = CHECKS / deck
    if not source.is_file():
        raise CheckError(f"deck {source} is missing")
    executable = shutil.which(NGSPICE)
    if executable is None:
        raise CheckError(f"{NGSPICE} is not on the PATH")

    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(spiceinit, folder)
    for name, text in files.items():
        (folder / name).write_text(text)
    shutil.copyfile(source, folder / deck)
    result = subprocess.run([executable, "-b", deck], cwd=folder, env=dict(os.environ, PDK=KIT),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = folder / "ngspice.log"
    log.write_text(output)
    try:
        return check_output(output, result.returncode)
    except CheckError as err:
        raise CheckError(f"{deck}: {err}, see {log}") from None


# shared set-up

@dataclass
class Setup:
    corner: Corner
    netlist: Netlist
    cell: object
    library: object
    style: str


def prepare(cell_name, environment, liberty=None):
    corner = corner_from(environment)
    library = read_library(liberty or LIBRARIES[corner.name], corner.vdd, corner.temperature)
    cell = cell_group(library, cell_name)
    try:
        record = read_record(ROOT / "cells" / f"{cell_name}.toml")
    except RecordError as err:
        raise CheckError(str(err)) from None
    if record.get("function") != "or" or record.get("style") not in ("fl", "ss"):
        raise CheckError(f"{cell_name}: these checks take the domino OR cells (style fl or ss)")
    netlist = read_netlist(corner.netlist, cell_name)
    return Setup(corner, netlist, cell, library, record["style"])


def cell_files(setup):
    return {
        "corner.spice": f'.include "{setup.corner.header.resolve()}"\n',
        "cell.spice": f'.include "{setup.corner.netlist.resolve()}"\n' + wrapper(setup.netlist),
    }


def reached(levels, expected, vdd, where):
    for net, high in expected.items():
        level = levels[net]
        if (high and level < (1 - RAIL) * vdd) or (not high and level > RAIL * vdd):
            raise CheckError(f"{where}: {net} is at {level:.3g} V, not {'high' if high else 'low'}")


# window end

def timing_constraints(cell, pin, timing_type):
    """rise_constraint and fall_constraint of the pin's one timing group of this type to CLK, in s."""
    where = f"{liberty_text(cell.args[0])}/{pin} {timing_type}"
    groups = [group for group in pin_group(cell, pin).get_groups("timing")
              if liberty_text(group.get("related_pin", "")) == "CLK"
              and liberty_text(group.get("timing_type", "")) == timing_type]
    if len(groups) != 1:
        raise CheckError(f"{where}: {len(groups)} timing groups to CLK, not 1")
    values = {}
    for edge in ("rise", "fall"):
        tables = groups[0].get_groups(f"{edge}_constraint")
        if len(tables) != 1 or [liberty_text(arg) for arg in tables[0].args] != ["scalar"]:
            raise CheckError(f"{where}: {edge}_constraint is not one scalar")
        try:
            found = tables[0].get_array("values").flatten()
        except Exception as err:
            raise CheckError(f"{where}: cannot read the {edge}_constraint ({err})") from None
        if len(found) != 1:
            raise CheckError(f"{where}: {edge}_constraint holds {len(found)} values")
        values[edge] = liberty_number(found[0], f"{where} {edge}_constraint") * 1e-9
    return values


def window_ends(cell):
    """The hold_falling end of every window kind, in s; the four inputs of an operand must agree."""
    ends = {}
    for operand, pins in OPERANDS.items():
        found = [timing_constraints(cell, pin, "hold_falling") for pin in pins]
        for edge in ("rise", "fall"):
            values = [constraints[edge] for constraints in found]
            if len(set(values)) != 1:
                raise CheckError(f"{' '.join(pins)} carry different hold_falling {edge}_constraints")
            ends[f"{operand}_{edge}"] = values[0]
    return ends


def latest(ends):
    """The kind whose end is latest; a tie keeps the first."""
    if not ends:
        raise CheckError("no window ends to choose from")
    chosen = None
    for kind, value in ends.items():
        if not math.isfinite(value):
            raise CheckError(f"the end of {kind} is {value}")
        if chosen is None or value > chosen[1]:
            chosen = (kind, value)
    return chosen


def end_levels(kind):
    """Levels of each operand before and after the edge: the operands match before it and differ after."""
    operand, edge = kind.split("_")
    first, second = (0, 1) if edge == "rise" else (1, 0)
    levels = {name: (first, first) for name in OPERANDS}
    levels[operand] = (first, second)
    return levels


def sidecar_number(entry, key, where, positive=False):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where}: {key} is {value!r}, not a number")
    if positive and value <= 0:
        raise CheckError(f"{where}: {key} is {value:g}")
    return float(value)


def sidecar_section(path, cell_name, section):
    """A section of a cell's entry in the sidecar at path, None where the cell or section is missing."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"sidecar {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise CheckError(f"sidecar {path} does not parse: {err}") from None
    entry = data.get(cell_name) if isinstance(data, dict) else None
    return entry.get(section) if isinstance(entry, dict) else None


def window_entry(path, cell_name, kind, stated):
    """The sidecar's data slew, CLK slew and load of one window kind, in s and F."""
    entry = sidecar_section(path, cell_name, "window")
    entry = entry.get(kind) if isinstance(entry, dict) else None
    where = f"{path} {cell_name} window {kind}"
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is missing")

    value = sidecar_number(entry, "value", where)
    if abs(value - stated) > 1e-5 * max(abs(value), abs(stated)) + 1e-15:
        raise CheckError(f"{where}: value {value:.6g} s, the Liberty end {stated:.6g} s")
    operand, edge = kind.split("_")
    levels = end_levels(kind)
    held = {pin: levels[other][0] for other in OPERANDS if other != operand for pin in OPERANDS[other]}
    inputs = entry.get("inputs")
    if not isinstance(inputs, list) or sorted(map(str, inputs)) != list(OPERANDS[operand]):
        raise CheckError(f"{where}: inputs are {inputs!r}, not {' '.join(OPERANDS[operand])}")
    if entry.get("edge") != edge:
        raise CheckError(f"{where}: edge is {entry.get('edge')!r}, not {edge!r}")
    found = entry.get("held")
    if not isinstance(found, dict) or any(type(level) is not int for level in found.values()) or found != held:
        raise CheckError(f"{where}: held is {found!r}, not {held}")
    return tuple(sidecar_number(entry, key, where, positive=True) for key in ("data_slew", "clock_slew", "load"))


def check_compare_netlist(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    ports = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise CheckError(f"{path} defines {name} twice")
            ports = tuple(word.upper() for word in words[2:])
    if ports is None:
        raise CheckError(f"{path} has no subcircuit {name}")
    if ports != COMPARE_PORTS:
        raise CheckError(f"{path}: {name} has ports {' '.join(ports)}, not {' '.join(COMPARE_PORTS)}")


def compare_files(corner, cell_name, point):
    """corner.spice, cell.spice (the compare netlist under the wrapper dut) and point.spice of a deck."""
    ports = " ".join(COMPARE_PORTS)
    return {
        "corner.spice": f'.include "{corner.header.resolve()}"\n',
        "cell.spice": f'.include "{corner.netlist.resolve()}"\n'
                      f".subckt dut {ports}\nxcell {ports} {cell_name}\n.ends dut\n",
        "point.spice": "\n".join(point) + "\n",
    }


def sweep_offsets(stated):
    steps = round(SWEEP_SPAN / SWEEP_STEP)
    return [stated + index * SWEEP_STEP for index in range(-steps, steps + 1)]


def first_hold(offsets, holds):
    """The earliest offset from which every later one holds, and how many hold before the last failure."""
    if len(offsets) != len(holds) or len(offsets) < 2:
        raise CheckError(f"{len(holds)} results for {len(offsets)} offsets")
    if holds[0] or not holds[-1]:
        ends = ["holds" if held else "fails" for held in (holds[0], holds[-1])]
        raise CheckError(f"the sweep from {offsets[0] * 1e12:.2f} to {offsets[-1] * 1e12:.2f} ps does not cross "
                         f"the end (first {ends[0]}, last {ends[1]})")
    last_failure = max(index for index, held in enumerate(holds) if not held)
    return offsets[last_failure + 1], sum(holds[:last_failure])


def window(cell_name, environment, liberty=None):
    corner = corner_from(environment)
    path = Path(liberty or LIBRARIES[corner.name])
    library = read_library(path, corner.vdd, corner.temperature)
    cell = cell_group(library, cell_name)
    try:
        record = read_record(ROOT / "cells" / f"{cell_name}.toml")
    except RecordError as err:
        raise CheckError(str(err)) from None
    if record.get("function") != "compare" or record.get("style") != "ss":
        raise CheckError(f"{cell_name}: the window sweep takes the stack-scheme compare partition")
    ends = window_ends(cell)
    kind, stated = latest(ends)
    data_slew, clock_slew, load = window_entry(path.with_suffix(".json"), cell_name, kind, stated)
    check_compare_netlist(corner.netlist, cell_name)

    offsets = sweep_offsets(stated)
    levels = end_levels(kind)
    point = [
        ".param " + " ".join(f"{operand.lower()}_{end}={level}" for operand, pair in levels.items()
                             for end, level in zip(("from", "to"), pair)),
        f".param data_slew={data_slew:.6g} clock_slew={clock_slew:.6g} load={load:.6g}",
        f".param earliest={offsets[0]:.9g} latest={offsets[-1]:.9g}",
        ".control",
        f"set offsets = ( {' '.join(f'{offset:.9g}' for offset in offsets)} )",
        ".endc",
    ]
    files = compare_files(corner, cell_name, point)
    found = simulate("window_sweep.sp", corner.folder / f"window_sweep-{kind}", files)
    run = {name: found.get(name, []) for name in ("offset", "z_peak", "dyn_back")}
    if any(len(values) != len(offsets) for values in run.values()):
        raise CheckError(f"window_sweep.sp printed {', '.join(f'{len(v)} {n}' for n, v in run.items())} "
                         f"for {len(offsets)} offsets")
    for printed, offset in zip(run["offset"], offsets):
        if abs(printed - offset) > 1e-16:
            raise CheckError(f"window_sweep.sp ran offset {printed:.6g} s in place of {offset:.6g} s")
    holds = [z <= RAIL * corner.vdd and dyn >= DYN_HELD * corner.vdd for z, dyn in zip(run["z_peak"], run["dyn_back"])]
    end, reversals = first_hold(offsets, holds)

    out = {f"liberty_{name.lower()}_ps": value * 1e12 for name, value in ends.items()}
    out.update({
        f"sweep_{kind.lower()}_ps": end * 1e12,
        "difference_ps": (end - stated) * 1e12,
        "step_ps": SWEEP_STEP * 1e12,
        "data_slew_ps": data_slew * 1e12,
        "clock_slew_ps": clock_slew * 1e12,
        "load_ff": load * 1e15,
        "reversals": reversals,
    })
    return out


# CLK to Z rise slew between index points

# the single-leg CLK to Z rise arc of the compare partition is read at these input slews
# and load, which lie between index points, and held to signoff's bound on a table
TRANSITION_SLEWS = (18.6e-12, 50e-12)
TRANSITION_LOAD = 5e-15
ALLOWED_SHARE = 0.05
ALLOWED_FLOOR = 2e-12


def single_leg_arc(cell, levels):
    """The one CLK to Z rising_edge group whose when holds at levels, which mismatch one bit."""
    mismatched = [bit for bit in range(4) if levels[f"A{bit}"] != levels[f"B{bit}"]]
    if len(mismatched) != 1:
        raise CheckError(f"the state mismatches {len(mismatched)} bits, not 1")
    groups = [group for group in pin_group(cell, "Z").get_groups("timing")
              if liberty_text(group.get("related_pin", "")) == "CLK"
              and liberty_text(group.get("timing_type", "")) == "rising_edge"]
    chosen = []
    for group in groups:
        when = str(group.get("when", "")).strip().strip('"')
        if not when:
            raise CheckError("a CLK to Z rising_edge group has no when")
        try:
            if function_value(when, levels):
                chosen.append(group)
        except CharacteriseError as err:
            raise CheckError(str(err)) from None
    if len(chosen) != 1:
        raise CheckError(f"{len(chosen)} CLK to Z rising_edge groups hold at the state, not 1")
    return chosen[0]


def delay_table(group, name):
    """A delay or slew table of a timing group: slews in s, loads in F, values in s."""
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise CheckError(f"{len(tables)} {name} tables, not 1")
    try:
        slews = [float(value) * 1e-9 for value in tables[0].get_array("index_1").flatten()]
        loads = [float(value) * 1e-12 for value in tables[0].get_array("index_2").flatten()]
        values = tables[0].get_array("values")
    except Exception as err:
        raise CheckError(f"{name}: cannot read the table ({err})") from None
    if values.shape != (len(slews), len(loads)) or len(slews) < 2 or len(loads) < 2:
        raise CheckError(f"{name}: {values.shape} values on a {len(slews)}x{len(loads)} index")
    return slews, loads, [[liberty_number(value, name) * 1e-9 for value in line] for line in values]


def between(slews, loads, values, slew, load):
    """The table's bilinear value at a point inside its index."""
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CheckError(f"{slew * 1e12:.1f} ps and {load * 1e15:.1f} fF lie outside the table")
    return interpolate(slews, loads, values, slew, load)


def allowance(simulated):
    return max(ALLOWED_SHARE * abs(simulated), ALLOWED_FLOOR)


def worst_share(pairs):
    """The greatest error of (table, simulated) pairs as a share of its allowance."""
    if not pairs:
        raise CheckError("no points to compare")
    shares = []
    for table, simulated in pairs:
        if not (math.isfinite(table) and math.isfinite(simulated)) or simulated <= 0:
            raise CheckError(f"cannot compare {table} with {simulated}")
        shares.append(abs(table - simulated) / allowance(simulated))
    return max(shares)


def leg_levels(path, cell_name):
    """The sidecar's single-leg state of the compare cell: each input at 0 or 1."""
    state = sidecar_section(path, cell_name, "leg_state")
    if not isinstance(state, dict) or sorted(state) != sorted(COMPARE_PORTS[:8]) \
            or any(type(level) is not int or level not in (0, 1) for level in state.values()):
        raise CheckError(f"{path} {cell_name}: leg_state is {state!r}, not a level of each of "
                         f"{' '.join(COMPARE_PORTS[:8])}")
    return state


def transition(cell_name, environment, liberty=None):
    corner = corner_from(environment)
    path = Path(liberty or LIBRARIES[corner.name])
    try:
        record = read_record(ROOT / "cells" / f"{cell_name}.toml")
    except RecordError as err:
        raise CheckError(str(err)) from None
    if record.get("function") != "compare" or record.get("style") != "ss":
        raise CheckError(f"{cell_name}: the transition bench takes the stack-scheme compare partition")
    library = read_library(path, corner.vdd, corner.temperature)
    cell = cell_group(library, cell_name)
    for edge in ("rise", "fall"):
        if abs(threshold_share(library, edge) - 0.6) > 1e-9:
            raise CheckError(f"the slews of {edge} edges are not from 20% to 80%")
    levels = leg_levels(path.with_suffix(".json"), cell_name)
    slews, loads, values = delay_table(single_leg_arc(cell, levels), "rise_transition")
    check_compare_netlist(corner.netlist, cell_name)

    point = [
        ".param " + " ".join(f"{pin.lower()}={level}" for pin, level in levels.items()),
        f".param load={TRANSITION_LOAD:.6g} longest={max(TRANSITION_SLEWS):.6g}",
        ".control",
        f"set slews = ( {' '.join(f'{slew:.6g}' for slew in TRANSITION_SLEWS)} )",
        ".endc",
    ]
    files = compare_files(corner, cell_name, point)
    found = simulate("clock_rise_slew.sp", corner.folder / "clock_rise_slew", files)
    names = ("slew", "z_before", "z_after", "t_in", "t_low", "t_mid", "t_high")
    run = {name: found.get(name, []) for name in names}
    if any(len(printed) != len(TRANSITION_SLEWS) for printed in run.values()):
        raise CheckError(f"clock_rise_slew.sp printed {', '.join(f'{len(v)} {n}' for n, v in run.items())} "
                         f"for {len(TRANSITION_SLEWS)} slews")
    out, pairs = {}, []
    for index, slew in enumerate(TRANSITION_SLEWS):
        where = f"at {slew * 1e12:.1f} ps"
        if abs(run["slew"][index] - slew) > 1e-16:
            raise CheckError(f"clock_rise_slew.sp ran {run['slew'][index]:.6g} s in place of {slew:.6g} s")
        reached({"z": run["z_before"][index]}, {"z": False}, corner.vdd, f"{where}, before the CLK rise")
        reached({"z": run["z_after"][index]}, {"z": True}, corner.vdd, f"{where}, after the evaluation")
        low, middle, high = (run[name][index] for name in ("t_low", "t_mid", "t_high"))
        if not low < middle < high:
            raise CheckError(f"{where}: Z crossed 20%, 50% and 80% out of order")
        simulated = high - low
        table = between(slews, loads, values, slew, TRANSITION_LOAD)
        label = f"{slew * 1e12:.1f}".replace(".", "p")
        out[f"simulated_{label}_ps"] = simulated * 1e12
        out[f"liberty_{label}_ps"] = table * 1e12
        out[f"error_{label}_pct"] = (table - simulated) / simulated * 100
        out[f"delay_{label}_ps"] = (middle - run["t_in"][index]) * 1e12
        pairs.append((table, simulated))
    out["load_ff"] = TRANSITION_LOAD * 1e15
    out["worst_share"] = worst_share(pairs)
    return out


# leakage

def leakage(setup):
    vdd = setup.corner.vdd
    found = simulate("leakage_hold.sp", setup.corner.folder / "leakage_hold", cell_files(setup))
    out = {}
    for label, when, dyn_high in (("evaluated", EVALUATED, False), ("precharged", PRECHARGED, True)):
        levels = {net: single(found, f"{label}_{net}") for net in ("dyn", "z")}
        reached(levels, {"dyn": dyn_high, "z": not dyn_high}, vdd, f"{label} state")
        power = single(found, f"{label}_power")
        earlier = single(found, f"{label}_earlier")
        liberty = leakage_value(setup.cell, when)
        out[f"{label}_pw"] = power * 1e12
        out[f"{label}_drift_pct"] = (earlier - power) / power * 100
        out[f"{label}_liberty_pw"] = liberty * 1e12
        out[f"{label}_ratio"] = ratio(power, liberty, f"{label} leakage")
    return out


# levels around the precharge and the a0 edges

def settle(load):
    return SETTLE + SETTLE_RESISTANCE * load


def events(setup, clock_edge, data_edge, load, label):
    """Node levels of the events deck by window, and the charge into A0 over each of its edges."""
    vdd = setup.corner.vdd
    legs_high = 1 if setup.style == "ss" else 0
    point = [
        f".param edge_pre={clock_edge:.6g} edge_data={data_edge:.6g} load={load:.6g}",
        f".param settle_pre={settle(load):.6g} settle_data={settle(load):.6g}",
        f".param settle_back={SETTLE_BACK:.6g} legs_high={legs_high}",
        ".control",
        f"set internal = ( {' '.join(setup.netlist.internal)} )",
        ".endc",
    ]
    files = {**cell_files(setup), "point.spice": "\n".join(point) + "\n"}
    found = simulate("events.sp", setup.corner.folder / f"events-{label}", files)
    nets = ["z", *setup.netlist.internal]
    levels = {window: {net: single(found, f"{window}_{net}") for net in nets}
              for window in ("pre_start", "pre_end", "rise_start", "rise_end", "fall_end")}
    reached(levels["pre_start"], {"z": True, "dyn": False}, vdd, "before the precharge")
    reached(levels["pre_end"], {"z": False, "dyn": True}, vdd, "after the precharge")
    reached(levels["rise_start"], {"z": False, "dyn": True}, vdd, "before A0 rises")
    reached(levels["rise_end"], {"z": True, "dyn": False}, vdd, "after A0 rises")
    charges = {"rise": -single(found, "rise_charge"), "fall": single(found, "fall_charge")}
    return levels, charges, legs_high * vdd


def full_levels(setup, nodes, clk, a0, rest):
    levels = {"vdd": setup.corner.vdd, "vss": 0.0, "clk": clk, "a0": a0, **{leg.lower(): rest for leg in LEGS[1:]}}
    levels.update(nodes)
    for net in INTERNAL:
        levels.setdefault(net, 0.0)
    return levels


def swings(start, end):
    return {net: end[net] - start[net] for net in start}


def path_charge(setup, start, end, fed, label):
    """Device charge drawn through the fed nets from the start to the end levels."""
    nets = ("clk", "a0", "z", *INTERNAL)
    lines = [".param " + " ".join(f"start_{net}={start[net]:.6g} end_{net}={end[net]:.6g}" for net in nets),
             f".param start_rest={start['a1']:.6g} end_rest={end['a1']:.6g}"]
    files = {
        "corner.spice": cell_files(setup)["corner.spice"],
        "devices.spice": devices_only(setup.netlist),
        "point.spice": "\n".join(lines) + "\n",
    }
    found = simulate("charge_path.sp", setup.corner.folder / f"charge_path-{label}", files)
    total = 0.0
    for net in fed:
        values = found.get(f"path_{net}", [])
        if len(values) != PATH_POINTS:
            raise CheckError(f"charge_path.sp printed path_{net} {len(values)} times, not {PATH_POINTS}")
        total += simpson(values)
    return total


# energy

def energy(setup):
    vdd = setup.corner.vdd
    clock = energy_point(setup.cell, "CLK", "fall_power", 0, 0)
    data = energy_point(setup.cell, "A0", "rise_power", 0, 0)
    if clock.load != data.load:
        raise CheckError("the first points of the CLK fall and A0 rise tables have different loads")
    levels, _, held = events(setup, clock.slew / threshold_share(setup.library, "fall"),
                             data.slew / threshold_share(setup.library, "rise"), data.load, "energy")

    cases = {
        "precharge": (clock, full_levels(setup, levels["pre_start"], vdd, held, held),
                      full_levels(setup, levels["pre_end"], 0.0, held, held), ["vdd", *setup.netlist.internal]),
        "rise": (data, full_levels(setup, levels["rise_start"], vdd, 0.0, 0.0),
                 full_levels(setup, levels["rise_end"], vdd, vdd, 0.0), ["vdd", "z"]),
    }
    out = {}
    for label, (point, start, end, fed) in cases.items():
        wires = wire_charge(setup.netlist.capacitors, swings(start, end), set(fed))
        devices = path_charge(setup, start, end, fed, label)
        hand = vdd * (wires + devices)
        out[f"{label}_slew_ps"] = point.slew * 1e12
        out[f"{label}_load_ff"] = point.load * 1e15
        out[f"{label}_wire_fc"] = wires * 1e15
        out[f"{label}_device_fc"] = devices * 1e15
        out[f"{label}_hand_fj"] = hand * 1e15
        out[f"{label}_liberty_fj"] = point.value * 1e15
        out[f"{label}_ratio"] = ratio(hand, point.value, f"{label} energy")
    return out


# pin capacitance

def capacitance(setup):
    vdd = setup.corner.vdd
    clock = energy_point(setup.cell, "CLK", "fall_power", 0, 0)
    middle = middle_point(setup.cell, "A0", "rise_power")
    levels, charges, _ = events(setup, clock.slew / threshold_share(setup.library, "fall"),
                                middle.slew / threshold_share(setup.library, "rise"), middle.load, "capacitance")
    liberty = dict(zip(("rise", "fall"), pin_capacitance(setup.cell, "A0")))

    low = full_levels(setup, levels["rise_start"], vdd, 0.0, 0.0)
    high = full_levels(setup, levels["rise_end"], vdd, vdd, 0.0)
    after = full_levels(setup, levels["fall_end"], vdd, 0.0, 0.0)
    out = {"slew_ps": middle.slew * 1e12, "load_ff": middle.load * 1e15}
    # the falling edge's charge leaves the pin, so it is counted positive out of it
    for edge, start, end, sign in (("rise", low, high, 1), ("fall", high, after, -1)):
        transient = charges[edge] / vdd
        wires = wire_charge(setup.netlist.capacitors, swings(start, end), {"a0"})
        path = sign * (wires + path_charge(setup, start, end, ["a0"], f"a0_{edge}")) / vdd
        out[f"{edge}_ff"] = transient * 1e15
        out[f"{edge}_liberty_ff"] = liberty[edge] * 1e15
        out[f"{edge}_ratio"] = ratio(transient, liberty[edge], f"A0 {edge} capacitance")
        out[f"{edge}_path_ff"] = path * 1e15
        out[f"{edge}_path_ratio"] = ratio(path, liberty[edge], f"A0 {edge} capacitance by path")
    return out


# command line

KINDS = {"leakage": leakage, "energy": energy, "capacitance": capacitance}
OWN_CELL = {"window": window, "transition": transition}


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog="python3 -m isobleed.crosscheck",
                                     description="second simulations of the leakage, energy, pin capacitance, "
                                                 "compare window end and compare CLK to Z rise slew of the Liberty files")
    parser.add_argument("kind", choices=sorted([*KINDS, *OWN_CELL]))
    parser.add_argument("cell")
    parser.add_argument("--liberty", type=Path, help="in place of the corner's library in build/lib")
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment
    try:
        if args.kind in OWN_CELL:
            out = OWN_CELL[args.kind](args.cell, environment, args.liberty)
        else:
            out = KINDS[args.kind](prepare(args.cell, environment, args.liberty))
    except CheckError as err:
        print(f"error: {args.kind} {args.cell}: {err}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
