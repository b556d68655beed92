import argparse
import json
import sys
from pathlib import Path

from . import ROOT
from .characterise import LIBRARY_CORNERS, CharacteriseError
from .ngspice import CORNERS, SimulationError, corner_text
from .session import Session
from .verilog import VerilogError, interpolate, read_library

SLEW = 50e-12
LOAD = 5e-15
RAMP = SLEW / 0.6
EXTRACTED = ROOT / "build" / "extracted"
OR8 = ("isb_dor8_fl_1", "isb_dor8_ss_1")
STATIC = ("sg13g2_nor4_1", "sg13g2_nand2_1")
COMPARE = "isb_dcmp4_ss_1"
STATIC_COMPARE = ("sg13g2_xor2_1", "sg13g2_or4_1")
LATCHES = {"isb_dlat_1": "xdut d clk q vdd vss isb_dlat_1\n",
           "sg13g2_dlhq_1": "xdut q d clk vdd vss sg13g2_dlhq_1\n"}

# the kit's static OR8: two NOR4 into a NAND2
STATIC_TOP = """xfirst a0 a1 a2 a3 low vdd vss sg13g2_nor4_1_ordered
xsecond a4 a5 a6 a7 high vdd vss sg13g2_nor4_1_ordered
xlast low high z vdd vss sg13g2_nand2_1_ordered
.subckt sg13g2_nor4_1_ordered a b c d y vdd vss
x1 y a b c d vdd vss sg13g2_nor4_1
.ends
.subckt sg13g2_nand2_1_ordered a b y vdd vss
x1 y a b vdd vss sg13g2_nand2_1
.ends
"""

DOMINO_TOP = "xdut a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss {cell}\n"

# the kit's 4-bit compare: an XOR2 a bit into an OR4
STATIC_COMPARE_TOP = """xbit0 d0 a0 b0 vdd vss sg13g2_xor2_1
xbit1 d1 a1 b1 vdd vss sg13g2_xor2_1
xbit2 d2 a2 b2 vdd vss sg13g2_xor2_1
xbit3 d3 a3 b3 vdd vss sg13g2_xor2_1
xany z d0 d1 d2 d3 vdd vss sg13g2_or4_1
"""

COMPARE_TOP = "xdut a0 a1 a2 a3 b0 b1 b2 b3 clk z vdd vss isb_dcmp4_ss_1\n"


class DelayError(Exception):
    pass


def pwl(*pairs):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in pairs) + ")"


