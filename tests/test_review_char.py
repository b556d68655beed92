import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from isobleed import ROOT
from isobleed import characterise as ch
from isobleed.ngspice import CORNERS, SimulationError
from isobleed.session import Session
from isobleed.verilog import interpolate

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARIES = {"tt": ROOT / "lib" / "isobleed_typ_1p20V_25C.lib", "ss": ROOT / "lib" / "isobleed_slow_1p08V_125C.lib"}
SIDECARS = {"tt": ROOT / "build" / "lib" / "isobleed_typ_1p20V_25C.json",
            "ss": ROOT / "build" / "lib" / "isobleed_slow_1p08V_125C.json"}
LEGS = [f"A{index}" for index in range(8)]


# helpers

def need(path, hint):
    # a missing input is an error, never an expected failure
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing; {hint}")
    return Path(path).resolve()


def domino(name):
    return ch.domino_cell(name, need(EXTRACTED / f"{name}.spice", "run make extract"))


def sidecar(corner):
    return json.loads(need(SIDECARS[corner], "run make lib").read_text())


def expected(reason):
    # only an assertion counts as the expected failure
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)


def figures(folder, cell, corner, point, accurate=False):
    options = ch.ACCURATE if accurate else None
    with Session(folder, ch.deck(cell, corner, point, options=options)) as session:
        return session.point(ch.parameters(point), ch.analysis(point, accurate=accurate), point.measures)


def cell_group(corner, name):
    return select_cell(parse_liberty(LIBRARIES[corner].read_text()), name)


def scalar_attribute(group, key):
    return float(str(group[key]).strip('"'))


def stated_pulse(corner, name):
    clock = select_pin(cell_group(corner, name), "CLK")
    return scalar_attribute(clock, "min_pulse_width_low") * 1e-9, scalar_attribute(clock, "max_transition") * 1e-9


def stated_setup(corner, name):
    pin = select_pin(cell_group(corner, name), "A0")
    timing = [group for group in pin.get_groups("timing") if str(group["timing_type"]) == "setup_rising"][0]
    return float(timing.get_groups("fall_constraint")[0].get_array("values").flatten()[0]) * 1e-9


def table(corner, name, related, timing_type, kind):
    output = select_pin(cell_group(corner, name), "Z")
    for timing in output.get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == related and str(timing["timing_type"]) == timing_type:
            group = timing.get_groups(kind)[0]
            return ([float(x) for x in group.get_array("index_1").flatten()],
                    [float(x) for x in group.get_array("index_2").flatten()],
                    [[float(x) for x in line] for line in group.get_array("values")])
    raise LookupError(f"{name} has no {kind} of {related} {timing_type}")


def sta(script):
    executable = shutil.which("sta")
    if not executable:
        raise RuntimeError("OpenSTA (sta) is not on the PATH")
    environment = dict(os.environ, LIB=str(LIBRARIES["tt"]), CASES=str(CASES))
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(CASES / script)],
                            capture_output=True, text=True, env=environment, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(result.stdout + result.stderr)
    return result.stdout + result.stderr


def iverilog(bench, model, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not on the PATH")
    binary = folder / "bench.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(CASES / bench), str(ROOT / "verilog" / model)],
                   check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=60)
    return dict(re.findall(r"^(\w+) Z=(\S+)$", result.stdout, re.MULTILINE))


def precharged(found, vdd):
    return found["dyn_end"] >= ch.DYN_HELD * vdd and found["z_end"] <= ch.LEVEL_LOW * vdd


def within(table_value, simulated):
    return abs(table_value - simulated) <= max(0.05 * abs(simulated), 2e-12)


# low pulse

def test_low_pulse_holds_with_every_leg_held(tmp_path):
    corner, name = "ss", "isb_dor8_ss_1"
    cell, vdd = domino(name), CORNERS[corner].supply
    width, slew = stated_pulse(corner, name)
    point = ch.pulse_point(cell, corner, ["A0"], width, slew, 0.3e-12, stated_setup(corner, name))
    for leg in LEGS:
        point.sources[leg] = list(point.sources["A0"])
    found = figures(tmp_path, cell, corner, point, accurate=True)
    assert found["z_high"] >= (1 - ch.LEVEL_LOW) * vdd
    assert precharged(found, vdd), f"DYN {found['dyn_end']:.4f} V, Z {found['z_end']:.4f} V at the CLK rise"


@expected("the footless pulse is found with the leg off 0.2 ns before the CLK ramp "
          "starts; a leg that falls at the CLK fall's 50% point needs 2.683 ns at tt against 2.611 ns")
