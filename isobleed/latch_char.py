from itertools import product
from pathlib import Path

from .characterise import (
    ACCURATE,
    FAST,
    FINE,
    HIGH,
    LEVEL_LOW,
    LOW,
    MIDDLE,
    OPTIONS,
    PUSH_OUT,
    START,
    CharacteriseError,
    Cell,
    Point,
    Table,
    analysis,
    bend_jobs,
    bends,
    bisect,
    climbed,
    CLIMB,
    condition,
    crossing_delay,
    deck,
    full,
    guarded,
    index,
    number,
    parameters,
    pulse_clock,
    read_ports,
    refine,
    settle,
    slowest,
    table_lines,
    widened,
)
from .ngspice import CORNERS, corner_text
from .session import Session, child_seconds

# the kit's index of its latches' setup and hold tables
CONSTRAINT = "CONSTRAINT_4x4"

# a hold keeps Q at its old value with a glitch under this share of VDD
GLITCH = 0.1

# a measured edge comes this long after the edge before it, so that the quiet current read
# just before it is the standing state's
QUIET = 0.5e-9

# the lead of the first edge of a point, and the gap between two edges that set up a state
LEAD = 0.2e-9


# cells

def own_cell(name, netlist, ports):
    """An own latch: pins D, CLK and Q, in the order of its extracted netlist."""
    netlist = Path(netlist)
    found = read_ports(netlist, name)
    if sorted(found) != sorted(ports):
        raise CharacteriseError(f"{netlist}: ports {' '.join(found)} are not those of the record, {' '.join(ports)}")
    return Cell(name, found, netlist, ["D", "CLK"], "Q", "static", "latch")


def kit_entry(name, group, pins):
    """A kit latch from the kit's Liberty: data and enable pins, output and area."""
    latches = group.get_groups("latch")
    if len(latches) != 1:
        raise CharacteriseError(f"{name}: {len(latches)} latch groups")
    latch = latches[0]
    state = str(latch.args[0]).strip('"')
    enable, data = (str(latch[key]).strip('"') if key in latch else None for key in ("enable", "data_in"))
    inputs = [pin for pin, body in pins.items() if str(body["direction"]).strip('"') == "input"]
    outputs = [pin for pin, body in pins.items() if str(body["direction"]).strip('"') == "output"]
    if enable not in inputs or data not in inputs or len(inputs) != 2:
        raise CharacteriseError(f"{name}: not a latch enabled by one input pin (enable {enable}, data_in {data})")
    if len(outputs) != 1 or str(pins[outputs[0]]["function"]).strip('"') != state:
        raise CharacteriseError(f"{name}: not a latch with one output {state}")
    return {"inputs": [data, enable], "output": outputs[0], "function": "latch", "area": float(group["area"])}


def constraint_index(templates):
    """The kit's constraint index as {"constrained": slews, "related": slews} in s, or None."""
    template = templates.get(CONSTRAINT)
    if template is None:
        return None
    found = {}
    for axis in ("1", "2"):
        variable = str(template[f"variable_{axis}"]).strip('"')
        name = {"constrained_pin_transition": "constrained", "related_pin_transition": "related"}.get(variable)
        if name is None or name in found:
            raise CharacteriseError(f"template {CONSTRAINT}: variable_{axis} is {variable}")
        found[name] = [float(x) * 1e-9 for x in template.get_array(f"index_{axis}").flatten()]
    return found


def internal_nets(netlist, name, ports):
    """Every net of the subcircuit that is not a port, in order of first use."""
    nets, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        if head[0] == "x":
            # the nodes run up to the model, the last word before the parameters
            plain = [word for word in words[1:] if "=" not in word]
            found = plain[:-1]
        elif head[0] in "rcl":
            found = words[1:3]
        else:
            raise CharacteriseError(f"{netlist}: cannot read the nets of {words[0]}")
        nets += [net for net in found if net not in ports and net not in nets]
    if not nets:
        raise CharacteriseError(f"{netlist}: subcircuit {name} has no internal net")
    return nets


# points

