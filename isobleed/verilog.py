import argparse
import bisect
import shlex
import sys
from itertools import product
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString, select_cell, select_pin

from . import ROOT
from .circuit import RecordError, check_ports, read_record

SLEW = 0.05
LOAD = 0.005
SUPPLIES = ("VDD", "VSS")
RECORDS = ROOT / "cells"

# the point each table variable is read at, in ns or pF
POINTS = {
    "input_net_transition": SLEW,
    "total_output_net_capacitance": LOAD,
    "related_pin_transition": SLEW,
    "constrained_pin_transition": SLEW,
}


class VerilogError(Exception):
    pass


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a table at (x, y), held at the table's edge outside its range."""
    i0, i1, t = _segment(index_1, x)
    j0, j1, u = _segment(index_2, y)
    low = values[i0][j0] * (1 - u) + values[i0][j1] * u
    high = values[i1][j0] * (1 - u) + values[i1][j1] * u
    return low * (1 - t) + high * t


def _segment(index, point):
    if len(index) == 1:
        return 0, 0, 0.0
    point = min(max(point, index[0]), index[-1])
    i = min(bisect.bisect_right(index, point), len(index) - 1) - 1
    return i, i + 1, (point - index[i]) / (index[i + 1] - index[i])


def number(value):
    """A time in ns to 1 fs, so that it reads back to the same ps."""
    text = f"{value:.6f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return "0.0" if float(text) == 0 else text


# liberty reading

def _text(value):
    return str(value.value if isinstance(value, EscapedString) else value).strip()


def _numbers(group, key, where):
    rows = group.get(key)
    if rows is None:
        raise VerilogError(f"{where}: no {key}")
    try:
        return [[float(item) for item in _text(row).replace("\\", " ").split(",")]
                for row in (rows if isinstance(rows, list) else [rows])]
    except (TypeError, ValueError):
        raise VerilogError(f"{where}: {key} is not a list of numbers") from None


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"Liberty file {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except (ParserError, UnicodeDecodeError) as err:
        raise VerilogError(f"Liberty file {path} does not parse: {err}") from None
    if library.group_name != "library":
        raise VerilogError(f"Liberty file {path} holds a {library.group_name} group, not a library")

    # the model is written in ns and the load point is in pF
    time_unit = _text(library.get("time_unit", "1ns"))
    if time_unit != "1ns":
        raise VerilogError(f"Liberty file {path} has time_unit {time_unit}, not 1ns")
    load_unit = library.get("capacitive_load_unit")
    try:
        picofarad = [float(load_unit[0]), _text(load_unit[1]).lower()] == [1.0, "pf"]
    except (TypeError, ValueError, IndexError):
        picofarad = False
    if not picofarad:
        raise VerilogError(f"Liberty file {path} has capacitive_load_unit {load_unit}, not (1, pf)")
    return library


def templates(library):
    return {group.args[0]: group for group in library.get_groups("lu_table_template") if group.args}


def table_value(table, shapes, where):
    """A timing table read at the slew and load points."""
    name = _text(table.args[0]) if table.args else "scalar"
    values = _numbers(table, "values", where)
    if name == "scalar":
        if [len(row) for row in values] != [1]:
            raise VerilogError(f"{where}: a scalar table holds {sum(map(len, values))} values")
        return values[0][0]

    template = shapes.get(name)
    if template is None:
        raise VerilogError(f"{where}: the library has no lu_table_template {name}")
    variables = [_text(template[key]) for key in ("variable_1", "variable_2") if key in template]
    unknown = [v for v in variables if v not in POINTS]
    if not variables or unknown:
        raise VerilogError(f"{where}: template {name} has variables {variables}, "
                           f"of which only {sorted(POINTS)} can be read")
    indices = []
    for n in range(1, len(variables) + 1):
        source = table if f"index_{n}" in table else template
        if f"index_{n}" not in source:
            raise VerilogError(f"{where}: no index_{n} in the table or in template {name}")
        index = [value for row in _numbers(source, f"index_{n}", where) for value in row]
        if any(b <= a for a, b in zip(index, index[1:])):
            raise VerilogError(f"{where}: index_{n} {index} does not rise")
        indices.append(index)

    # a one-variable table is a single row, read here as one column of a second axis
    if len(indices) == 1:
        if len(values) != 1 or len(values[0]) != len(indices[0]):
            raise VerilogError(f"{where}: values are not one row of {len(indices[0])}")
        indices.append([0.0])
        grid = [[value] for value in values[0]]
        points = [POINTS[variables[0]], 0.0]
    else:
        if [len(row) for row in values] != [len(indices[1])] * len(indices[0]):
            raise VerilogError(f"{where}: values are not {len(indices[0])} by {len(indices[1])}")
        grid = values
        points = [POINTS[v] for v in variables]
    return interpolate(indices[0], indices[1], grid, *points)


