import argparse
import os
import sys
from pathlib import Path

from .crosscheck import (
    LIBRARIES,
    CheckError,
    cell_group,
    corner_from,
    liberty_number,
    liberty_text,
    pin_group,
    read_library,
    simulate,
    single,
)

DECK = "latch_hold.sp"

# the hold keeps Q at its old level with a glitch under this share of VDD
GLITCH = 0.1

# the latch must lose Q this far inside the stated hold: a share of it, or the floor where that is larger
SHORT_SHARE = 0.05
SHORT_FLOOR = 2e-12

# the deck's D edge must lie this close to where it was asked for
PLACED = 0.05e-12

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def latch_pins(cell):
    """(data, enable, output) of the cell's one latch group and one output."""
    groups = cell.get_groups("latch")
    if len(groups) != 1:
        raise CheckError(f"{liberty_text(cell.args[0])}: {len(groups)} latch groups, not 1")
    data, enable = (liberty_text(groups[0].get(key, "")) for key in ("data_in", "enable"))
    outputs = [liberty_text(pin.args[0]) for pin in cell.get_groups("pin") if liberty_text(pin.get("direction", "")) == "output"]
    if not data or not enable or len(outputs) != 1:
        raise CheckError(f"{liberty_text(cell.args[0])}: not a latch with data_in, enable and one output")
    return data, enable, outputs[0]


def axes(library, table, names):
    """{variable: index in s or F} of the table, whose template must have exactly the variables named."""
    template = [group for group in library.get_groups("lu_table_template")
                if group.args and liberty_text(group.args[0]) == liberty_text(table.args[0])]
    if len(template) != 1:
        raise CheckError(f"template {liberty_text(table.args[0])}: {len(template)} groups, not 1")
    variables = [liberty_text(template[0].get(f"variable_{axis}", "")) for axis in range(1, len(names) + 1)]
    if sorted(variables) != sorted(names) or template[0].get(f"variable_{len(names) + 1}"):
        raise CheckError(f"template {liberty_text(table.args[0])} has variables {variables}, not {names}")
    found = {}
    for axis, variable in enumerate(variables, 1):
        scale = 1e-12 if variable == "total_output_net_capacitance" else 1e-9
        found[variable] = [liberty_number(value, f"index_{axis}") * scale for value in array(table, f"index_{axis}")]
    return variables, found


def array(table, key):
    """A table's index or values as a flat list of numbers."""
    try:
        return [float(value) for value in table.get_array(key).flatten()]
    except Exception as err:
        raise CheckError(f"{liberty_text(table.args[0])} table: cannot read {key} ({err})") from None


def hold_entries(library, cell, data, enable):
    """[(edge, data slew, clock slew, hold)] of every entry of the data pin's hold_falling tables, in s."""
    return constraint_entries(library, cell, data, enable, "hold_falling")


