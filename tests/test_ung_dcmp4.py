import re
import shutil

import pytest

from isobleed import ROOT, ngspice
from isobleed.benches import with_parameters
from isobleed.ngspice import SimulationError

NETLIST = ROOT / "build" / "extracted" / "isb_dcmp4_ss_1.spice"
DECKS = {state: ROOT / "benches" / f"ung_dcmp4_{state}.sp" for state in (0, 1)}
PULSE = ROOT / "benches" / "checks" / "ung_pulse_dcmp4.sp"
NOTE = ROOT / "doc" / "noise.rst"
STATES = {0: "A = B = 0", 1: "A = B = 1"}
SUPPLY = {"tt": 1.2, "ss": 1.08}
FIGURES = ["dyn0", "z0", "ung_a", "ung_b", "ung", "dyn_both_least", "precharged"]
COARSE = [(".dc va 0 {vdd} 1m", ".dc va 0 {vdd} 10m"), ("$&supply 1m", "$&supply 10m")]


def netlist(folder):
    # a missing netlist is an error, never a pass
    if not NETLIST.is_file():
        raise FileNotFoundError(f"{NETLIST} is missing; run make extract")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(NETLIST, folder / NETLIST.name)


def sweep(folder, state, corner, changes=(), figures=FIGURES):
    # the deck as signoff runs it, with the models and the extracted cell after the title line
    text = DECKS[state].read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    netlist(folder)
    deck = folder / DECKS[state].name
    deck.write_text(f"{title}\n{ngspice.corner_text(corner)}.include {NETLIST.name}\n{body}")
    return ngspice.run(deck, figures=figures, folder=folder)


def tables(text):
    # rows of every list-table, each a list of its cells
    found = []
    for block in text.split(".. list-table::")[1:]:
        rows = []
        for line in block.splitlines()[1:]:
            if line and not line.startswith(" "):
                break
            if line.startswith("   * - "):
                rows.append([line[7:].strip()])
            elif line.startswith("     - "):
                rows[-1].append(line[7:].strip())
        found.append(rows)
    return found


def noted():
    header = ["match state", "noisy inputs", "tt", "ss"]
    found = [rows for rows in tables(NOTE.read_text()) if rows and rows[0] == header]
    assert len(found) == 1, "doc/noise.rst must hold one table of the compare partition's figures"
    states = {text: number for number, text in STATES.items()}
    figures = {}
    for state, inputs, *values in found[0][1:]:
        operand = {"A0": "a", "B0": "b"}[inputs[:2]]
        for corner, text in zip(("tt", "ss"), values):
            value = re.fullmatch(r"([\d.]+) V", text)
            assert value, f"figure {text!r} is not in volts"
            figures[states[state], operand, corner] = float(value.group(1))
    assert len(figures) == 8
    return figures


# the figures of doc/noise.rst

@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_note_figures_match_the_decks(tmp_path, state, corner):
    figures = noted()
    found = sweep(tmp_path, state, corner)
    assert found["precharged"] == 1
    assert found["ung_a"] == pytest.approx(figures[state, "a", corner], abs=1e-3)
    assert found["ung_b"] == pytest.approx(figures[state, "b", corner], abs=1e-3)
    assert found["ung"] == min(found["ung_a"], found["ung_b"])
    assert found["dyn_both_least"] > 0.8 * SUPPLY[corner]


# second calculation: a flat-top transient either side of the dc figure

def test_flat_top_pulse_brackets_the_dc_figure(tmp_path):
    figures = noted()
    ung = min(figures[1, "a", "ss"], figures[1, "b", "ss"])
    netlist(tmp_path)
    deck = tmp_path / PULSE.name
    deck.write_text(with_parameters(PULSE.read_text(), {"below": 0.97 * ung, "above": 1.03 * ung}))
    pulse = ngspice.run(deck, folder=tmp_path)
    vdd = SUPPLY["ss"]
    for side in ("below", "above"):
        assert pulse[f"dyn_pre_{side}"] > 0.9 * vdd
        assert pulse[f"z_pre_{side}"] < 0.1 * vdd
    assert pulse["z_end_below"] < 0.1 * vdd
    assert pulse["z_end_above"] > 0.9 * vdd


# the precharged branch

def test_deck_without_its_nodeset_starts_off_the_precharged_branch(tmp_path):
    # off the branch Z never comes up through the noise, so the UNG measures fail as well and void the run
    text = DECKS[1].read_text()
    line = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    with pytest.raises(SimulationError, match="ung_a"):
        sweep(tmp_path, 1, "ss", [(line, "")] + COARSE)
    figures = ngspice.parse((tmp_path / "ngspice.log").read_text(), ["dyn0", "z0", "precharged"])
    assert figures["precharged"] == 0
    assert figures["dyn0"] < 0.9 * SUPPLY["ss"] and figures["z0"] > 0.1 * SUPPLY["ss"]


# DYN sits on the VDD source, so scaling that source places DYN either side of 0.9 VDD
@pytest.mark.parametrize("scale, flag", [(0.89, 0), (0.91, 1)])
def test_branch_limit_on_dyn(tmp_path, scale, flag):
    figures = sweep(tmp_path, 0, "tt", [("vdd vdd 0 {vdd}", f"vdd vdd 0 {{{scale}*vdd}}")] + COARSE)
    assert figures["dyn0"] == pytest.approx(scale * SUPPLY["tt"], abs=1e-3)
    assert figures["precharged"] == flag


# a source on Z places it either side of 0.1 VDD; with Z held there is no unity-gain point,
# so the UNG measures read a level instead
@pytest.mark.parametrize("scale, flag", [(0.11, 0), (0.09, 1)])
def test_branch_limit_on_z(tmp_path, scale, flag):
    changes = [("cz z 0 5f", f"vz z 0 {{{scale}*vdd}}"), ("when excess=0 rise=1", "find excess at=0")]
    figures = sweep(tmp_path, 0, "tt", changes + COARSE, figures=["z0", "precharged"])
    assert figures["z0"] == pytest.approx(scale * SUPPLY["tt"], abs=1e-6)
    assert figures["precharged"] == flag


# missing and garbled output

def test_noise_that_turns_no_leg_on_fails(tmp_path):
    # the A inputs swept below 0 V leave Z low, so the measure of ung_a fails and voids the run
    with pytest.raises(SimulationError, match="ung_a"):
        sweep(tmp_path, 0, "tt", [("va a both 0", "va both a 0")] + COARSE)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "NETLIST", tmp_path / "absent.spice")
    with pytest.raises(FileNotFoundError, match="make extract"):
        sweep(tmp_path, 0, "tt")


@pytest.mark.parametrize("output", [
    "dyn0 = 1.2\nz0 = 8e-08\nung_a = 0.73\nung_b = 0.72\ndyn_both_least = 1.0\nprecharged = 1\n",
    "dyn0 = 1.2\nz0 = 8e-08\nung_a = 0.73\nung_b = 0.72\nung = nan\ndyn_both_least = 1.0\nprecharged = 1\n",
    "dyn0 = 1.2\nz0 = 8e-08\nung_a = 0.73\nung = 0.72\ndyn_both_least = 1.0\nprecharged = 1\n"
    "Error: measure  ung_b  when(WHEN) : out of interval\n",
])
def test_garbled_output_fails(output):
    with pytest.raises(SimulationError):
        ngspice.check(output, 0, FIGURES)
