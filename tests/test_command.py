import pytest

from isobleed import command


class Refused(Exception):
    pass


def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125", "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_a_corner_from_signoff_variables(tmp_path):
    corner = command.corner_from(environment(tmp_path), ("tt", "ss"), Refused)
    assert (corner.name, corner.vdd, corner.temperature, corner.folder) == ("ss", 1.08, 125.0, tmp_path)


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR not set"),
    ({"SIGNOFF_CORNER": "nokit"}, "no Liberty file"),
    ({"SIGNOFF_VDD": "nan"}, "not a number"),
    ({"SIGNOFF_VDD": "0"}, "not a supply"),
    ({"SIGNOFF_TEMP": "warm"}, "not a number"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "header .* is missing"),
])
def test_a_garbled_environment_raises_the_callers_error(tmp_path, changes, message):
    with pytest.raises(Refused, match=message):
        command.corner_from(environment(tmp_path, **changes), ("tt", "ss"), Refused)