def constraint_entries(library, cell, data, enable, timing_type):
    """[(edge, data slew, clock slew, value)] of every entry of the data pin's tables of a timing type, in s."""
    groups = [group for group in pin_group(cell, data).get_groups("timing")
              if liberty_text(group.get("related_pin", "")) == enable and liberty_text(group.get("timing_type", "")) == timing_type]
    if len(groups) != 1:
        raise CheckError(f"{data}: {len(groups)} {timing_type} groups related to {enable}, not 1")
    entries = []
    for edge in ("rise", "fall"):
        tables = groups[0].get_groups(f"{edge}_constraint")
        if len(tables) != 1:
            raise CheckError(f"{data} {timing_type}: {len(tables)} {edge}_constraint tables, not 1")
        variables, index = axes(library, tables[0], ["constrained_pin_transition", "related_pin_transition"])
        outer, inner = (index[variable] for variable in variables)
        flat = [liberty_number(value, f"{edge}_constraint") * 1e-9 for value in array(tables[0], "values")]
        if len(flat) != len(outer) * len(inner):
            raise CheckError(f"{data} {timing_type} {edge}_constraint: {len(flat)} values on a {len(outer)}x{len(inner)} index")
        for position, value in enumerate(flat):
            slews = dict(zip(variables, (outer[position // len(inner)], inner[position % len(inner)])))
            entries.append((edge, slews["constrained_pin_transition"], slews["related_pin_transition"], value))
    return entries


def greatest(entries):
    """The entry whose value is greatest; a tie keeps the first."""
    if not entries:
        raise CheckError("no constraint entries to choose from")
    worst = entries[0]
    for entry in entries[1:]:
        if entry[3] > worst[3]:
            worst = entry
    return worst


def load_index(library, cell, output, related):
    """The loads of the output's cell_rise table related to a pin, in F."""
    groups = [group for group in pin_group(cell, output).get_groups("timing")
              if liberty_text(group.get("related_pin", "")) == related]
    tables = [table for group in groups for table in group.get_groups("cell_rise")]
    if len(tables) != 1:
        raise CheckError(f"{output}: {len(tables)} cell_rise tables related to {related}, not 1")
    _, index = axes(library, tables[0], ["input_net_transition", "total_output_net_capacitance"])
    return index["total_output_net_capacitance"]


def least_load(library, cell, output, related):
    """The least load of the output's cell_rise table related to a pin, in F."""
    return min(load_index(library, cell, output, related))


def wrapper(netlist, name, pins):
    """The extracted netlist under the wrapper dut, whose ports are d clk q vdd vss."""
    ports = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
    if ports is None:
        raise CheckError(f"{netlist} has no subcircuit {name}")
    nodes = {**pins, **SUPPLIES}
    strange = [port for port in ports if port not in nodes]
    if strange or len(ports) != len(nodes):
        raise CheckError(f"{name} has ports {' '.join(ports)}; this check knows {' '.join(nodes)}")
    return (f'.include "{Path(netlist).resolve()}"\n.subckt dut d clk q vdd vss\n'
            f"xcell {' '.join(nodes[port] for port in ports)} {name}\n.ends dut\n")


def judged(found, rising, hold, vdd):
    """(glitch as a share of VDD, whether Q kept its old level) of one run."""
    top, bottom, end, clock, data = (single(found, name) for name in ("q_top", "q_bottom", "q_end", "t_clock", "t_data"))
    if abs(data - clock - hold) > PLACED:
        raise CheckError(f"the deck put D {(data - clock) * 1e12:.3f} ps after the CLK fall, not {hold * 1e12:.3f} ps")
    old = 0.0 if rising else vdd
    glitch = top / vdd if rising else (vdd - bottom) / vdd
    return glitch, glitch < GLITCH and abs(end - old) < GLITCH * vdd


def check(cell_name, environment, liberty=None):
    corner = corner_from(environment)
    library = read_library(liberty or LIBRARIES[corner.name], corner.vdd, corner.temperature)
    cell = cell_group(library, cell_name)
    data, enable, output = latch_pins(cell)
    edge, data_slew, clock_slew, hold = greatest(hold_entries(library, cell, data, enable))
    load = least_load(library, cell, output, data)
    rising = edge == "rise"
    short = hold - max(SHORT_SHARE * abs(hold), SHORT_FLOOR)
    files = {"corner.spice": f'.include "{corner.header}"\n',
             "cell.spice": wrapper(corner.netlist, cell_name, {data: "d", enable: "clk", output: "q"})}
    out = {"hold_ps": hold * 1e12, "short_ps": short * 1e12, "rising": int(rising), "data_slew_ps": data_slew * 1e12,
           "clock_slew_ps": clock_slew * 1e12, "load_ff": load * 1e15}
    kept = {}
    for label, value in (("stated", hold), ("short", short)):
        files["params.spice"] = (f".param hold={value:.9g} dataslew={data_slew:.9g} clockslew={clock_slew:.9g} "
                                 f"load={load:.9g} rising={int(rising)}\n")
        found = simulate(DECK, corner.folder / f"latch_hold_{label}", files)
        glitch, kept[label] = judged(found, rising, value, corner.vdd)
        out[f"glitch_{label}_pct"] = 100 * glitch
    out["hold_holds"] = int(kept["stated"])
    out["hold_fails_short"] = int(not kept["short"])
    return out


def command(name, description, check, argv, environment, loaded=None):
    """The command line of a latch bench: print its figures, or fail with the reason."""
    parser = argparse.ArgumentParser(prog=f"python3 -m isobleed.latch_{name}", description=description)
    parser.add_argument("cell")
    parser.add_argument("--liberty", type=Path,
                        help="in place of the corner's library in build/lib, with the sidecar beside it that a bench reads")
    if loaded is not None:
        parser.add_argument("--loaded", action="store_true", help="the fastest slew pair of each edge at every load of Q")
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment
    if loaded is not None and args.loaded:
        check = loaded
    try:
        out = check(args.cell, environment, args.liberty)
    except CheckError as err:
        print(f"error: latch {name} {args.cell}: {err}", file=sys.stderr)
        return 1
    for label, value in out.items():
        print(f"{label} = {value:.6g}")
    return 0


def main(argv=None, environment=None):
    return command("hold", "second simulation of a latch's greatest Liberty hold", check, argv, environment)


if __name__ == "__main__":
    sys.exit(main())
