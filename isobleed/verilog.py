import argparse
import bisect
import shlex
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString, select_cell, select_pin

from . import ROOT
from .circuit import RecordError, check_ports, read_record

SLEW = 0.05
LOAD = 0.005
SUPPLIES = ("VDD", "VSS")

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


def timing_groups(pin, related, timing_type):
    """The timing groups of a pin with this related pin and type; related_pin may list several pins."""
    return [group for group in pin.get_groups("timing")
            if related in _text(group.get("related_pin", "")).split()
            and _text(group.get("timing_type", "combinational")) == timing_type]


def arc(pin, related, timing_type, table_name, shapes, cell, required=True):
    where = f"{cell}: pin {pin.args[0]}, related_pin {related}, {timing_type}"
    groups = timing_groups(pin, related, timing_type)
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


# model

def signals(record, cell):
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
        expected = "output" if port == "Z" else "input"
        if direction != expected:
            raise VerilogError(f"{name}: Liberty pin {port} has direction {direction or 'none'}, not {expected}")
    return wanted


def model(record, library, command, source):
    name = record["name"]
    if record["function"] != "or":
        raise VerilogError(f"{name}: no Verilog model is written for function {record['function']}")
    try:
        cell = select_cell(library, name)
    except KeyError:
        raise VerilogError(f"{name}: not in the Liberty file") from None
    except AssertionError:
        raise VerilogError(f"{name}: in the Liberty file more than once") from None
    ports = signals(record, cell)
    inputs = [port for port in ports if port not in ("CLK", "Z")]
    shapes = templates(library)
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
        f"// generated by isobleed.verilog: {command}",
        f"// delays, setups and holds from {source} at {SLEW} ns input slew and {LOAD} pF load",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(ports)});",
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
        "  specify",
        *(f"    {path}" for path in paths),
        "  endspecify",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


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
            record = read_record(ROOT / "cells" / f"{name}.toml")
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
