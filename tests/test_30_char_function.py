"""(a) Function after extraction: ngspice on the Magic-extracted netlist matches the generated Verilog
model (iverilog on the same vectors) at the typical, slow and low-voltage corners; the tap (no logic)
gets its stated DC test instead."""
import pytest

import char_checks as cc

pytestmark = pytest.mark.central
CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p40V_25C"]


@pytest.mark.parametrize("corner", CORNERS)
def test_inverter_matches_verilog_model(corner, work):
    assert cc.function_after_extraction("eras_inv_1", corner, work) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_tap_dc(corner, work):
    assert cc.no_logic_dc("eras_tap", corner, work) == []