def test_footless_pulse_holds_with_the_leg_falling_at_the_clock_fall(tmp_path):
    corner, name = "tt", "isb_dor8_fl_1"
    cell, vdd = domino(name), CORNERS[corner].supply
    width, slew = stated_pulse(corner, name)
    (leg,) = sidecar(corner)[name]["pulse"]["legs"]
    point = ch.pulse_point(cell, corner, [leg], width, slew, 0.3e-12, 0.0)
    fast = ch.full(ch.FAST)
    middle = point.sources["CLK"][2][0] + ch.full(slew) / 2
    on = point.sources[leg]
    point.sources[leg] = [on[0], on[1], (middle - fast / 2, vdd), (middle + fast / 2, 0)]
    found = figures(tmp_path, cell, corner, point, accurate=True)
    assert precharged(found, vdd), f"DYN {found['dyn_end']:.4f} V, Z {found['z_end']:.4f} V at the CLK rise"


# timing analysis

def test_precharge_arc_is_timed_by_opensta():
    output = sta("review_char_precharge.tcl")
    edges = output.split("== shortest path")[0]
    assert "Disabled" not in edges, edges
    assert "No paths found" not in output and "final_stage/Z" in output, output


@expected("with A0 and A1 tied high by case analysis, OpenSTA keeps the arc for several legs "
          "but reports the CLK to Z fall arc as disabled by constant, although CLK low still clears Z")
def test_clock_rise_arc_stays_with_two_legs_on():
    output = sta("review_char_when.tcl")
    edges = output.split("== paths")[0]
    rising = edges.split("Reg Clk to Q")[1] if "Reg Clk to Q" in edges else ""
    assert rising and "Disabled" not in rising, edges
    assert "No paths found" not in output.split("== paths")[1], output


def test_data_pin_slew_past_the_tables_is_flagged():
    output = sta("review_char_slew.tcl")
    assert re.search(r"final_stage/A0\s.*VIOLATED", output), output


# leakage

@pytest.mark.parametrize("name", ["isb_dor8_fl_1", "isb_dor8_ss_1"])
def test_leakage_covers_the_evaluated_hold_state(tmp_path, name):
    corner, cell = "tt", domino(name)
    low = {leg: 0 for leg in cell.legs}
    state = (ch.condition({"CLK": 1, **low}, held={cell.output: 1}), {"CLK": 1, **low}, {"dyn": 0, cell.output: 1})
    (power,), _ = ch.leakage((cell, corner, tmp_path, [state]))
    listed = {str(group["when"]).strip('"').replace(" ", ""): scalar_attribute(group, "value") * 1e-12
              for group in cell_group(corner, name).get_groups("leakage_power")}
    assert state[0] in listed, f"{state[0]}: {power * 1e12:.1f} pW at DC, listed states {listed}"
    assert listed[state[0]] / 1.35 <= power <= listed[state[0]] * 1.35


# models

def test_footless_model_flags_a_leg_on_while_clk_is_low(tmp_path):
    found = iverilog("review_char_fl_rule.v", "isb_dor8_fl_1.v", tmp_path)
    assert found["low_with_leg_on"] != "0", found


@expected("iverilog ignores $setup ('Timing checks are not supported'), so eight "
          "inputs falling 20 ps before CLK rises, inside a 194.6 ps setup, give a clean Z of 0")
def test_model_flags_a_fall_inside_the_setup(tmp_path):
    found = iverilog("review_char_late_fall.v", "isb_dor8_ss_1.v", tmp_path)
    assert found["after_late_fall"] != "0", found


# sessions

def test_session_refuses_an_aborted_transient(tmp_path):
    corner, cell = "tt", domino("isb_dor8_ss_1")
    setup = stated_setup(corner, cell.name)
    point = ch.setup_point(cell, corner, cell.legs, setup, 2.5074e-9, 2.5074e-9, 1e-15)
    point.measures = point.measures[:1]
    # the case aborted with the CLK 50% point at START + 0.2 ns + both full ramps, where the setup
    # point used to put it; the point now starts its ramps sooner, so the times are moved back
    ramp = ch.full(2.5074e-9)
    delay = ch.START + 0.2e-9 + 2 * ramp - point.sources["CLK"][1][0]
    point.sources = {net: [(time + delay, level) for time, level in breakpoints]
                     for net, breakpoints in point.sources.items()}
    point.stop += delay
    try:
        found = figures(tmp_path, cell, corner, point, accurate=True)
    except SimulationError:
        return
    if "aborted" not in (tmp_path / "session.log").read_text():
        raise RuntimeError("this ngspice did not abort the case, so it shows nothing")
    raise AssertionError(f"the aborted run gave {found}")


def test_settle_window_covers_nor4_at_ss(tmp_path):
    corner, name = "ss", "sg13g2_nor4_1"
    kit = ch.kit_library([corner], [name])
    netlist = need(EXTRACTED / f"{name}.spice", f"run signoff extract signoff/kitref.toml {name}")
    cell = ch.kit_cell(name, netlist, kit)
    side = ch.sensitising(cell, "A")[0][0]
    point = ch.through(cell, corner, "A", side, 18.6e-12, 0.18e-12)
    try:
        found = figures(tmp_path, cell, corner, point)
    except SimulationError as err:
        raise AssertionError(f"the point does not finish inside its window: {err}") from None
    assert found["level_b"] > (1 - ch.LEVEL_LOW) * CORNERS[corner].supply