def race_point(cell, corner, rising, gap, data_slew, clock_slew, load):
    """D leaves Q's level with its 50% point gap after the CLK fall's (before it where negative)."""
    vdd = CORNERS[corner].supply
    data, enable = cell.inputs
    d, c = full(data_slew), full(clock_slew)
    old, new = (0, vdd) if rising else (vdd, 0)
    closes = START + LEAD + d / 2 + c / 2 + max(-gap, 0)
    edge = closes + gap
    stop = max(closes + c / 2, edge + d / 2) + settle(load, cell)
    sources = {enable: [(START, vdd), (closes - c / 2, vdd), (closes + c / 2, 0)],
               data: [(START, old), (edge - d / 2, old), (edge + d / 2, new)]}
    q, sense = cell.output.lower(), "rise" if rising else "fall"
    measures = [
        f"meas tran t_in when v({data.lower()})={MIDDLE * vdd:.6g} {sense}=1",
        f"meas tran t_mid when v({q})={MIDDLE * vdd:.6g} {sense}=1",
        f"meas tran level_end find v({q}) at={stop - 10e-12:.6g}",
        f"meas tran q_far {'max' if rising else 'min'} v({q}) from={START:.6g} to={stop:.6g}",
    ]
    return Point(sources, load, stop, measures, step=min(d, c, 20e-12) / 10)


def high_pulse(start, slew, width, vdd):
    """CLK rising at `start` and back low `width` later, 50% to 50%."""
    return [(time, vdd - level) for time, level in pulse_clock(start, slew, width, vdd)]


def pulse_point(cell, corner, rising, width, slew, load):
    """D moves while the latch is closed, then a CLK high pulse must pass it to Q."""
    vdd = CORNERS[corner].supply
    data, enable = cell.inputs
    fast = full(FAST)
    old, new = (0, vdd) if rising else (vdd, 0)
    closes = START + LEAD
    moves = closes + fast + LEAD
    opens = moves + fast + QUIET
    stop = opens + width + full(slew) + settle(load, cell)
    sources = {enable: [(START, vdd), (closes, vdd), (closes + fast, 0), *high_pulse(opens, slew, width, vdd)],
               data: [(START, old), (moves, old), (moves + fast, new)]}
    q = cell.output.lower()
    measures = [f"meas tran level_start find v({q}) at={opens:.6g}",
                f"meas tran level_end find v({q}) at={stop - 10e-12:.6g}"]
    return Point(sources, load, stop, measures, step=min(full(slew), 20e-12) / 10)


def clock_open(cell, corner, slew, load):
    """Q rising at one CLK rise and falling at the next, D having moved while the latch was closed.

    The measures are named as a combinational arc's, label a for Q rising and b for Q falling,
    so that the table reads its points as such an arc's.
    """
    vdd = CORNERS[corner].supply
    data, enable = cell.inputs
    fast, edge = full(FAST), full(slew)
    window = edge + settle(load, cell)
    first_close = START + LEAD
    first_move = first_close + fast + LEAD
    start = first_move + fast + QUIET
    second_close = start + window
    second_move = second_close + fast + LEAD
    back = second_move + fast + QUIET
    stop = back + window
    sources = {
        enable: [(START, vdd), (first_close, vdd), (first_close + fast, 0), (start, 0), (start + edge, vdd),
                 (second_close, vdd), (second_close + fast, 0), (back, 0), (back + edge, vdd)],
        data: [(START, 0), (first_move, 0), (first_move + fast, vdd), (second_move, vdd), (second_move + fast, 0)],
    }
    q, clock = cell.output.lower(), enable.lower()
    measures = []
    for label, begin in (("a", start), ("b", back)):
        measures.append(f"meas tran t_in_{label} when v({clock})={MIDDLE * vdd:.6g} td={begin:.6g} rise=1")
        for level, fraction in (("mid", MIDDLE), ("low", LOW), ("high", HIGH)):
            measures.append(f"meas tran t_{level}_{label} when v({q})={fraction * vdd:.6g} td={begin:.6g} cross=1")
    measures += [
        f"meas tran level_a find v({q}) at={second_close:.6g}",
        f"meas tran level_b find v({q}) at={stop - 10e-12:.6g}",
        f"meas tran q_supply_a integ i(vvdd) from={start:.6g} to={second_close:.6g}",
        f"meas tran q_supply_b integ i(vvdd) from={back:.6g} to={stop:.6g}",
        f"meas tran i_quiet avg i(vvdd) from={start - 0.2e-9:.6g} to={start:.6g}",
        f"meas tran q_pin_rise integ i(v{clock}) from={start:.6g} to={second_close:.6g}",
        f"meas tran q_pin_fall integ i(v{clock}) from={second_close:.6g} to={second_move:.6g}",
    ]
    return Point(sources, load, stop, measures, step=min(edge, 20e-12) / 10)


