"""(a) Function after extraction: ngspice on the Magic-extracted netlist matches the generated Verilog
model (iverilog on the same vectors) at the typical, slow and low-voltage corners, for every cell
with logic; the cells without logic (tap, fill) get their stated DC test instead, and the ties a
stated DC test of their output's rail, with damaged copies that fail."""
import pytest

import char_checks as cc
from eras import cells

CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p40V_25C"]
LOGIC = [n for n in cells.CELLS if cells.get(n).functions]
NO_LOGIC = [n for n in cells.CELLS if not cells.get(n).functions]
TIES = [n for n in LOGIC if not cells.get(n).inputs]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_cell_matches_verilog_model(name, corner, work):
    assert cc.function_after_extraction(name, corner, work) == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", NO_LOGIC)
def test_no_logic_dc(name, corner, work):
    assert cc.no_logic_dc(name, corner, work) == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", TIES)
def test_tie_output_at_stated_rail(name, corner, work):
    assert cc.tie_rail(name, corner, work) == []


@pytest.mark.parametrize("how", ["function_inverted", "label_moved"])
@pytest.mark.parametrize("name", TIES)
def test_damaged_tie_fails(name, how, work):
    assert cc.tie_rail_damaged(name, how, work) != []


@pytest.mark.parametrize("name", TIES)
def test_tie_function_rewritten_passes(name, work):
    assert cc.tie_rail_damaged(name, "function_rewritten", work) == []


@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("factor,inside", [(0.99, True), (1.01, False)])
def test_tie_rail_limit(bit, factor, inside):
    vdd = 1.2
    volts = vdd * bit + (1 - 2 * bit) * factor * cc.TIE_RAIL_FRAC * vdd
    assert cc.at_rail(volts, vdd, bit) is inside