def timing_groups(pin, related, timing_type, sense=None):
    """The timing groups of a pin with this related pin and type; related_pin may list several pins."""
    return [group for group in pin.get_groups("timing")
            if related in _text(group.get("related_pin", "")).split()
            and _text(group.get("timing_type", "combinational")) == timing_type
            and (sense is None or _text(group.get("timing_sense", "")) == sense)]


def arc(pin, related, timing_type, table_name, shapes, cell, required=True, sense=None):
    where = f"{cell}: pin {pin.args[0]}, related_pin {related}, {timing_type}" + (f" {sense}" if sense else "")
    groups = timing_groups(pin, related, timing_type, sense)
    if not groups:
        if required:
            raise VerilogError(f"{where}: no such timing group")
        return None
    # arcs split by their when conditions give the model their slowest
    values = []
    for group in groups:
        tables = group.get_groups(table_name)
        if len(tables) != 1:
            raise VerilogError(f"{where}: {len(tables)} {table_name} tables, not one")
        values.append(table_value(tables[0], shapes, f"{where}, {table_name}"))
    return max(values)


def attribute(group, key, where):
    """A numeric attribute, or None where it is not given."""
    value = group.get(key)
    if value is None:
        return None
    try:
        return float(_text(value))
    except ValueError:
        raise VerilogError(f"{where}: {key} {_text(value)} is not a number") from None


def min_pulse(cell, clock, shapes, name):
    """The least high pulse on the clock, from min_pulse_width_high or a min_pulse_width group."""
    pin = select_pin(cell, clock)
    where = f"{name}: pin {clock}"
    values = []
    stated = attribute(pin, "min_pulse_width_high", where)
    if stated is not None:
        values.append(stated)
    for group in timing_groups(pin, clock, "min_pulse_width"):
        tables = group.get_groups("rise_constraint")
        if len(tables) > 1:
            raise VerilogError(f"{where}, min_pulse_width: {len(tables)} rise_constraint tables, not one")
        if tables:
            values.append(table_value(tables[0], shapes, f"{where}, min_pulse_width, rise_constraint"))
    if not values:
        raise VerilogError(f"{where}: no min_pulse_width_high and no min_pulse_width group with a rise_constraint")
    # a library may give both, and the model takes the longer
    return max(values)


# model

def signals(record, cell, output):
    """The signal ports in record order, after checking them against the Liberty pins."""
    name = record["name"]
    try:
        ports = check_ports(record)
    except RecordError as err:
        raise VerilogError(str(err)) from None
    wanted = [port for port in ports if port not in SUPPLIES]

    found = [_text(group.args[0]) for group in cell.get_groups("pin") if group.args]
    twice = sorted({pin for pin in found if found.count(pin) > 1})
    if twice:
        raise VerilogError(f"{name}: Liberty pins {twice} are given more than once")
    missing = [port for port in wanted if port not in found]
    extra = [pin for pin in found if pin not in wanted]
    if missing or extra:
        raise VerilogError(f"{name}: the record and the Liberty disagree on the pins "
                           f"(not in the Liberty: {missing or 'none'}, not in the record: {extra or 'none'})")
    supplies = sorted(_text(group.args[0]) for group in cell.get_groups("pg_pin") if group.args)
    if supplies and supplies != sorted(SUPPLIES):
        raise VerilogError(f"{name}: Liberty pg_pins {supplies} are not {list(SUPPLIES)}")

    for port in wanted:
        direction = _text(select_pin(cell, port).get("direction", ""))
        expected = "output" if port == output else "input"
        if direction != expected:
            raise VerilogError(f"{name}: Liberty pin {port} has direction {direction or 'none'}, not {expected}")
    return wanted


def mismatched(levels, bits):
    return any(levels[f"A{bit}"] != levels[f"B{bit}"] for bit in range(bits))