def passive_point(cell, corner, pin, level, slew):
    """The pin away and back with Q standing at level: D while CLK is low, or CLK with D at Q's level.

    D leaves Q's level first, and CLK falls first.
    """
    vdd = CORNERS[corner].supply
    data, enable = cell.inputs
    fast, edge = full(FAST), full(slew)
    window = edge + settle(0.0, cell)
    stand = vdd * level
    if pin == data:
        closes = START + LEAD
        first = closes + fast + QUIET
        sources = {enable: [(START, vdd), (closes, vdd), (closes + fast, 0)]}
        home, away = stand, vdd - stand
    else:
        first = START + QUIET
        sources = {data: [(START, stand)]}
        home, away = vdd, 0
    back = first + window
    stop = back + window
    sources[pin] = [(START, home), (first, home), (first + edge, away), (back, away), (back + edge, home)]
    q = cell.output.lower()
    measures = [
        f"meas tran q_supply_a integ i(vvdd) from={first:.6g} to={back:.6g}",
        f"meas tran q_supply_b integ i(vvdd) from={back:.6g} to={stop:.6g}",
        f"meas tran i_quiet avg i(vvdd) from={first - 0.2e-9:.6g} to={first:.6g}",
        f"meas tran q_far {'max' if level == 0 else 'min'} v({q}) from={first:.6g} to={stop:.6g}",
    ]
    return Point(sources, 0.0, stop, measures, step=min(edge, 20e-12) / 10)


# judging a point

