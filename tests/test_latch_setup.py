import json
import shutil

import pytest

from isobleed import ROOT
from isobleed import latch_setup as ls
from isobleed.crosscheck import CheckError, cell_group, read_library
from isobleed.ngspice import corner_text

VDD = 1.2
CELL = "isb_dlat_1"
BUILT = ROOT / "build" / "lib" / "isobleed_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"

RISE = [[0.1, 0.3], [0.2, 0.4]]
FALL = [[0.15, 0.35], [0.25, 0.45]]


def table(kind, template, values):
    rows = ", ".join(f'"{", ".join(str(value) for value in row)}"' for row in values)
    return (f"        {kind} ({template}) {{\n          index_1 (\"0.0186, 2.5074\");\n"
            f"          index_2 (\"0.0186, 2.5074\");\n          values ({rows});\n        }}\n")


def liberty_text(rise=RISE, fall=FALL, timing_type="setup_falling", limit="0.3", loads="0.001, 0.3"):
    delay = [[0.1, 0.2], [0.3, 0.4]]
    return (
        "library (latch_typ) {\n"
        "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  leakage_power_unit : \"1pW\";\n"
        "  capacitive_load_unit (1,pf);\n  nom_voltage : 1.2;\n  nom_temperature : 25;\n"
        "  lu_table_template (constraint_template) {\n    variable_1 : constrained_pin_transition;\n"
        "    variable_2 : related_pin_transition;\n  }\n"
        "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
        "    variable_2 : total_output_net_capacitance;\n  }\n"
        f"  cell ({CELL}) {{\n"
        "    latch (IQ,IQN) {\n      data_in : \"D\";\n      enable : \"CLK\";\n    }\n"
        "    pin (CLK) {\n      direction : input;\n    }\n"
        "    pin (D) {\n      direction : input;\n"
        f"      timing () {{\n        related_pin : \"CLK\";\n        timing_type : {timing_type};\n"
        + (table("rise_constraint", "constraint_template", rise) if rise else "")
        + (table("fall_constraint", "constraint_template", fall) if fall else "")
        + "      }\n    }\n"
        "    pin (Q) {\n      direction : output;\n      function : \"IQ\";\n"
        + (f"      max_capacitance : {limit};\n" if limit is not None else "")
        + "      timing () {\n        related_pin : \"D\";\n        timing_type : combinational;\n"
        + table("cell_rise", "delay_template", delay).replace("0.0186, 2.5074\");\n          index_2 (\"0.0186, 2.5074",
                                                              f"0.0186, 2.5074\");\n          index_2 (\"{loads}")
        + "      }\n    }\n  }\n}\n")


def sidecar(edge="fall", value=0.45e-9, data_slew=2.5074e-9, clock_slew=2.5074e-9, load=1e-15):
    return {CELL: {"setup": {"value": value, "edge": edge, "data_slew": data_slew, "clock_slew": clock_slew,
                             "load": load, "runs": 10}}}


