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
from .latch_hold import command, constraint_entries, greatest, latch_pins, least_load, load_index, wrapper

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

# largest time steps of a run: ngspice can stop with a time step too small where a step lands a
# rounding error short of a source's corner, and such a run is made once more with a shorter step,
# which moves every step
STEPS = (1e-12, 0.99e-12)
STUCK = "Timestep too small"


def agrees(first, second):
    return abs(first - second) <= AGREE * max(abs(first), abs(second))


def setup_entry(path, cell_name, entry, load):
    """Checks that the sidecar's setup is the Liberty's greatest entry, at its edge, slew pair and load."""
    found = sidecar_section(path, cell_name, "setup")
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


def fastest(entries, edge):
    """The entry of one D edge at the least D slew and the least CLK slew of its table."""
    mine = [entry for entry in entries if entry[0] == edge]
    if not mine:
        raise CheckError(f"no setup entry of the D {edge}")
    data_slew, clock_slew = min(entry[1] for entry in mine), min(entry[2] for entry in mine)
    found = [entry for entry in mine if entry[1] == data_slew and entry[2] == clock_slew]
    if len(found) != 1:
        raise CheckError(f"{len(found)} setup entries of the D {edge} at the least slews, not 1")
    return found[0]


def loads_to_limit(library, cell, output, related):
    """Every load of the output's cell_rise index related to a pin up to its max_capacitance, and that limit, in F."""
    pin = pin_group(cell, output)
    if "max_capacitance" not in pin:
        raise CheckError(f"{output} has no max_capacitance")
    limit = liberty_number(pin.get("max_capacitance"), f"{output} max_capacitance") * 1e-12
    if limit <= 0:
        raise CheckError(f"{output} max_capacitance is {limit:g} F")
    loads = load_index(library, cell, output, related)
    return sorted(load for load in loads if load < limit and not agrees(load, limit)) + [limit]


def simulated(folder, files, params):
    """The deck's figures at the first largest step of STEPS whose run does not stop with a time step too small."""
    for k, step in enumerate(STEPS):
        run = folder if k == 0 else folder.with_name(f"{folder.name}_step{k}")
        try:
            return simulate(DECK, run, dict(files, **{"params.spice": f"{params} maxstep={step:.9g}\n"}))
        except CheckError:
            log = run / "ngspice.log"
            if k == len(STEPS) - 1 or not log.is_file() or STUCK not in log.read_text():
                raise


def setup_run(corner, files, label, value, data_slew, clock_slew, load, rising):
    """(reference delay, delay or None, push-out or None, captured) of the deck at one setup, slew pair and load."""
    params = (f".param setup={value:.9g} dataslew={data_slew:.9g} clockslew={clock_slew:.9g} "
              f"load={load:.9g} rising={int(rising)}")
    found = simulated(corner.folder / f"latch_setup_{label}", files, params)
    return judged(found, rising, value, corner.vdd)


def bench_files(corner, cell_name, pins):
    data, enable, output = pins
    return {"corner.spice": f'.include "{corner.header}"\n',
            "cell.spice": wrapper(corner.netlist, cell_name, {data: "d", enable: "clk", output: "q"})}


def check(cell_name, environment, liberty=None):
    corner = corner_from(environment)
    path = Path(liberty or LIBRARIES[corner.name])
    library = read_library(path, corner.vdd, corner.temperature)
    cell = cell_group(library, cell_name)
    pins = latch_pins(cell)
    data, enable, output = pins
    entry = greatest(constraint_entries(library, cell, data, enable, "setup_falling"))
    load = least_load(library, cell, output, data)
    setup_entry(path.with_suffix(".json"), cell_name, entry, load)

    edge, data_slew, clock_slew, setup = entry
    rising = edge == "rise"
    short = short_of(setup)
    files = bench_files(corner, cell_name, pins)
    out = {"setup_ps": setup * 1e12, "short_ps": short * 1e12, "rising": int(rising), "data_slew_ps": data_slew * 1e12,
           "clock_slew_ps": clock_slew * 1e12, "load_ff": load * 1e15}
    taken = {}
    for label, value in (("stated", setup), ("short", short)):
        reference, delay, push_out, taken[label] = setup_run(corner, files, label, value, data_slew, clock_slew, load, rising)
        out[f"reference_{label}_ps"] = reference * 1e12
        out[f"crossed_{label}"] = int(delay is not None)
        if delay is not None:
            out[f"delay_{label}_ps"] = delay * 1e12
            out[f"push_out_{label}_pct"] = 100 * push_out
    out["setup_captures"] = int(taken["stated"])
    out["setup_fails_short"] = int(not taken["short"])
    return out


def check_loaded(cell_name, environment, liberty=None):
    """Each D edge at its stated setup at the fastest slew pair, with Q at every load up to its max_capacitance."""
    corner = corner_from(environment)
    library = read_library(liberty or LIBRARIES[corner.name], corner.vdd, corner.temperature)
    cell = cell_group(library, cell_name)
    pins = latch_pins(cell)
    data, enable, output = pins
    entries = constraint_entries(library, cell, data, enable, "setup_falling")
    loads = loads_to_limit(library, cell, output, data)
    files = bench_files(corner, cell_name, pins)

    out = {f"load_{k}_ff": load * 1e15 for k, load in enumerate(loads)}
    captures = 0
    for edge in EDGES:
        _, data_slew, clock_slew, setup = fastest(entries, edge)
        out[f"setup_{edge}_ps"] = setup * 1e12
        for k, load in enumerate(loads):
            _, delay, push_out, taken = setup_run(corner, files, f"loaded_{edge}_{k}", setup, data_slew, clock_slew, load,
                                                  edge == "rise")
            out[f"captured_{edge}_{k}"] = int(taken)
            if delay is not None:
                out[f"push_out_{edge}_{k}_pct"] = 100 * push_out
            captures += int(taken)
    out["setup_loaded_cases"] = len(EDGES) * len(loads)
    out["setup_loaded_captures"] = captures
    out["setup_loaded_holds"] = int(captures == out["setup_loaded_cases"])
    return out


def main(argv=None, environment=None):
    return command("setup", "second simulation of a latch's greatest Liberty setup", check, argv, environment,
                   loaded=check_loaded)


if __name__ == "__main__":
    sys.exit(main())