def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CharacteriseError(f"ngspice printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def at_level(volts, high, vdd):
    return volts >= (1 - LEVEL_LOW) * vdd if high else volts <= LEVEL_LOW * vdd


def reference_delay(figures, rising, vdd):
    """D to Q with D early, where Q must take the new value."""
    level, _ = need(figures, "level_end", "t_in")
    if "t_mid" not in figures or not at_level(level, rising, vdd):
        raise CharacteriseError(f"Q does not follow D with D early (Q ends at {level:.3g} V)")
    return crossing_delay(figures, "t_in", "t_mid")


def captured(figures, reference, rising, vdd):
    """Q ends at the new value with its 50% point at most PUSH_OUT later than with D early."""
    level, _ = need(figures, "level_end", "t_in")
    if "t_mid" not in figures or not at_level(level, rising, vdd):
        return False
    return crossing_delay(figures, "t_in", "t_mid") <= (1 + PUSH_OUT) * reference


def kept(figures, rising, vdd):
    """Q keeps its old value and moves less than GLITCH of VDD towards the new one."""
    level, far = need(figures, "level_end", "q_far")
    old = 0.0 if rising else vdd
    return abs(far - old) < GLITCH * vdd and at_level(level, not rising, vdd)


def passed(figures, rising, vdd):
    """Q stands at the old value before the pulse and ends at the new one."""
    start, end = need(figures, "level_start", "level_end")
    if not at_level(start, not rising, vdd):
        raise CharacteriseError(f"Q is at {start:.3g} V before the pulse, not at the old value")
    return at_level(end, rising, vdd)


def energies(figures, vdd, window):
    """Supply energy of both events of a passive point, each less the quiet current over its window."""
    first, second, quiet = need(figures, "q_supply_a", "q_supply_b", "i_quiet")
    return -vdd * first + vdd * quiet * window, -vdd * second + vdd * quiet * window


# searches

def race_ends(kind, data_slew, clock_slew, load, cell):
    """(safe, unsafe) setup or hold: D well before or well after the CLK fall."""
    half = full(data_slew) / 2 + full(clock_slew) / 2
    if kind == "setup":
        return half + settle(load, cell), -(half + LEAD)
    return half + settle(load, cell), -(half + settle(load, cell))


def race_judge(cell, corner, kind, rising, pair, load, session, accurate, count):
    """holds(value) of one slew pair; each value runs once."""
    vdd = CORNERS[corner].supply
    tried = {}

    def run(value):
        count()
        gap = -value if kind == "setup" else value
        point = race_point(cell, corner, rising, gap, *pair, load)
        return session.point(parameters(point), analysis(point, accurate), point.measures, may_fail=("t_mid",))

    if kind == "setup":
        safe, _ = race_ends(kind, *pair, load, cell)
        reference = reference_delay(run(safe + settle(load, cell)), rising, vdd)
        test = lambda value: captured(run(value), reference, rising, vdd)
    else:
        test = lambda value: kept(run(value), rising, vdd)

    def holds(value):
        if value not in tried:
            tried[value] = test(value)
        return tried[value]
    return holds


def near(holds, start, safe, unsafe, first=CLIMB):
    """(safe, unsafe) about a start near the answer, by steps that double from first, within the ends."""
    if not holds(start):
        return climbed(holds, start, safe, first)
    step, good = first, start
    while start - step > unsafe:
        if not holds(start - step):
            return good, start - step
        good, step = start - step, step * 2
    return good, unsafe


def race_search(task):
    """Worker: entries of one row of a setup or hold table, each bracketed from its neighbour's.

    The entries are found with the coarse settings; the table's greatest is refined later.
    """
    cell, corner, folder, kind, rising, constrained, related, load = task
    pairs = [(data, clock) for data in constrained for clock in related]
    before = child_seconds()
    runs = 0

    def count():
        nonlocal runs
        runs += 1

    values = {}
    first = race_point(cell, corner, rising, 0.0, *pairs[0], load)
    with Session(folder, deck(cell, corner, first)) as session:
        previous = None
        for pair in pairs:
            holds = race_judge(cell, corner, kind, rising, pair, load, session, False, count)
            ends = race_ends(kind, *pair, load, cell)
            bracket = ends if previous is None else near(holds, previous, *ends)
            previous = values[pair] = bisect(holds, *bracket)
    return {"values": [[*pair, value] for pair, value in values.items()], "runs": runs}, child_seconds() - before


def race_refine(task):
    """Worker: one entry again with the settings of the project's benches, guarded as the domino setups are."""
    cell, corner, folder, kind, rising, pair, value, load = task
    before = child_seconds()
    runs = 0

    def count():
        nonlocal runs
        runs += 1

    first = race_point(cell, corner, rising, 0.0, *pair, load)
    with Session(folder, deck(cell, corner, first, options=ACCURATE)) as session:
        holds = race_judge(cell, corner, kind, rising, pair, load, session, True, count)
        safe, unsafe = widened(holds, value, +1)
        found = guarded(bisect(holds, safe, unsafe, resolution=FINE), +1)
    return {"pair": list(pair), "value": found, "runs": runs}, child_seconds() - before


def stated(entry):
    """The value an entry states: refined, or the coarse one guarded."""
    data, clock, value, refined = entry
    return value if refined else guarded(value, +1)


def pulse_search(task):
    """Worker: the least CLK high pulse that passes a new D to Q, for both Q edges, and the wider of the two."""
    cell, corner, folder, slews, load = task
    vdd = CORNERS[corner].supply
    folder = Path(folder)
    slew = max(slews)
    before = child_seconds()
    runs = 0
    widths = {}
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        make = lambda width, rising=rising: pulse_point(cell, corner, rising, width, slew, load)
        with Session(folder.with_name(f"{folder.name}-{edge}"), deck(cell, corner, make(2 * full(slew)))) as session:

            def holds(width, rising=rising):
                nonlocal runs
                runs += 1
                point = make(width)
                return passed(session.point(parameters(point), analysis(point), point.measures), rising, vdd)

            value = bisect(holds, full(slew) + 5e-9, 1e-12)
        widths[edge], extra = refine(cell, corner, folder.with_name(f"{folder.name}-{edge}-fine"), make,
                                     lambda figures, rising=rising: passed(figures, rising, vdd), value, +1)
        runs += extra
    binding, value = slowest(list(widths.items()))

    # the stated pulse must pass at the fastest CLK slew too
    fastest = min(slews)
    first = pulse_point(cell, corner, True, value, fastest, load)
    with Session(folder.with_name(folder.name + "-fastest"), deck(cell, corner, first)) as session:
        for rising in (True, False):
            runs += 1
            point = pulse_point(cell, corner, rising, value, fastest, load)
            if not passed(session.point(parameters(point), analysis(point), point.measures), rising, vdd):
                raise CharacteriseError(f"{cell.name} at {corner}: the fastest CLK slew fails at the pulse {value:.4g}")
    return {"value": value, "edge": binding, "clock_slew": slew, "load": load, "rise": widths["rise"],
            "fall": widths["fall"], "fastest_slew": fastest, "runs": runs}, child_seconds() - before


# leakage

def latch_states(cell):
    """(when, input levels, Q level) of every state that can stand; Q follows D while CLK is high."""
    data, enable = cell.inputs
    states = []
    for d, clock, q in product((0, 1), repeat=3):
        if clock and d != q:
            continue
        levels = {data: d, enable: clock}
        states.append((condition(levels, held={cell.output: q}), levels, q))
    return states


def standing_deck(cell, corner, nets):
    vdd = CORNERS[corner].supply
    data, enable = cell.inputs
    values = {f"{kind}_{net.lower()}": 0.0 for net in cell.inputs for kind in ("from", "level")}
    values.update({f"guess_{position}": 0.0 for position in range(len(nets))})
    lines = [f"* {cell.name} standing states at {corner}", corner_text(corner).rstrip(), f'.include "{cell.netlist}"',
             ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items()),
             f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    # an operating point holds each input at its level at time 0, from_ as levels; the walk into a
    # state moves CLK and then D from there
    for net, moves in ((enable, START), (data, START + 2 * LEAD)):
        name = net.lower()
        lines.append(f"v{name} {name} 0 pwl(0 {{from_{name}}} {moves:.6g} {{from_{name}}} "
                     f"{moves + full(FAST):.6g} {{level_{name}}})")
    lines.append(".nodeset " + " ".join(f"v(xdut.{net.lower()})={{guess_{position}}}"
                                        for position, net in enumerate(nets)))
    lines += [OPTIONS, ".end", ""]
    return "\n".join(lines)


def standing(task):
    """Worker: the power that every source delivers in each state, from an operating point.

    The loop is bistable while CLK is low, so each state is first walked into by a transient
    from the open latch with D at the state's Q level, and its operating point starts from the
    nodes where the walk ends. A guess from the open latch itself puts CLKN at the wrong rail,
    and the solver can flip the loop on the way to the closed state.
    """
    cell, corner, folder, states, nets = task
    vdd = CORNERS[corner].supply
    data, enable = cell.inputs
    q = cell.output.lower()
    walk = START + 2 * LEAD + full(FAST) + QUIET
    before = child_seconds()
    powers = []
    with Session(folder, standing_deck(cell, corner, nets)) as session:
        for when, levels, level in states:
            values = {f"from_{data.lower()}": vdd * level, f"from_{enable.lower()}": vdd}
            values.update({f"level_{net.lower()}": vdd * levels[net] for net in cell.inputs})
            values.update({f"guess_{position}": 0.0 for position in range(len(nets))})
            measures = [f"meas tran node_{position} find v(xdut.{net.lower()}) at={walk:.6g}"
                        for position, net in enumerate(nets)]
            found = need(session.point(values, f"tran {1e-12:.4g} {walk + 10e-12:.6g}", measures),
                         *(f"node_{position}" for position in range(len(nets))))

            values.update({f"from_{net.lower()}": vdd * levels[net] for net in cell.inputs})
            values.update({f"guess_{position}": volts for position, volts in enumerate(found)})
            sources = ["vdd", *[net.lower() for net in cell.inputs]]
            measures = [line for net in sources for line in (f"let current_{net} = i(v{net})", f"print current_{net}")]
            measures += [f"let level_q = v({q})", "print level_q"]
            figures = session.point(values, "op", measures)
            (output,) = need(figures, "level_q")
            if not at_level(output, level, vdd):
                raise CharacteriseError(f"{cell.name} at {corner}, {when}: Q stands at {output:.3g} V")
            currents = need(figures, *(f"current_{net}" for net in sources))
            powers.append(-vdd * currents[0] - sum(vdd * levels[net] * current
                                                   for net, current in zip(cell.inputs, currents[1:])))
    return powers, child_seconds() - before


# the run

class ClockTable(Table):
    """CLK to Q, both Q edges from CLK rises, read as a combinational arc's two labelled events."""

    def point(self, slew, load):
        return clock_open(self.cell, self.corner, slew, load)


SEARCHES = (race_search, race_refine, pulse_search)


def batch(run, jobs):
    run.batch(jobs, SEARCHES)


def kept_in(plan, key):
    def done(result):
        plan[key] = result
    return done


def gathered(table):
    """A race search's done(), which adds its coarse entries to the table of its kind and edge."""
    def done(result):
        table["values"] += [[*entry, False] for entry in result["values"]]
        table["runs"] += result["runs"]
    return done


def refined(table):
    """A race refinement's done(), which puts the refined entry in place of the coarse one."""
    def done(result):
        pair = tuple(result["pair"])
        table["values"] = [[data, clock, result["value"], True] if (data, clock) == pair else entry
                           for data, clock, *_ in table["values"] for entry in [[data, clock, *_]]]
        table["runs"] += result["runs"]
    return done


def unrefined_top(table):
    """The table's greatest stated entry, if the fine settings have not yet settled it."""
    top = max(table["values"], key=stated)
    return None if top[3] else top


def characterise(cells, corners, kit, run, subset=True):
    """Liberty figures of every latch at every corner, in rounds of sessions that share the pool."""
    plans = {}
    for corner in corners:
        slews, loads = index(kit, corner, subset)
        constraint = kit.get("constraint", {}).get(corner)
        if cells and constraint is None:
            raise CharacteriseError(f"the kit's Liberty at {corner} has no template {CONSTRAINT}")
        for cell in cells:
            plans[(cell.name, corner)] = {"cell": cell, "corner": corner, "slews": slews, "loads": loads,
                                          "constraint": constraint}

    # tables
    jobs = []
    for plan in plans.values():
        cell, corner = plan["cell"], plan["corner"]
        data, enable = cell.inputs
        slews, loads = list(plan["slews"]), list(plan["loads"])
        plan["tables"] = [Table(cell, corner, f"{data}-{cell.output}", "through", data, {enable: 1}, slews, loads),
                          ClockTable(cell, corner, f"{enable}-{cell.output}", "through", enable, {}, list(slews),
                                     list(loads))]
        for table in plan["tables"]:
            jobs.append(run.session(cell, corner, table.name, [table.point(*pair) for pair in table.missing()],
                                    lambda figures, table=table: table.read_all(figures)))
    batch(run, jobs)

    # the first round of midpoints where a table bends, beside the searches, the leakage and the
    # passive energies
    tables = [table for plan in plans.values() for table in plan["tables"]]
    jobs = bend_jobs(run, tables, "bends-1")
    for plan in plans.values():
        cell, corner = plan["cell"], plan["corner"]
        data, enable = cell.inputs

        # a session for each row of a constraint table, so that the rows share the pool
        constraint, load = plan["constraint"], min(plan["loads"])
        for kind, rising in product(("setup", "hold"), (True, False)):
            edge = "rise" if rising else "fall"
            plan[f"{kind}_{edge}"] = {"load": load, "values": [], "runs": 0}
            for position, slew in enumerate(constraint["constrained"]):
                task = (cell, corner, run.place(cell, corner, f"{kind}-{edge}-{position}"), kind, rising, [slew],
                        constraint["related"], load)
                jobs.append((race_search, task, gathered(plan[f"{kind}_{edge}"])))

        task = (cell, corner, run.place(cell, corner, "pulse"), plan["slews"], max(plan["loads"]))
        jobs.append((pulse_search, task, kept_in(plan, "pulse")))
        states = latch_states(cell)
        task = (cell, corner, run.place(cell, corner, "leakage"), states,
                internal_nets(cell.netlist, cell.name, cell.ports))
        jobs.append((standing, task, lambda powers, plan=plan, states=states:
                     plan.update(leakage=[(when, power) for (when, _, _), power in zip(states, powers)])))
        for pin in (data, enable):
            points = [passive_point(cell, corner, pin, level, slew) for level in (0, 1) for slew in plan["slews"]]
            jobs.append(run.session(cell, corner, f"{pin}-passive", points, kept_in(plan, f"passive_{pin}")))
    batch(run, jobs)

    # the greatest entry of each table again with the fine settings, until a refined entry is the greatest
    for _ in range(len(constraint["constrained"]) * len(constraint["related"])):
        jobs = []
        for plan in plans.values():
            cell, corner = plan["cell"], plan["corner"]
            for kind, rising in product(("setup", "hold"), (True, False)):
                table = plan[f"{kind}_{'rise' if rising else 'fall'}"]
                top = unrefined_top(table)
                if top is None:
                    continue
                data, clock, value, _ = top
                label = f"{kind}-{'rise' if rising else 'fall'}-fine"
                task = (cell, corner, run.place(cell, corner, label), kind, rising, (data, clock), value, table["load"])
                jobs.append((race_refine, task, refined(table)))
        if not jobs:
            break
        batch(run, jobs)
    else:
        raise CharacteriseError("the greatest constraint entries still move after refining every one")
    # the rows and columns that joined, and the midpoints of the intervals that they make
    bends(run, tables, lambda jobs: batch(run, jobs), done=1)

    for plan in plans.values():
        settled(plan)
    return plans


def settled(plan):
    """Checks of the passive points, and the binding entries that the sidecar keeps."""
    cell, corner = plan["cell"], plan["corner"]
    vdd = CORNERS[corner].supply
    for pin in cell.inputs:
        for (level, slew), point in zip(product((0, 1), plan["slews"]), plan[f"passive_{pin}"]):
            (far,) = need(point, "q_far")
            if abs(far - vdd * level) >= GLITCH * vdd:
                raise CharacteriseError(f"{cell.name} at {corner}: Q moved to {far:.3g} V as {pin} moved "
                                        f"at {slew * 1e12:.1f} ps with Q at {level}")
    for kind in ("setup", "hold"):
        plan[kind] = binding(plan[f"{kind}_rise"], plan[f"{kind}_fall"])


def binding(rise, fall):
    """The greatest entry of both D edges' tables, with its edge and slew pair."""
    entries = [((edge, entry[0], entry[1]), stated(entry)) for edge, result in (("rise", rise), ("fall", fall))
               for entry in result["values"]]
    (edge, data, clock), value = slowest(entries)
    return {"value": value, "edge": edge, "data_slew": data, "clock_slew": clock, "load": rise["load"],
            "runs": rise["runs"] + fall["runs"]}


# Liberty

def templates(plans):
    """The library's templates of constraint and passive energy tables, where a latch needs them."""
    if not any(plan["cell"].function == "latch" for plan in plans):
        return []
    return [
        "  lu_table_template (constraint_template) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        "  }",
        "  power_lut_template (passive_energy_template) {",
        "    variable_1 : input_transition_time;",
        "  }",
    ]


