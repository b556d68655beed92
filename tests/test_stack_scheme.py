import re

import pytest

from isobleed import ROOT, ngspice

NOTE = ROOT / "doc" / "stack_scheme.rst"
DECK = ROOT / "benches" / "stack_scheme.sp"

STATES = {
    "precharge, inputs low": "precharge_low",
    "evaluate, inputs low": "evaluate_low",
    "precharge, all inputs high": "precharge_high",
    "evaluate, A0 alone high": "evaluate_one",
}
TIMES = {"0.5 ns": "", "5 us": "_long"}
NODES = ("dyn", "foot", "stk", "z")
FIGURES = {
    "CLK to Z rise, A0 alone high": "clk_z_rise",
    "CLK to Z fall, A0 still high at the falling edge": "clk_z_fall",
    "least DYN in precharge with all inputs high": "dyn_least_precharge_high",
    "threshold of sg13_lv_nmos": "vth_nmos",
}
UNIT = {"V": 1.0, "ps": 1e-12}


def tables(text):
    # rows of every simple table, split on runs of two or more spaces
    found, rows, rulers = [], [], 0
    for line in text.splitlines():
        if re.fullmatch(r"=+( +=+)+", line):
            rulers += 1
            if rulers == 3:
                found.append(rows)
                rows, rulers = [], 0
        elif rulers:
            rows.append(re.split(r" {2,}", line.strip()))
    return found


def table(heading):
    for rows in tables(NOTE.read_text()):
        if rows and rows[0][0] == heading:
            return rows[1:]
    raise AssertionError(f"{NOTE.name} has no table headed '{heading}'")


@pytest.fixture(scope="module")
def levels():
    names = [f"{node}_{state}{suffix}" for node in NODES for state in STATES.values() for suffix in TIMES.values()]
    return ngspice.run(DECK, "isb_dor8_ss_1", "tt", names + list(FIGURES.values()))


def test_note_levels_match_the_run(levels):
    rows = table("state")
    assert len(rows) == len(STATES) * len(TIMES)
    seen = set()
    for label, time, *values in rows:
        key = STATES[label] + TIMES[time]
        seen.add(key)
        for node, value in zip(NODES, values, strict=True):
            assert levels[f"{node}_{key}"] == pytest.approx(float(value), abs=0.006), (label, time, node)
    assert len(seen) == len(rows)


def test_note_figures_match_the_run(levels):
    rows = table("figure")
    assert {label for label, _ in rows} == set(FIGURES)
    for label, text in rows:
        number, unit = text.split()
        expected = float(number) * UNIT[unit]
        tolerance = 0.6e-12 if unit == "ps" else 0.006
        assert levels[FIGURES[label]] == pytest.approx(expected, abs=tolerance), label


def test_levels_behave_as_the_note_states(levels):
    vdd = 1.2
    for suffix in TIMES.values():
        assert levels[f"dyn_precharge_low{suffix}"] > 0.99 * vdd
        assert levels[f"dyn_evaluate_low{suffix}"] > 0.99 * vdd
        assert levels[f"dyn_evaluate_one{suffix}"] < 0.01 * vdd
        assert levels[f"foot_evaluate_one{suffix}"] < 0.01 * vdd
        assert levels[f"z_evaluate_one{suffix}"] > 0.99 * vdd
        assert levels[f"stk_precharge_high{suffix}"] > levels[f"foot_precharge_high{suffix}"]
    assert levels["foot_precharge_low"] < 0
    assert levels["foot_precharge_high_long"] > levels["foot_precharge_high"]
    assert levels["stk_evaluate_one_long"] < levels["stk_evaluate_one"]


def test_note_ung_matches_the_run():
    rows = table("cell")
    assert {(cell, corner) for cell, corner, _ in rows} == {
        (cell, corner) for cell in ("isb_dor8_ss_1", "isb_dor8_fl_1") for corner in ("tt", "ss")
    }
    for cell, corner, value in rows:
        deck = ROOT / "benches" / f"ung_{cell.split('_')[2]}.sp"
        ung = ngspice.run(deck, cell, corner, ["ung"])["ung"]
        assert ung == pytest.approx(float(value), abs=0.001), (cell, corner)
        assert ung >= 0.40
