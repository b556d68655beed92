import json
import sys
from pathlib import Path

from .crosscheck import (
    LIBRARIES,
    CheckError,
    cell_group,
    corner_from,
    read_library,
    sidecar_number,
    simulate,
    single,
)
from .latch_hold import command, constraint_entries, greatest, latch_pins, least_load, wrapper

DECK = "latch_setup.sp"
EDGES = ("rise", "fall")

# Q has taken the new level when it ends within this share of VDD of it
LEVEL = 0.1

# Q's 50% point may come this share later after D's than with D early
PUSH_OUT = 0.01

# the latch must miss the new level this far inside the stated setup: a share of it, or the floor where that is larger
SHORT_SHARE = 0.05
SHORT_FLOOR = 2e-12

# the Liberty prints six digits, so the sidecar agrees with it to this share
AGREE = 1e-5

# each D edge of the deck must lie this close to where it was asked for
PLACED = 0.05e-12


def agrees(first, second):
    return abs(first - second) <= AGREE * max(abs(first), abs(second))


def setup_entry(path, cell_name, entry, load):
    """Checks that the sidecar's setup is the Liberty's greatest entry, at its edge, slew pair and load."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"sidecar {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise CheckError(f"sidecar {path} does not parse: {err}") from None
    found = data.get(cell_name) if isinstance(data, dict) else None
    found = found.get("setup") if isinstance(found, dict) else None
    where = f"{path} {cell_name} setup"
    if not isinstance(found, dict):
        raise CheckError(f"{where} is missing")

    edge, data_slew, clock_slew, value = entry
    if found.get("edge") not in EDGES:
        raise CheckError(f"{where}: edge is {found.get('edge')!r}, not one of {', '.join(EDGES)}")
    if found["edge"] != edge:
        raise CheckError(f"{where}: edge is {found['edge']!r}, but the Liberty's greatest entry is the D {edge}")
    for key, liberty in (("value", value), ("data_slew", data_slew), ("clock_slew", clock_slew), ("load", load)):
        sidecar = sidecar_number(found, key, where, positive=key != "value")
        if not agrees(sidecar, liberty):
            raise CheckError(f"{where}: {key} is {sidecar:.6g}, the Liberty's {liberty:.6g}")


def short_of(setup):
    return setup - max(SHORT_SHARE * abs(setup), SHORT_FLOOR)


def at_new_level(volts, rising, vdd):
    return volts >= (1 - LEVEL) * vdd if rising else volts <= LEVEL * vdd


def judged(found, rising, setup, vdd):
    """(reference delay, delay or None, push-out or None, whether Q took the new level in time) of one run."""
    clock, early, data, late = (single(found, name) for name in ("t_clock", "t_early", "t_data", "t_late"))
    if abs(clock - data - setup) > PLACED:
        raise CheckError(f"the deck put D {(clock - data) * 1e12:.3f} ps before the CLK fall, not {setup * 1e12:.3f} ps")
    if early >= data:
        raise CheckError(f"the early D comes {(early - data) * 1e12:.3f} ps after the judged one")

    old = 0.0 if rising else vdd
    for name in ("q_start", "q_start_early"):
        level = single(found, name)
        if abs(level - old) > LEVEL * vdd:
            raise CheckError(f"{name} is {level:.3g} V, not at Q's old level {old:g} V")

    # the latch with D early must take the new level, or there is no reference
    crossed_early = single(found, "t_q_early")
    if crossed_early >= late or not at_new_level(single(found, "q_end_early"), rising, vdd):
        raise CheckError("Q does not take the new level with D early")
    reference = crossed_early - early
    if reference <= 0:
        raise CheckError(f"Q crosses {-reference * 1e12:.3f} ps before D with D early")

    crossed = single(found, "t_q")
    if crossed >= late:
        return reference, None, None, False
    delay = crossed - data
    push_out = delay / reference - 1
    return reference, delay, push_out, push_out <= PUSH_OUT and at_new_level(single(found, "q_end"), rising, vdd)


def check(cell_name, environment, liberty=None):
    corner = corner_from(environment)
    path = Path(liberty or LIBRARIES[corner.name])
    library = read_library(path, corner.vdd, corner.temperature)
    cell = cell_group(library, cell_name)
    data, enable, output = latch_pins(cell)
    entry = greatest(constraint_entries(library, cell, data, enable, "setup_falling"))
    load = least_load(library, cell, output, data)
    setup_entry(path.with_suffix(".json"), cell_name, entry, load)

    edge, data_slew, clock_slew, setup = entry
    rising = edge == "rise"
    short = short_of(setup)
    files = {"corner.spice": f'.include "{corner.header}"\n',
             "cell.spice": wrapper(corner.netlist, cell_name, {data: "d", enable: "clk", output: "q"})}
    out = {"setup_ps": setup * 1e12, "short_ps": short * 1e12, "rising": int(rising), "data_slew_ps": data_slew * 1e12,
           "clock_slew_ps": clock_slew * 1e12, "load_ff": load * 1e15}
    taken = {}
    for label, value in (("stated", setup), ("short", short)):
        files["params.spice"] = (f".param setup={value:.9g} dataslew={data_slew:.9g} clockslew={clock_slew:.9g} "
                                 f"load={load:.9g} rising={int(rising)}\n")
        found = simulate(DECK, corner.folder / f"latch_setup_{label}", files)
        reference, delay, push_out, taken[label] = judged(found, rising, value, corner.vdd)
        out[f"reference_{label}_ps"] = reference * 1e12
        out[f"crossed_{label}"] = int(delay is not None)
        if delay is not None:
            out[f"delay_{label}_ps"] = delay * 1e12
            out[f"push_out_{label}_pct"] = 100 * push_out
    out["setup_captures"] = int(taken["stated"])
    out["setup_fails_short"] = int(not taken["short"])
    return out


def main(argv=None, environment=None):
    return command("setup", "second simulation of a latch's greatest Liberty setup", check, argv, environment)


if __name__ == "__main__":
    sys.exit(main())