def check_statetable(cell, name, inputs):
    """Refuse a compare statetable that differs from the model in any state: CLK low clears,
    CLK high with a bit mismatched sets, otherwise the state holds."""
    tables = cell.get_groups("statetable")
    if len(tables) != 1:
        raise VerilogError(f"{name}: {len(tables)} statetable groups, not one")
    table = tables[0]
    where = f"{name}: statetable"
    if len(table.args) != 2:
        raise VerilogError(f"{where} has {len(table.args)} arguments, not the inputs and the state")
    columns, nodes = _text(table.args[0]).split(), _text(table.args[1]).split()
    if sorted(columns) != sorted(["CLK", *inputs]):
        raise VerilogError(f"{where} reads {' '.join(columns)}, not CLK {' '.join(inputs)}")
    if len(nodes) != 1:
        raise VerilogError(f"{where} holds {' '.join(nodes) or 'no state'}, not one state")
    function = _text(select_pin(cell, "Z").get("state_function", ""))
    if function != nodes[0]:
        raise VerilogError(f"{name}: pin Z has state_function {function or 'none'}, not {nodes[0]}")
    if table.get("table") is None:
        raise VerilogError(f"{where} has no table")

    rows = []
    for count, row in enumerate(_text(table.get("table")).replace("\\", " ").split(","), 1):
        parts = [part.split() for part in row.split(":")]
        shape = [len(part) for part in parts] == [len(columns), 1, 1]
        if not (shape and set(parts[0]) <= {"L", "H", "-"} and parts[1][0] in ("L", "H", "-")
                and parts[2][0] in ("L", "H", "N", "X")):
            raise VerilogError(f"{where}: row {count} '{' '.join(row.split())}' does not parse")
        rows.append((dict(zip(columns, parts[0])), parts[1][0], parts[2][0]))

    bits = len(inputs) // 2
    for levels in product((0, 1), repeat=len(columns)):
        state = dict(zip(columns, levels))
        for held in (0, 1):
            wanted = 0 if not state["CLK"] else 1 if mismatched(state, bits) else held
            found = {{"L": 0, "H": 1, "N": held, "X": "X"}[after] for given, before, after in rows
                     if all(word in ("-", "LH"[state[column]]) for column, word in given.items())
                     and before in ("-", "LH"[held])}
            if found != {wanted}:
                shown = " ".join(f"{column}={state[column]}" for column in columns) + f" {nodes[0]}={held}"
                gives = "no row" if not found else " and ".join(str(level) for level in sorted(found, key=str))
                raise VerilogError(f"{where} gives {gives} at {shown}, and the model gives {wanted}")


def check_latch(cell, name):
    groups = cell.get_groups("latch")
    if len(groups) != 1:
        raise VerilogError(f"{name}: {len(groups)} latch groups, not one")
    latch = groups[0]
    enable, data = _text(latch.get("enable", "")), _text(latch.get("data_in", ""))
    if (enable, data) != ("CLK", "D"):
        raise VerilogError(f"{name}: the latch has enable {enable or 'none'} and data_in {data or 'none'}, "
                           f"not CLK and D")
    extra = [key for key in ("clear", "preset") if latch.get(key) is not None]
    if extra:
        raise VerilogError(f"{name}: the latch has {' and '.join(extra)}, which the model does not")
    nodes = [_text(node) for node in latch.args]
    function = _text(select_pin(cell, "Q").get("function", ""))
    if not nodes or function != nodes[0]:
        raise VerilogError(f"{name}: pin Q has function {function or 'none'}, not the latch's "
                           f"{nodes[0] if nodes else 'state'}")


def find_cell(library, name):
    try:
        return select_cell(library, name)
    except KeyError:
        raise VerilogError(f"{name}: not in the Liberty file") from None
    except AssertionError:
        raise VerilogError(f"{name}: in the Liberty file more than once") from None


def header(name, ports, command, source):
    return [
        f"// generated by isobleed.verilog: {command}",
        f"// delays, setups and holds from {source} at {SLEW} ns input slew and {LOAD} pF load",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(ports)});",
    ]


def specify(paths):
    return ["  specify", *(path if path.startswith("`") else f"    {path}" for path in paths), "  endspecify"]


