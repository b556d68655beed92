import json

import pytest

from isobleed import delays
from isobleed.delays import DelayError


@pytest.fixture
def sidecar(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "lib"
    folder.mkdir(parents=True)
    monkeypatch.setattr(delays, "ROOT", tmp_path)
    return folder / "isobleed_typ_1p20V_25C.json"


def test_states_come_from_the_sidecar(sidecar):
    sidecar.write_text(json.dumps({"isb_dor8_ss_1": {"slowest_leg": "A3", "precharge_state": ["A0", "A1"]}}))
    assert delays.states("isb_dor8_ss_1", "tt") == ("A3", ["A0", "A1"])


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"isb_dor8_fl_1": {"slowest_leg": "A3", "precharge_state": []}}),
    json.dumps({"isb_dor8_ss_1": {"slowest_leg": "A3"}}),
    json.dumps({"isb_dor8_ss_1": {"slowest_leg": 3, "precharge_state": []}}),
    json.dumps({"isb_dor8_ss_1": {"slowest_leg": "A3", "precharge_state": "A0"}}),
])
def test_a_missing_or_garbled_sidecar_fails(sidecar, text):
    sidecar.write_text(text)
    with pytest.raises(DelayError):
        delays.states("isb_dor8_ss_1", "tt")


def test_no_sidecar_fails(sidecar):
    with pytest.raises(DelayError):
        delays.states("isb_dor8_ss_1", "tt")


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(delays, "EXTRACTED", tmp_path)
    with pytest.raises(DelayError, match="missing"):
        delays.netlist("sg13g2_nor4_1")


def test_crossings_are_output_less_input():
    class Fake:
        def point(self, parameters, analysis, measures):
            assert any("in_rise" in line for line in measures)
            return {"in_rise": 1.0e-9, "out_rise": 1.25e-9, "in_fall": 3.0e-9, "out_fall": 3.5e-9}

    found = delays.crossings(Fake(), 1.2, 4e-9, [("rise", "a0", "rise", "rise", 0.0), ("fall", "a0", "fall", "fall", 2e-9)])
    assert found["rise"] == pytest.approx(0.25e-9)
    assert found["fall"] == pytest.approx(0.5e-9)