def row(values, scale):
    return ", ".join(number(value * scale) for value in values)


def constraint_lines(kind, result, constraint, indent):
    pad = " " * indent
    grid = {(entry[0], entry[1]): stated(entry) for entry in result["values"]}
    missing = [(data, clock) for data in constraint["constrained"] for clock in constraint["related"]
               if (data, clock) not in grid]
    if missing:
        raise CharacteriseError(f"{kind}: no entry at {len(missing)} slew pairs")
    rows = [f'{pad}    "{row([grid[(data, clock)] for clock in constraint["related"]], 1e9)}"'
            for data in constraint["constrained"]]
    return [f"{pad}{kind} (constraint_template) {{",
            f'{pad}  index_1 ("{row(constraint["constrained"], 1e9)}");',
            f'{pad}  index_2 ("{row(constraint["related"], 1e9)}");',
            f"{pad}  values ( \\",
            ", \\\n".join(rows) + " \\",
            f"{pad}  );",
            f"{pad}}}"]


def passive_lines(plan, pin, indent):
    """internal_power groups of an input pin, one for each standing level of Q."""
    cell, corner = plan["cell"], plan["corner"]
    vdd = CORNERS[corner].supply
    data, enable = cell.inputs
    slews = plan["slews"]
    pad = " " * indent
    figures = plan[f"passive_{pin}"]
    lines = []
    for level in (0, 1):
        points = figures[level * len(slews):(level + 1) * len(slews)]
        pairs = [energies(point, vdd, full(slew) + settle(0.0, cell)) for point, slew in zip(points, slews)]
        if pin == data:
            rise, fall = zip(*[(first, second) if level == 0 else (second, first) for first, second in pairs])
            when = condition({enable: 0}, held={cell.output: level})
        else:
            fall, rise = zip(*pairs)
            when = condition({data: level}, held={cell.output: level})
        lines += [f"{pad}internal_power () {{", f'{pad}  when : "{when}";']
        for edge, values in (("rise", rise), ("fall", fall)):
            lines += [f"{pad}  {edge}_power (passive_energy_template) {{",
                      f'{pad}    index_1 ("{row(slews, 1e9)}");',
                      f'{pad}    values ("{row(values, 1e12)}");',
                      f"{pad}  }}"]
        lines.append(f"{pad}}}")
    return lines