def or_model(record, cell, shapes, command, source):
    name = record["name"]
    ports = signals(record, cell, "Z")
    inputs = [port for port in ports if port not in ("CLK", "Z")]
    output = select_pin(cell, "Z")

    paths = []
    evaluate = arc(output, "CLK", "rising_edge", "cell_rise", shapes, name, required=False)
    if evaluate is not None:
        paths.append(f"(posedge CLK => (Z +: 1'b1)) = ({number(evaluate)}, {number(evaluate)});")
    clear = arc(output, "CLK", "falling_edge", "cell_fall", shapes, name)
    paths.append(f"(negedge CLK => (Z +: 1'b0)) = ({number(clear)}, {number(clear)});")
    for pin in inputs:
        rise = arc(output, pin, "combinational", "cell_rise", shapes, name)
        paths.append(f"(posedge {pin} => (Z +: 1'b1)) = ({number(rise)}, {number(rise)});")

    # a negative setup is written as a negative $setup limit, which iverilog and yosys read_verilog
    # both take. no notifier is passed, because the model never reads one and yosys -specify refuses it.
    for pin in inputs:
        setup = arc(select_pin(cell, pin), "CLK", "setup_rising", "fall_constraint", shapes, name,
                    required=False)
        if setup is not None:
            paths.append(f"$setup(negedge {pin}, posedge CLK, {number(setup)});")
        hold = arc(select_pin(cell, pin), "CLK", "hold_rising", "fall_constraint", shapes, name,
                   required=False)
        if hold is not None:
            paths.append(f"$hold(posedge CLK, negedge {pin}, {number(hold)});")

    if record["style"] == "fl":
        # a footless leg held on while CLK is low fights MPRE, so Z is unknown
        precharge = ["    if (CLK === 1'b0 && any === 1'b0)", "      state = 1'b0;",
                     "    else if (CLK === 1'b0)", "      state = 1'bx;"]
    else:
        precharge = ["    if (CLK === 1'b0)", "      state = 1'b0;"]
    lines = [
        *header(name, ports, command, source),
        f"  input {', '.join(inputs + ['CLK'])};",
        "  output Z;",
        "  reg state;",
        f"  wire any = {' | '.join(inputs)};",
        "",
        "  // CLK low clears, CLK high with any input high sets, otherwise Z holds",
        "  always @(CLK or any)",
        *precharge,
        "    else if (CLK === 1'b1 && any === 1'b1)",
        "      state = 1'b1;",
        "    else if (CLK !== 1'b1 || (any !== 1'b0 && state !== 1'b1))",
        "      state = 1'bx;",
        "",
        "  buf (Z, state);",
        "",
        *specify(paths),
        "endmodule",
        "`endcelldefine",
    ]
    return lines


def window_module(name):
    return [
        "`ifndef SYNTHESIS",
        "// the window of one A or B input, checked here because Icarus Verilog ignores $nochange, $setup and $hold",
        f"module {name}_window (CLK, D, spoilt);",
        '  parameter PIN = "";',
        "  parameter real START_RISE = 0.0;",
        "  parameter real START_FALL = 0.0;",
        "  parameter real END_RISE = 0.0;",
        "  parameter real END_FALL = 0.0;",
        "  // times are compared a femtosecond inside each limit, so that rounding never puts an edge at the",
        "  // limit inside it",
        "  localparam real GRAIN = 1.0e-6;",
        "  input CLK, D;",
        "  output reg spoilt;",
        "  reg clock, level, rising;",
        "  realtime fell, moved;",
        "",
        "  initial begin",
        "    spoilt = 1'b0;",
        "    fell = -1.0e9;",
        "    moved = -1.0e9;",
        "  end",
        "",
        "  // #0 lets a CLK edge and a D edge of one time step both arrive, so that they are taken CLK first",
        "  always @(CLK or D) begin",
        "    #0;",
        "    if (clock === 1'b1 && CLK === 1'b0) begin",
        "      fell = $realtime;",
        "      spoilt = 1'b0;",
        "    end",
        "    if (clock === 1'b0 && CLK === 1'b1 && moved < $realtime",
        "        && $realtime - moved < (rising ? START_RISE : START_FALL) - GRAIN) begin",
        '      $display("ERROR: %m: %0s %0s at %0t, inside its setup before CLK rose at %0t; Z is unknown until CLK falls",',
        '               PIN, rising ? "rose" : "fell", moved, $realtime);',
        "      spoilt = 1'b1;",
        "    end",
        "    clock = CLK;",
        "",
        "    if ((level === 1'b0 || level === 1'b1) && (D === 1'b0 || D === 1'b1) && D !== level) begin",
        "      moved = $realtime;",
        "      rising = D;",
        "      if (CLK === 1'b1) begin",
        '        $display("ERROR: %m: %0s %0s at %0t while CLK is high; Z is unknown until CLK falls",',
        '                 PIN, rising ? "rose" : "fell", moved);',
        "        spoilt = 1'b1;",
        "      end",
        "      // an edge in the time step of the CLK fall is taken as launched by that fall, as in a zero-delay",
        "      // simulation of a falling-edge launch",
        "      else if (CLK === 1'b0 && moved > fell && moved - fell < (rising ? END_RISE : END_FALL) - GRAIN) begin",
        '        $display("ERROR: %m: %0s %0s at %0t, inside its window end after CLK fell at %0t; Z is unknown until CLK falls again",',
        '                 PIN, rising ? "rose" : "fell", moved, fell);',
        "        spoilt = 1'b1;",
        "      end",
        "    end",
        "    level = D;",
        "  end",
        "endmodule",
        "`endif",
    ]


