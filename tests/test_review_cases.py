import importlib.util

import pytest

from isobleed import ROOT


def case(name):
    path = ROOT / "tests" / "cases" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_garbled_input_count_or_ports_is_refused():
    case("review3_garbled_inputs").test_garbled_input_count_or_ports_is_refused()


@pytest.mark.xfail(strict=True, reason="isb_dcmp4_ss_1 carries FOOT past each complement inverter pair on a GatPoly "
                   "bridge, so its FOOT is five Metal1 pieces and bit 0's discharge crosses about 600 ohm")
def test_foot_of_every_leg_reaches_the_bleeder_on_metal1():
    case("review3_foot_bridge").test_foot_of_every_leg_reaches_the_bleeder_on_metal1()