# tables between index points

@expected("on the kit's seven-point index the bend rule adds no point to "
          "sg13g2_nand2_1, yet midway in the first load interval A to Y rise reads 279.8 ps against "
          "321.5 ps in ngspice (13%), past the 5% that kind models must meet between points")
def test_kit_index_holds_between_points_for_nand2(tmp_path):
    corner, name, pin = "tt", "sg13g2_nand2_1", "A"
    kit = ch.kit_library([corner], [name])
    netlist = need(EXTRACTED / f"{name}.spice", f"run signoff extract signoff/kitref.toml {name}")
    cell = ch.kit_cell(name, netlist, kit)
    side = ch.sensitising(cell, pin)[0][0]
    slews, loads = (1.263e-9, 2.5074e-9), (1e-15, 23.4e-15)
    corners = [(slew, load) for slew in slews for load in loads]
    middle = (sum(slews) / 2, sum(loads) / 2)
    points = [ch.through(cell, corner, pin, side, slew, load) for slew, load in [*corners, middle]]
    delays = []
    with Session(tmp_path, ch.deck(cell, corner, points[0])) as session:
        for point in points:
            found = session.point(ch.parameters(point), ch.analysis(point), point.measures)
            label = "a" if found["t_high_a"] > found["t_low_a"] else "b"
            delays.append(found[f"t_mid_{label}"] - found[f"t_in_{label}"])
    grid = [[delays[0], delays[1]], [delays[2], delays[3]]]
    between = interpolate(list(slews), list(loads), grid, *middle)
    assert within(between, delays[4]), f"table {between * 1e12:.1f} ps, ngspice {delays[4] * 1e12:.1f} ps"


def test_clock_fall_table_holds_at_a_skipped_index_point(tmp_path):
    corner, name = "ss", "isb_dor8_fl_1"
    cell = domino(name)
    leg = sidecar(corner)[name]["slowest_leg"]
    slew, load = 0.6408e-9, 12.2e-15
    index_1, index_2, values = table(corner, name, "CLK", "falling_edge", "cell_fall")
    point = ch.clock_fall(cell, corner, {pin: int(pin == leg) for pin in cell.legs}, slew, load)
    found = figures(tmp_path, cell, corner, point)
    simulated = found["t_mid"] - found["t_in"]
    between = interpolate(index_1, index_2, values, slew * 1e9, load * 1e12) * 1e-9
    assert within(between, simulated), f"table {between * 1e12:.1f} ps, ngspice {simulated * 1e12:.1f} ps"


# second simulations

HEADER = """* ss
.lib {models}/cornerMOSlv.lib mos_ss
.lib {models}/cornerMOShv.lib mos_ss
.lib {models}/cornerRES.lib res_wcs
.lib {models}/cornerCAP.lib cap_wcs
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_ss
.include {models}/sg13g2_bondpad.lib
.option seed=1
.temp 125
.param vdd=1.08
"""


@expected("the energy_rise rows accept 0.35 to 0.85 at the table's 1 fF point, where "
          "one C VDD^2 of the load is 1.17 fJ on 5.95 fJ, so a library that keeps or doubles the load's "
          "share still passes while its 300 fF entries are off by 350 fJ")
@pytest.mark.parametrize("sign", [+1, -1])
def test_energy_rise_row_sees_a_load_term_error(tmp_path, sign):
    name, vdd = "isb_dor8_fl_1", 1.08
    netlist = need(EXTRACTED / f"{name}.spice", "run make extract")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(HEADER.format(models=models))

    text = LIBRARIES["ss"].read_text()
    start = text.index(f"cell ({name})")
    block = text.index('related_pin : "A0";\n        rise_power', start)
    first = re.compile(r'values \( \\\n\s*"([-\d.e]+)').search(text, block)
    shifted = float(first.group(1)) + sign * 1e-3 * vdd * vdd
    wrong = tmp_path / "wrong.lib"
    wrong.write_text(text[:first.start(1)] + f"{shifted:.6g}" + text[first.end(1):])

    environment = dict(os.environ, SIGNOFF_CORNER="ss", SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP="125",
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist))
    result = subprocess.run([sys.executable, "-m", "isobleed.crosscheck", "energy", name, "--liberty", str(wrong)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(result.stdout + result.stderr)
    ratio = float(re.search(r"^rise_ratio = (\S+)$", result.stdout, re.MULTILINE).group(1))
    assert not 0.35 <= ratio <= 0.85, f"rise_ratio {ratio:.3f} with the load term moved by {sign} C VDD^2"