def deck(corner, includes, top, sources, output="z"):
    vdd = CORNERS[corner].supply
    lines = [f"* delays at {corner}, 50 ps and 5 fF", corner_text(corner).rstrip()]
    lines += [f'.include "{path}"' for path in includes]
    lines.append(top)
    lines += [f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cload {output} 0 5f"]
    lines += [f"v{net} {net} 0 {text}" for net, text in sources.items()]
    lines += [".option method=gear reltol=1e-4 trtol=0.1", ".end", ""]
    return "\n".join(lines)


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        raise DelayError(f"{path} is missing; run make extract and make kitref first")
    return path.resolve()


def crossings(session, vdd, stop, pairs, output="z"):
    """Delays between 50% crossings: (name, input, its edge, output edge, after)."""
    measures = []
    for name, node, edge, out_edge, after in pairs:
        measures += [
            f"meas tran in_{name} when v({node})={vdd / 2:.6g} td={after:.6g} {edge}=1",
            f"meas tran out_{name} when v({output})={vdd / 2:.6g} td={after:.6g} {out_edge}=1",
        ]
    figures = session.point({}, f"tran 1p {stop:.6g} 0 5p", measures)
    return {name: figures[f"out_{name}"] - figures[f"in_{name}"] for name, *_ in pairs}


def static_or8(corner, folder):
    """Rise and fall of the static OR8 from each input of the first NOR4."""
    vdd = CORNERS[corner].supply
    results = {}
    includes = [netlist(name) for name in STATIC]
    for pin in ("a0", "a1", "a2", "a3"):
        sources = {f"a{i}": "0" for i in range(8)}
        results[pin] = rise_and_fall(corner, Path(folder) / f"static-{corner}-{pin}", includes, STATIC_TOP, sources,
                                     pin)
    return results


def rise_and_fall(corner, folder, includes, top, sources, pin, output="z"):
    """The pin rises at 0.2 ns and falls at 2.2 ns: the delay of each output edge."""
    vdd = CORNERS[corner].supply
    sources = dict(sources)
    sources[pin] = pwl((0.2e-9, 0), (0.2e-9 + RAMP, vdd), (2.2e-9, vdd), (2.2e-9 + RAMP, 0))
    with Session(folder, deck(corner, includes, top, sources, output)) as session:
        return crossings(session, vdd, 4.5e-9, [("rise", pin, "rise", "rise", 0.0), ("fall", pin, "fall", "fall", 2.0e-9)],
                         output)


def domino(cell, corner, folder, leg, precharge):
    """A0 to Z rise with CLK high, CLK to Z fall from the Liberty's precharge state, and
    CLK to Z rise with the slowest leg held on."""
    vdd = CORNERS[corner].supply
    includes = [netlist(cell)]
    top = DOMINO_TOP.format(cell=cell)

    def run(label, sources, stop, pairs):
        with Session(Path(folder) / f"{cell}-{corner}-{label}", deck(corner, includes, top, sources)) as session:
            return crossings(session, vdd, stop, pairs)

    low = {f"a{i}": "0" for i in range(8)}
    sources = dict(low, clk=pwl((0.1e-9, 0), (0.1e-9 + RAMP, vdd)))
    sources["a0"] = pwl((0.6e-9, 0), (0.6e-9 + RAMP, vdd))
    found = run("data", sources, 2.0e-9, [("data_rise", "a0", "rise", "rise", 0.5e-9)])

    # the footless cell's legs must be low again before CLK falls
    sources = dict(low, clk=pwl((0.1e-9, 0), (0.1e-9 + RAMP, vdd), (2.0e-9, vdd), (2.0e-9 + RAMP, 0)))
    if cell.endswith("_fl_1"):
        sources["a0"] = pwl((0.3e-9, 0), (0.3e-9 + RAMP, vdd), (1.5e-9, vdd), (1.5e-9 + RAMP, 0))
    else:
        sources.update({name.lower(): str(vdd) for name in precharge})
    found.update(run("precharge", sources, 3.5e-9, [("clock_fall", "clk", "fall", "fall", 1.9e-9)]))

    if cell.endswith("_ss_1"):
        sources = dict(low, clk=pwl((0.4e-9, 0), (0.4e-9 + RAMP, vdd)))
        sources[leg.lower()] = str(vdd)
        found.update(run("evaluate", sources, 2.0e-9, [("clock_rise", "clk", "rise", "rise", 0.3e-9)]))
    return found


def static_compare(corner, folder):
    """Rise and fall of the kit's 4-bit compare from A0, with B0 low and the other bits matched."""
    includes = [netlist(name) for name in STATIC_COMPARE]
    sources = {f"{side}{bit}": "0" for side in "ab" for bit in range(4)}
    return rise_and_fall(corner, Path(folder) / f"static-compare-{corner}", includes, STATIC_COMPARE_TOP, sources, "a0")


def compare(corner, folder, leg_state, precharge_levels):
    """CLK to Z rise with the slowest single leg on, and CLK to Z fall from the precharge state."""
    vdd = CORNERS[corner].supply
    includes = [netlist(COMPARE)]
    found = {}
    for label, levels, clock, stop, pair in (
            ("evaluate", leg_state, pwl((0.4e-9, 0), (0.4e-9 + RAMP, vdd)), 2.5e-9,
             ("clock_rise", "clk", "rise", "rise", 0.3e-9)),
            ("precharge", precharge_levels,
             pwl((0.1e-9, 0), (0.1e-9 + RAMP, vdd), (2.5e-9, vdd), (2.5e-9 + RAMP, 0)), 4.0e-9,
             ("clock_fall", "clk", "fall", "fall", 2.4e-9))):
        sources = {name.lower(): str(vdd * level) for name, level in levels.items()}
        sources["clk"] = clock
        with Session(Path(folder) / f"{COMPARE}-{corner}-{label}", deck(corner, includes, COMPARE_TOP, sources)) as session:
            found.update(crossings(session, vdd, stop, [pair]))
    return found


def latch(cell, corner, folder):
    """D to Q rise and fall with the latch open."""
    sources = {"clk": str(CORNERS[corner].supply)}
    return rise_and_fall(corner, Path(folder) / f"{cell}-{corner}", [netlist(cell)], LATCHES[cell], sources, "d", "q")


def low_pulse(cell, corner, folder, legs, setup):
    """The least CLK low pulse at 50 ps and 5 fF, by the characteriser's definition."""
    from . import characterise as ch

    vdd = CORNERS[corner].supply
    record = ch.domino_cell(cell, netlist(cell))
    make = lambda width: ch.pulse_point(record, corner, legs, width, SLEW, LOAD, setup)
    with Session(Path(folder) / f"{cell}-{corner}-pulse", ch.deck(record, corner, make(1e-9))) as session:

        def holds(width):
            point = make(width)
            figures = session.point(ch.parameters(point), ch.analysis(point), point.measures)
            return figures["dyn_end"] >= ch.DYN_HELD * vdd and figures["z_end"] <= ch.LEVEL_LOW * vdd

        return ch.bisect(holds, 1e-9, 1e-12)


def liberty_delays(cell, corner):
    path = ROOT / "build" / "lib" / f"isobleed_{LIBRARY_CORNERS[corner]}.lib"
    library = read_library(path)
    found = {}
    cells = {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}
    if cell not in cells:
        raise DelayError(f"{cell} is not in {path}")
    for pin in cells[cell].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing["timing_type"]).strip('"')
            name = {("A0", "combinational"): ("data_rise", "cell_rise"),
                    ("CLK", "falling_edge"): ("clock_fall", "cell_fall"),
                    ("CLK", "rising_edge"): ("clock_rise", "cell_rise")}.get((related, kind))
            if not name:
                continue
            table = timing.get_groups(name[1])[0]
            index_1 = [float(x) for x in table.get_array("index_1").flatten()]
            index_2 = [float(x) for x in table.get_array("index_2").flatten()]
            values = table.get_array("values").tolist()
            # of arcs split by when, the slowest
            value = interpolate(index_1, index_2, values, SLEW * 1e9, LOAD * 1e12) * 1e-9
            found[name[0]] = max(value, found.get(name[0], value))
    return found


