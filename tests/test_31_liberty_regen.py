"""(b) Liberty regeneration gate: committed lib/*.lib vs a regeneration from source, every numeric
entry within 1 % or 0.5 ps (spec gates); negative cases just past / just inside each limit."""
import pytest

import char_checks as cc
from eras import cells

ENTRIES = sorted(cc.REGEN_ENTRIES)


def test_committed_liberty_equals_regenerated(work):
    assert cc.liberty_regen(work) == []


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_committed_views_equal_regenerated(name, work):
    assert cc.views_regen(name, work) == []


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("entry", ENTRIES)
def test_regen_gate_just_past_fails(entry, side):
    assert cc.regen_case(entry, side, 1.02) != []


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("entry", ENTRIES)
def test_regen_gate_just_inside_passes(entry, side):
    assert cc.regen_case(entry, side, 0.98) == []
