"""Beside the kit: every datasheet figure of a cell is at most `gates.kit_parity_max` times its kit
peer's (both from extracted layouts, same bench; test_36 checks the figures themselves)."""
import pytest

import char_checks as cc
from eras import cells

pytestmark = pytest.mark.central


def over_parity(rows: dict, limit: float) -> list[str]:
    """Figures above ``limit`` x the kit's, as 'corner: quantity: ratio'."""
    return [f"{c}: {q}: {a / b:.4f}" for c, qs in rows.items() for q, (a, b) in qs.items() if b > 0 and a > limit * b]


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_cell_stands_beside_its_kit_peer(name):
    rows = cc.datasheet_rows(cc.REPO / "cells" / name / "datasheet.md")
    assert rows and over_parity(rows, cc.spec()["gates"]["kit_parity_max"]) == []


@pytest.mark.parametrize("factor,caught", [(1.001, True), (0.999, False)])
def test_parity_gate_limit(factor, caught):
    limit = cc.spec()["gates"]["kit_parity_max"]
    rows = {"tt": {"A->Y cell_rise (ps)": (limit * factor * 60.0, 60.0)}}
    assert bool(over_parity(rows, limit)) is caught