def sidecar_entry(cell, corner, keys, kind):
    """The named entries of a cell in the sidecar, each of the given type."""
    path = ROOT / "build" / "lib" / f"isobleed_{LIBRARY_CORNERS[corner]}.json"
    try:
        entry = json.loads(path.read_text())[cell]
        found = [entry[key] for key in keys]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise DelayError(f"{path}: no states of {cell} ({err})") from None
    if not all(isinstance(value, wanted) for value, wanted in zip(found, kind)):
        raise DelayError(f"{path}: garbled states of {cell}")
    return tuple(found)


def states(cell, corner):
    """The slowest leg and the legs held high in precharge, as the characteriser chose them."""
    return sidecar_entry(cell, corner, ("slowest_leg", "precharge_state"), (str, list))


def compare_states(corner):
    """The compare cell's slowest single-leg state and precharge levels."""
    return sidecar_entry(COMPARE, corner, ("leg_state", "precharge_levels"), (dict, dict))


def setup_of(cell, corner):
    path = ROOT / "build" / "lib" / f"isobleed_{LIBRARY_CORNERS[corner]}.json"
    entry = json.loads(path.read_text())[cell]
    return entry["setup"]["value"] if "setup" in entry else 0.0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isobleed.delays")
    parser.add_argument("--corner", action="append", choices=sorted(LIBRARY_CORNERS))
    parser.add_argument("--work", default="build/delays")
    parser.add_argument("--compare", action="store_true", help="the compare partition beside the kit's XOR2 and OR4")
    parser.add_argument("--latch", action="append", default=[], choices=sorted(LATCHES))
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss"]
    try:
        for corner in corners:
            static = static_or8(corner, args.work)
            print(f"{corner}: static OR8, 50 ps input slew, 5 fF")
            for pin, found in static.items():
                print(f"  {pin.upper()}: rise {found['rise'] * 1e12:.1f} ps, fall {found['fall'] * 1e12:.1f} ps")
            for cell in OR8:
                listed = liberty_delays(cell, corner)
                leg, precharge = states(cell, corner)
                simulated = domino(cell, corner, args.work, leg, precharge)
                print(f"{corner}: {cell}")
                for name, value in simulated.items():
                    table = listed.get(name)
                    if table is None:
                        raise DelayError(f"{cell} has no {name} arc in the Liberty file")
                    print(f"  {name}: bench {value * 1e12:.1f} ps, Liberty {table * 1e12:.1f} ps")
                held = [leg] if cell.endswith("_fl_1") else precharge
                pulse = low_pulse(cell, corner, args.work, held, setup_of(cell, corner))
                print(f"  least CLK low pulse: {pulse * 1e12:.1f} ps")
            if args.compare:
                found = static_compare(corner, args.work)
                print(f"{corner}: kit 4-bit compare (XOR2 into OR4) from A0: rise {found['rise'] * 1e12:.1f} ps, "
                      f"fall {found['fall'] * 1e12:.1f} ps")
                listed = liberty_delays(COMPARE, corner)
                simulated = compare(corner, args.work, *compare_states(corner))
                print(f"{corner}: {COMPARE}")
                for name, value in simulated.items():
                    print(f"  {name}: bench {value * 1e12:.1f} ps, Liberty {listed[name] * 1e12:.1f} ps")
            for cell in args.latch:
                found = latch(cell, corner, args.work)
                print(f"{corner}: {cell} D to Q: rise {found['rise'] * 1e12:.1f} ps, fall {found['fall'] * 1e12:.1f} ps")
    except (DelayError, SimulationError, VerilogError, CharacteriseError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