def pin_capacitance(table, vdd):
    rise = sorted(value["charge_rise"] for value in table.values.values())
    fall = sorted(value["charge_fall"] for value in table.values.values())
    return rise[len(rise) // 2] / vdd, fall[len(fall) // 2] / vdd


def cell_lines(plan, area):
    cell, corner = plan["cell"], plan["corner"]
    vdd = CORNERS[corner].supply
    data, enable = cell.inputs
    follow, clock = plan["tables"]
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};"]
    leakage = plan["leakage"]
    lines.append(f"    cell_leakage_power : {number(sum(value for _, value in leakage) / len(leakage) * 1e12)};")
    for when, value in leakage:
        lines += ["    leakage_power () {", f"      value : {number(value * 1e12)};", f'      when : "{when}";', "    }"]
    lines += ["    latch (IQ,IQN) {", f'      enable : "{enable}";', f'      data_in : "{data}";', "    }"]

    for pin, table in ((data, follow), (enable, clock)):
        rise, fall = pin_capacitance(table, vdd)
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == enable:
            lines.append("      clock : true;")
        lines.append(f"      max_transition : {number(max(table.slews) * 1e9)};")
        if pin == enable:
            lines.append(f"      min_pulse_width_high : {number(plan['pulse']['value'] * 1e9)};")
        lines += [f"      capacitance : {number((rise + fall) / 2 * 1e12)};",
                  f"      rise_capacitance : {number(rise * 1e12)};",
                  f"      fall_capacitance : {number(fall * 1e12)};"]
        if pin == data:
            for kind in ("setup", "hold"):
                lines += ["      timing () {", f'        related_pin : "{enable}";', f"        timing_type : {kind}_falling;"]
                for edge in ("rise", "fall"):
                    lines += constraint_lines(f"{edge}_constraint", plan[f"{kind}_{edge}"], plan["constraint"], 8)
                lines.append("      }")
        lines += passive_lines(plan, pin, 6)
        lines.append("    }")

    lines += [f"    pin ({cell.output}) {{", "      direction : output;", '      function : "IQ";',
              f"      max_capacitance : {number(max(plan['loads']) * 1e12)};"]
    for table, kind in ((follow, "combinational"), (clock, "rising_edge")):
        lines += ["      timing () {", f'        related_pin : "{table.pin}";']
        if kind == "combinational":
            lines.append("        timing_sense : positive_unate;")
        lines.append(f"        timing_type : {kind};")
        power = []
        for edge in ("rise", "fall"):
            lines += table_lines(f"cell_{edge}", table.slews, table.loads, table.grid(edge, "delay"), 1e9, 8)
            lines += table_lines(f"{edge}_transition", table.slews, table.loads, table.grid(edge, "slew"), 1e9, 8)
            power += table_lines(f"{edge}_power", table.slews, table.loads, table.grid(edge, "energy"), 1e12, 8)
        lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{table.pin}";', *power, "      }"]
    lines += ["    }", "  }"]
    return lines
