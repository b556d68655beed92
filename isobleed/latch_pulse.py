import math
import sys
from pathlib import Path

from .crosscheck import (
    LIBRARIES,
    CheckError,
    cell_group,
    corner_from,
    liberty_number,
    pin_group,
    read_library,
    sidecar_number,
    sidecar_section,
    simulate,
    single,
)
from .latch_hold import command, latch_pins, wrapper

DECK = "latch_pulse.sp"
EDGES = ("rise", "fall")

# Q has taken the new level when it stays within this share of VDD of it
LEVEL = 0.1

# the latch must fail a pulse this much shorter than the stated one: a share of it, or the floor where that is larger
SHORT_SHARE = 0.05
SHORT_FLOOR = 2e-12

# the Liberty prints six digits, so the sidecar agrees with it to this share
AGREE = 1e-5

# the deck's CLK pulse must be this close to the width asked for, 50% to 50%
PLACED = 0.05e-12


def liberty_value(group, key, where):
    """A positive number of a pin group, in the Liberty's units."""
    text = group.get(key)
    if text is None:
        raise CheckError(f"{where} has no {key}")
    value = liberty_number(text, f"{where} {key}")
    if value <= 0:
        raise CheckError(f"{where} {key} is {value:g}")
    return value


def stated(cell, enable, output):
    """(min_pulse_width_high, max_transition) of the enable pin in s, and max_capacitance of the output in F."""
    clock, out = pin_group(cell, enable), pin_group(cell, output)
    return (liberty_value(clock, "min_pulse_width_high", enable) * 1e-9,
            liberty_value(clock, "max_transition", enable) * 1e-9,
            liberty_value(out, "max_capacitance", output) * 1e-12)


def wider(widths):
    """The (edge, width) of the widest pulse; a tie keeps the first."""
    if not widths:
        raise CheckError("no pulse widths to choose from")
    chosen = None
    for edge, width in widths:
        if not math.isfinite(width):
            raise CheckError(f"the {edge} pulse is {width}")
        if chosen is None or width > chosen[1]:
            chosen = (edge, width)
    return chosen


def agrees(first, second):
    return abs(first - second) <= AGREE * max(abs(first), abs(second))


def pulse_entry(path, cell_name, width, clock_slew, load):
    """The sidecar's binding edge of the pulse, checked against the Liberty's width, CLK slew and load."""
    entry = sidecar_section(path, cell_name, "pulse")
    where = f"{path} {cell_name} pulse"
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is missing")

    numbers = {key: sidecar_number(entry, key, where, positive=True)
               for key in ("value", "clock_slew", "load", *EDGES)}
    edge, widest = wider([(edge, numbers[edge]) for edge in EDGES])
    if entry.get("edge") != edge:
        raise CheckError(f"{where}: edge is {entry.get('edge')!r}, but the {edge} pulse is the wider")
    for key, sidecar, liberty in (("value", numbers["value"], width), ("wider pulse", widest, width),
                                  ("clock_slew", numbers["clock_slew"], clock_slew), ("load", numbers["load"], load)):
        if not agrees(sidecar, liberty):
            raise CheckError(f"{where}: {key} is {sidecar:.6g}, the Liberty's {liberty:.6g}")
    return edge, numbers["rise"], numbers["fall"]


def short_of(width):
    return width - max(SHORT_SHARE * width, SHORT_FLOOR)


def judged(found, width, vdd):
    """{edge: the least share of the way to the new level that Q holds once settled} of one run."""
    opened, shut = single(found, "t_open"), single(found, "t_shut")
    if abs(shut - opened - width) > PLACED:
        raise CheckError(f"the deck's CLK pulse is {(shut - opened) * 1e12:.3f} ps wide, not {width * 1e12:.3f} ps")
    shares = {}
    for edge in EDGES:
        before, worst = single(found, f"{edge}_before"), single(found, f"{edge}_worst")
        rising = edge == "rise"
        old = 0.0 if rising else vdd
        if abs(before - old) > LEVEL * vdd:
            raise CheckError(f"Q of the {edge} latch is at {before:.3g} V before the pulse, not at {old:g} V")
        shares[edge] = worst / vdd if rising else 1 - worst / vdd
    return shares


def taken(share):
    return share >= 1 - LEVEL


def check(cell_name, environment, liberty=None):
    corner = corner_from(environment)
    path = Path(liberty or LIBRARIES[corner.name])
    library = read_library(path, corner.vdd, corner.temperature)
    cell = cell_group(library, cell_name)
    data, enable, output = latch_pins(cell)
    width, clock_slew, load = stated(cell, enable, output)
    edge, rise, fall = pulse_entry(path.with_suffix(".json"), cell_name, width, clock_slew, load)
    short = short_of(width)

    files = {"corner.spice": f'.include "{corner.header}"\n',
             "cell.spice": wrapper(corner.netlist, cell_name, {data: "d", enable: "clk", output: "q"})}
    out = {"width_ps": width * 1e12, "short_ps": short * 1e12, "clock_slew_ps": clock_slew * 1e12,
           "load_ff": load * 1e15, "sidecar_rise_ps": rise * 1e12, "sidecar_fall_ps": fall * 1e12,
           "wider_is_rise": int(edge == "rise")}
    shares = {}
    for label, value in (("stated", width), ("short", short)):
        files["params.spice"] = f".param width={value:.9g} clockslew={clock_slew:.9g} load={load:.9g}\n"
        found = simulate(DECK, corner.folder / f"latch_pulse_{label}", files)
        shares[label] = judged(found, value, corner.vdd)
        out[f"clock_peak_{label}_pct"] = 100 * single(found, "clock_peak") / corner.vdd
        for moved in EDGES:
            out[f"q_{moved}_{label}_pct"] = 100 * shares[label][moved]
    out["pulse_passes"] = int(all(taken(share) for share in shares["stated"].values()))
    out["pulse_fails_short"] = int(not taken(shares["short"][edge]))
    return out


def main(argv=None, environment=None):
    return command("pulse", "second simulation of a latch's min_pulse_width_high", check, argv, environment)


if __name__ == "__main__":
    sys.exit(main())