def inputs(tmp_path, text=None, side=None, netlist=None):
    library = tmp_path / "latch_typ.lib"
    library.write_text(liberty_text() if text is None else text)
    library.with_suffix(".json").write_text(json.dumps(sidecar() if side is None else side)
                                            if not isinstance(side, str) else side)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    cell = tmp_path / "cell.spice"
    cell.write_text(netlist or f".subckt {CELL} D CLK Q VDD VSS\n.ends\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cell)}
    return library, environment


def run(reference=500e-12, delay=505e-12, end=VDD, rising=True, setup=100e-12, crossed=True, offset=0.0):
    old = 0.0 if rising else VDD
    data = 2e-9
    return {"t_clock": [data + setup + offset], "t_early": [1e-9], "t_data": [data], "t_late": [5e-9],
            "t_q_early": [1e-9 + reference], "t_q": [data + delay if crossed else 5.005e-9],
            "q_start": [old], "q_start_early": [old], "q_end": [end], "q_end_early": [VDD - old]}


# judging one run

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("share, taken", [(0.0099, True), (0.0101, False)])
def test_push_out_at_the_limit(rising, share, taken):
    end = VDD if rising else 0.0
    _, _, push_out, captured = ls.judged(run(delay=500e-12 * (1 + share), end=end, rising=rising), rising, 100e-12, VDD)
    assert push_out == pytest.approx(share) and captured is taken


@pytest.mark.parametrize("rising, end, taken", [(True, 0.901 * VDD, True), (True, 0.899 * VDD, False),
                                                (False, 0.099 * VDD, True), (False, 0.101 * VDD, False)])
def test_end_level_at_the_limit(rising, end, taken):
    assert ls.judged(run(end=end, rising=rising), rising, 100e-12, VDD)[3] is taken


def test_q_that_never_crosses_is_not_captured():
    reference, delay, push_out, captured = ls.judged(run(crossed=False, end=0.0), True, 100e-12, VDD)
    assert reference == pytest.approx(500e-12) and delay is None and push_out is None and not captured


def test_d_misplaced_raises():
    with pytest.raises(CheckError, match="put D"):
        ls.judged(run(offset=0.06e-12), True, 100e-12, VDD)


def test_q_away_from_the_old_level_before_d_raises():
    figures = run()
    figures["q_start"] = [0.2 * VDD]
    with pytest.raises(CheckError, match="q_start"):
        ls.judged(figures, True, 100e-12, VDD)


def test_early_d_without_the_new_level_raises():
    figures = run()
    figures["q_end_early"] = [0.5 * VDD]
    with pytest.raises(CheckError, match="D early"):
        ls.judged(figures, True, 100e-12, VDD)


@pytest.mark.parametrize("name", ["t_q", "t_q_early", "q_end", "t_late"])
def test_missing_or_repeated_figure_raises(name):
    figures = run()
    del figures[name]
    with pytest.raises(CheckError, match=name):
        ls.judged(figures, True, 100e-12, VDD)
    figures[name] = [1e-9, 2e-9]
    with pytest.raises(CheckError, match=name):
        ls.judged(figures, True, 100e-12, VDD)


@pytest.mark.parametrize("setup, short", [(2369.06e-12, 2250.607e-12), (20e-12, 18e-12), (-100e-12, -105e-12)])
def test_short_is_five_percent_or_two_ps(setup, short):
    assert ls.short_of(setup) == pytest.approx(short)


# the greatest entry and its sidecar

def greatest_of(path):
    library = read_library(path, VDD, 25)
    cell = cell_group(library, CELL)
    return ls.greatest(ls.constraint_entries(library, cell, "D", "CLK", "setup_falling")), ls.least_load(library, cell, "Q", "D")


@pytest.mark.parametrize("rise, fall, edge", [(RISE, FALL, "fall"), (FALL, RISE, "rise")])
def test_greatest_entry_in_both_orders(tmp_path, rise, fall, edge):
    library, _ = inputs(tmp_path, liberty_text(rise, fall), sidecar(edge=edge))
    entry, load = greatest_of(library)
    assert entry[0] == edge and entry[1:] == pytest.approx((2.5074e-9, 2.5074e-9, 0.45e-9), rel=1e-9)
    assert load == pytest.approx(1e-15)
    ls.setup_entry(library.with_suffix(".json"), CELL, entry, load)
    other = "rise" if edge == "fall" else "fall"
    with pytest.raises(CheckError, match="greatest entry"):
        ls.setup_entry(library.with_suffix(".json"), CELL, (other, *entry[1:]), load)


@pytest.mark.parametrize("text, message", [
    (liberty_text(timing_type="hold_falling"), "0 setup_falling groups"),
    (liberty_text(fall=None), "0 fall_constraint tables"),
    (liberty_text().replace('"0.25, 0.45"', '"0.25"'), "cannot read values"),
    (liberty_text().replace('"0.25, 0.45"', '"0.25, 0.4x5"'), "cannot read values"),
    (liberty_text().replace('enable : "CLK";', ""), "not a latch"),
])
def test_missing_or_garbled_liberty_group_fails(tmp_path, capsys, text, message):
    library, environment = inputs(tmp_path, text)
    assert ls.main([CELL, "--liberty", str(library)], environment) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("side, message", [
    ("{not json", "does not parse"),
    ({CELL: {}}, "setup is missing"),
    ({"other": sidecar()[CELL]}, "setup is missing"),
    (sidecar(edge="rise"), "greatest entry is the D fall"),
    (sidecar(edge=None), "edge is None"),
    (sidecar(value=0.45e-9 * 1.001), "value is"),
    (sidecar(value="0.45"), "not a number"),
    (sidecar(data_slew=0.0186e-9), "data_slew is"),
    (sidecar(clock_slew=float("nan")), "clock_slew is nan"),
    (sidecar(load=300e-15), "load is"),
])
def test_missing_or_garbled_sidecar_entry_fails(tmp_path, capsys, side, message):
    library, environment = inputs(tmp_path, side=side)
    assert ls.main([CELL, "--liberty", str(library)], environment) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_missing_sidecar_fails(tmp_path):
    library, environment = inputs(tmp_path)
    library.with_suffix(".json").unlink()
    with pytest.raises(CheckError, match="sidecar .* is missing"):
        ls.check(CELL, environment, library)


# a run that stops with a time step too small

def stuck_runs(monkeypatch, outcomes):
    """simulate() that writes each run's log and fails or succeeds in the order given."""
    calls = []

    def simulate(deck, folder, files):
        outcome = outcomes[len(calls)]
        calls.append((folder.name, files["params.spice"]))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").write_text(outcome if isinstance(outcome, str) else "")
        if isinstance(outcome, str):
            raise CheckError(f"{deck}: ngspice exited with 1, see {folder / 'ngspice.log'}")
        return outcome

    monkeypatch.setattr(ls, "simulate", simulate)
    return calls


def test_run_stuck_once_is_made_again_with_a_shorter_step(tmp_path, monkeypatch):
    calls = stuck_runs(monkeypatch, ['doAnalyses: TRAN:  Timestep too small; time = 9.718e-09', {"t_q": [1.0]}])
    assert ls.simulated(tmp_path / "latch_setup_stated", {}, ".param setup=1") == {"t_q": [1.0]}
    assert [name for name, _ in calls] == ["latch_setup_stated", "latch_setup_stated_step1"]
    assert calls[0][1].endswith(" maxstep=1e-12\n") and calls[1][1].endswith(" maxstep=9.9e-13\n")


def test_run_stuck_at_every_step_fails(tmp_path, monkeypatch):
    calls = stuck_runs(monkeypatch, ["Timestep too small"] * 2)
    with pytest.raises(CheckError, match="latch_setup_stated_step1"):
        ls.simulated(tmp_path / "latch_setup_stated", {}, ".param setup=1")
    assert len(calls) == 2


def test_run_failing_otherwise_is_not_made_again(tmp_path, monkeypatch):
    calls = stuck_runs(monkeypatch, ["Error on line 12: unknown subckt", {"t_q": [1.0]}])
    with pytest.raises(CheckError, match="exited with 1"):
        ls.simulated(tmp_path / "latch_setup_stated", {}, ".param setup=1")
    assert len(calls) == 1


def test_run_without_a_log_is_not_made_again(tmp_path, monkeypatch):
    calls = []

    def simulate(deck, folder, files):
        calls.append(folder.name)
        raise CheckError("ngspice is not on the PATH")

    monkeypatch.setattr(ls, "simulate", simulate)
    with pytest.raises(CheckError, match="not on the PATH"):
        ls.simulated(tmp_path / "latch_setup_stated", {}, ".param setup=1")
    assert calls == ["latch_setup_stated"]


# the fastest slew pair at every load

def entries_of(*slews):
    return [(edge, data, clock, value) for edge, data, clock, value in slews]


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_entry_in_both_orders(order):
    entries = entries_of(("rise", 0.0186e-9, 0.0186e-9, 0.1e-9), ("rise", 2.5e-9, 0.0186e-9, 0.3e-9),
                         ("rise", 0.0186e-9, 2.5e-9, 0.5e-9), ("fall", 0.0186e-9, 0.0186e-9, 0.2e-9))[::order]
    assert ls.fastest(entries, "rise") == ("rise", 0.0186e-9, 0.0186e-9, 0.1e-9)
    assert ls.fastest(entries, "fall") == ("fall", 0.0186e-9, 0.0186e-9, 0.2e-9)


def test_fastest_entry_missing_fails():
    with pytest.raises(CheckError, match="no setup entry of the D fall"):
        ls.fastest(entries_of(("rise", 0.0186e-9, 0.0186e-9, 0.1e-9)), "fall")
    with pytest.raises(CheckError, match="0 setup entries of the D rise"):
        ls.fastest(entries_of(("rise", 0.0186e-9, 2.5e-9, 0.1e-9), ("rise", 2.5e-9, 0.0186e-9, 0.1e-9)), "rise")


def loads_of(tmp_path, **keys):
    library, _ = inputs(tmp_path, liberty_text(**keys))
    parsed = read_library(library, VDD, 25)
    return ls.loads_to_limit(parsed, cell_group(parsed, CELL), "Q", "D")


@pytest.mark.parametrize("limit, loads", [
    ("0.3", [1e-15, 23.4e-15, 300e-15]),
    ("0.3001", [1e-15, 23.4e-15, 300e-15, 300.1e-15]),
    ("0.2999", [1e-15, 23.4e-15, 299.9e-15]),
    ("0.5", [1e-15, 23.4e-15, 300e-15, 500e-15]),
    ("0.001", [1e-15]),
])
def test_loads_reach_max_capacitance(tmp_path, limit, loads):
    assert loads_of(tmp_path, limit=limit, loads="0.001, 0.0234, 0.3") == pytest.approx(loads, rel=1e-9)


@pytest.mark.parametrize("limit, message", [(None, "no max_capacitance"), ("0.3x", "max_capacitance"),
                                            ("0", "max_capacitance is 0")])
def test_missing_or_garbled_max_capacitance_fails(tmp_path, limit, message):
    with pytest.raises(CheckError, match=message):
        loads_of(tmp_path, limit=limit)


def test_loaded_check_counts_every_edge_and_load(tmp_path, monkeypatch):
    library, environment = inputs(tmp_path, liberty_text(loads="0.001, 0.0234, 0.3"))
    missed = {("rise", 2), ("fall", 0)}
    seen = []

    def setup_run(corner, files, label, value, data_slew, clock_slew, load, rising):
        edge, k = label.split("_")[1], int(label.split("_")[2])
        seen.append((edge, value, data_slew, clock_slew, load))
        return 500e-12, 505e-12, 0.01, (edge, k) not in missed

    monkeypatch.setattr(ls, "setup_run", setup_run)
    out = ls.check_loaded(CELL, environment, library)
    assert out["setup_loaded_cases"] == 6 and out["setup_loaded_captures"] == 4 and out["setup_loaded_holds"] == 0
    assert out["captured_rise_2"] == 0 and out["captured_fall_0"] == 0 and out["captured_rise_0"] == 1
    assert out["setup_rise_ps"] == pytest.approx(100) and out["setup_fall_ps"] == pytest.approx(150)
    assert [entry[4] for entry in seen] == pytest.approx([1e-15, 23.4e-15, 300e-15] * 2, rel=1e-9)
    assert all(entry[2] == pytest.approx(0.0186e-9) and entry[3] == pytest.approx(0.0186e-9) for entry in seen)


def test_loaded_check_holds_only_with_every_case_captured(tmp_path, monkeypatch):
    library, environment = inputs(tmp_path, liberty_text(loads="0.001, 0.0234, 0.3"))
    monkeypatch.setattr(ls, "setup_run", lambda *args: (500e-12, 505e-12, 0.01, True))
    out = ls.check_loaded(CELL, environment, library)
    assert out["setup_loaded_captures"] == out["setup_loaded_cases"] == 6 and out["setup_loaded_holds"] == 1


@pytest.mark.parametrize("text, message", [
    (liberty_text(limit=None), "no max_capacitance"),
    (liberty_text(rise=None), "0 rise_constraint tables"),
    (liberty_text().replace('"0.1, 0.3"', '"0.1, 0.3x"'), "cannot read values"),
])
def test_loaded_check_with_missing_or_garbled_liberty_fails(tmp_path, capsys, text, message):
    library, environment = inputs(tmp_path, text)
    assert ls.main([CELL, "--loaded", "--liberty", str(library)], environment) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


# ngspice

def test_failing_ngspice_run_fails(tmp_path, capsys):
    netlist = f".subckt {CELL} D CLK Q VDD VSS\nxbroken D Q no_such_cell\n.ends\n"
    library, environment = inputs(tmp_path, netlist=netlist)
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert ls.main([CELL, "--liberty", str(library)], environment) == 1
    assert "latch_setup.sp" in capsys.readouterr().err
    assert (tmp_path / "run" / "latch_setup_stated" / "ngspice.log").is_file()


def test_latch_captures_at_the_stated_setup_and_not_short_of_it(tmp_path):
    for path in (BUILT, BUILT.with_suffix(".json"), NETLIST):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; characterise isb_dlat_1 first")
    header = tmp_path / "header.spice"
    header.write_text(corner_text("tt"))
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(NETLIST)}
    out = ls.check(CELL, environment)
    assert out["setup_captures"] == 1 and out["setup_fails_short"] == 1, out
    assert out["push_out_stated_pct"] <= 1 < out.get("push_out_short_pct", 100), out