def compare_model(record, cell, shapes, command, source):
    name = record["name"]
    if record["style"] != "ss":
        raise VerilogError(f"{name}: no Verilog model is written for a compare cell of style {record['style']}")
    ports = signals(record, cell, "Z")
    inputs = [port for port in ports if port not in ("CLK", "Z")]
    bits = len(inputs) // 2
    check_statetable(cell, name, inputs)
    output = select_pin(cell, "Z")

    # of the single-leg and several-leg CLK rise arcs, the slower
    evaluate = arc(output, "CLK", "rising_edge", "cell_rise", shapes, name)
    clear = arc(output, "CLK", "falling_edge", "cell_fall", shapes, name)
    paths = [f"(posedge CLK => (Z +: 1'b1)) = ({number(evaluate)}, {number(evaluate)});",
             f"(negedge CLK => (Z +: 1'b0)) = ({number(clear)}, {number(clear)});"]
    # either edge of an A or B input opens a leg when the other input of its bit is set for it
    for pin in inputs:
        for edge, sense in (("posedge", "positive_unate"), ("negedge", "negative_unate")):
            delay = arc(output, pin, "combinational", "cell_rise", shapes, name, sense=sense)
            paths.append(f"({edge} {pin} => (Z +: 1'b1)) = ({number(delay)}, {number(delay)});")

    windows = []
    for pin in inputs:
        group = select_pin(cell, pin)
        limits = {}
        for kind in ("setup_rising", "hold_falling", "nochange_high_high", "nochange_low_high"):
            for table in ("rise_constraint", "fall_constraint"):
                limits[kind, table] = arc(group, "CLK", kind, table, shapes, name)
        setup = limits["setup_rising", "rise_constraint"], limits["setup_rising", "fall_constraint"]
        end = limits["hold_falling", "rise_constraint"], limits["hold_falling", "fall_constraint"]
        paths += [f"$setup(posedge {pin}, posedge CLK, {number(setup[0])});",
                  f"$setup(negedge {pin}, posedge CLK, {number(setup[1])});",
                  f"$hold(negedge CLK, posedge {pin}, {number(end[0])});",
                  f"$hold(negedge CLK, negedge {pin}, {number(end[1])});"]
        # $nochange takes one start and one end for both levels, so the wider of the two windows
        start = max(limits[kind, "rise_constraint"] for kind in ("nochange_high_high", "nochange_low_high"))
        close = max(limits[kind, "fall_constraint"] for kind in ("nochange_high_high", "nochange_low_high"))
        paths.append(f"$nochange(posedge CLK, {pin}, {number(start)}, {number(close)});")
        windows.append(f"  {name}_window #(.PIN(\"{pin}\"), .START_RISE({number(setup[0])}), "
                       f".START_FALL({number(setup[1])}), .END_RISE({number(end[0])}), "
                       f".END_FALL({number(end[1])})) window_{pin} (CLK, {pin}, spoilt[{len(windows)}]);")

    width = len(inputs)
    lines = [
        *header(name, ports, command, source),
        f"  input {', '.join(inputs + ['CLK'])};",
        "  output Z;",
        "  reg state;",
        f"  wire any = {' | '.join(f'(A{bit} ^ B{bit})' for bit in range(bits))};",
        f"  wire [{width - 1}:0] spoilt;",
        "  wire shown = |spoilt ? 1'bx : state;",
        "",
        "  // CLK low clears, CLK high with any bit mismatched sets, otherwise Z holds",
        "  always @(CLK or any)",
        "    if (CLK === 1'b0)",
        "      state = 1'b0;",
        "    else if (CLK === 1'b1 && any === 1'b1)",
        "      state = 1'b1;",
        "    else if (CLK !== 1'b1 || (any !== 1'b0 && state !== 1'b1))",
        "      state = 1'bx;",
        "",
        "  // an A or B edge inside its window is reported, and Z is unknown until the CLK fall that ends",
        "  // the evaluation it spoils. synthesis readers skip the check, which keeps real-valued times.",
        "`ifdef SYNTHESIS",
        f"  assign spoilt = {width}'b0;",
        "`else",
        *windows,
        "`endif",
        "",
        "  buf (Z, shown);",
        "",
        *specify(paths),
        "endmodule",
        "",
        *window_module(name),
        "`endcelldefine",
    ]
    return lines


