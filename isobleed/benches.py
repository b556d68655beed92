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
         "hold": ROOT / "benches" / "hold_ss.sp"}
CELLS = ROOT / "cells"
LIBRARIES = ROOT / "build" / "lib"
LIBRARY_NAMES = {"tt": "isobleed_typ_1p20V_25C", "ss": "isobleed_slow_1p08V_125C"}
VARIABLES = command.VARIABLES
USAGE = "usage: python3 -m isobleed.benches setup|hold|pulse CELL  (run by signoff, once a corner)"

PORTS = ("A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "CLK", "Z", "VDD", "VSS")
LEGS = PORTS[:8]
STYLES = ("fl", "ss")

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


def cell_style(cell, cells=CELLS):
    path = cells / f"{cell}.toml"
    if not path.is_file():
        raise BenchError(f"no record {path}")
    try:
        style = tomllib.loads(path.read_text()).get("style")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise BenchError(f"{path} does not parse: {err}") from None
    if style not in STYLES:
        raise BenchError(f"{cell} is of style {style!r}; these benches know {', '.join(STYLES)}")
    return style


def check_netlist(path, cell):
    text = Path(path).read_text(errors="replace")
    line = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not line:
        raise BenchError(f"{path} has no subcircuit {cell}")
    ports = tuple(line.group(1).upper().split())
    if ports != PORTS:
        raise BenchError(f"{cell} in {path} has ports {' '.join(ports)}, the decks expect {' '.join(PORTS)}")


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


def leg_constraint(cell, kind):
    """The fall_constraint of kind (setup or hold) to the CLK rise on every leg, in s; all the same."""
    name = cell.args[0]
    values = []
    for leg in LEGS:
        pin = pin_group(cell, leg)
        timing = only(
            [group for group in pin.get_groups("timing")
             if text_of(group.get("related_pin", "")) == "CLK" and text_of(group.get("timing_type", "")) == f"{kind}_rising"],
            f"{kind}_rising to CLK on {name}/{leg}",
        )
        constraint = only(timing.get_groups("fall_constraint"), f"fall_constraint of the {kind} on {name}/{leg}")
        values.append(scalar(constraint, f"{kind} of {name}/{leg}"))
    if len(set(values)) != 1:
        raise BenchError(f"{name}: the legs carry different {kind}s ({', '.join(f'{value:g}' for value in values)} ns)")
    return values[0] * NANO


def setup_value(cell):
    return leg_constraint(cell, "setup")


def hold_value(cell):
    return leg_constraint(cell, "hold")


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


def composed(deck, values, corner, cell):
    """The run's deck: title, corner header, netlist, the wrapper dut, then the bench."""
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    ports = " ".join(PORTS)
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


def simulate(deck, values, corner, cell, label, names, optional=()):
    executable = shutil.which(NGSPICE)
    if executable is None:
        raise BenchError(f"{NGSPICE} is not on the PATH")
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{label}.sp"
    path.write_text(composed(deck, values, corner, cell))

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


BENCHES = {"setup": setup_bench, "hold": hold_bench, "pulse": pulse_bench}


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