def latch_model(record, cell, shapes, command, source):
    name = record["name"]
    ports = signals(record, cell, "Q")
    check_latch(cell, name)
    output, data = select_pin(cell, "Q"), select_pin(cell, "D")

    through = [arc(output, "D", "combinational", table, shapes, name) for table in ("cell_rise", "cell_fall")]
    opening = [arc(output, "CLK", "rising_edge", table, shapes, name) for table in ("cell_rise", "cell_fall")]
    setup = [arc(data, "CLK", "setup_falling", table, shapes, name) for table in ("rise_constraint", "fall_constraint")]
    hold = [arc(data, "CLK", "hold_falling", table, shapes, name) for table in ("rise_constraint", "fall_constraint")]
    pulse = min_pulse(cell, "CLK", shapes, name)
    paths = [
        f"(D => Q) = ({number(through[0])}, {number(through[1])});",
        f"(posedge CLK => (Q +: D)) = ({number(opening[0])}, {number(opening[1])});",
        f"$setup(posedge D, negedge CLK, {number(setup[0])});",
        f"$setup(negedge D, negedge CLK, {number(setup[1])});",
        f"$hold(negedge CLK, posedge D, {number(hold[0])});",
        f"$hold(negedge CLK, negedge D, {number(hold[1])});",
    ]
    paths += ["// yosys read_verilog -specify has no $width rule and stops at one", "`ifndef YOSYS",
              f"$width(posedge CLK, {number(pulse)});", "`endif"]
    lines = [
        *header(name, ports, command, source),
        "  input D, CLK;",
        "  output Q;",
        "  reg state;",
        "",
        "  // CLK high passes D, CLK low holds; an unknown CLK keeps Q only where D agrees with it",
        "  always @(CLK or D)",
        "    if (CLK === 1'b1)",
        "      state = D;",
        "    else if (CLK !== 1'b0 && state !== D)",
        "      state = 1'bx;",
        "",
        "  buf (Q, state);",
        "",
        *specify(paths),
        "endmodule",
        "`endcelldefine",
    ]
    return lines


WRITERS = {"or": or_model, "compare": compare_model, "latch": latch_model}


def model(record, library, command, source):
    name = record["name"]
    writer = WRITERS.get(record["function"])
    if writer is None:
        raise VerilogError(f"{name}: no Verilog model is written for function {record['function']}")
    cell = find_cell(library, name)
    return "\n".join(writer(record, cell, templates(library), command, source)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isobleed.verilog")
    parser.add_argument("--lib", required=True, help="typical-corner Liberty file")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = ROOT / args.out
    source = Path(args.lib).name

    # every model is built before any is written, so a refusal leaves the folder as it was
    texts = {}
    try:
        library = read_library(ROOT / args.lib)
        for name in args.cells:
            record = read_record(RECORDS / f"{name}.toml")
            command = shlex.join(["python3", "-m", "isobleed.verilog", "--lib", args.lib, "--out", args.out, name])
            texts[name] = model(record, library, command, source)
    except (VerilogError, RecordError) as err:
        print(f"isobleed.verilog: {err}", file=sys.stderr)
        return 1

    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        out = folder / f"{name}.v"
        out.write_text(text)
        print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
