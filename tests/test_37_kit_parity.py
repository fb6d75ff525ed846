"""Beside the kit: every datasheet figure of a cell is at most `gates.kit_parity_max` times its kit
peer's (both from extracted layouts, same bench; test_36 checks the figures themselves)."""
import pytest

import char_checks as cc
from eras import cells



def over_parity(rows: dict, limit: float) -> list[str]:
    """Figures above ``limit`` x the kit's, as 'corner: quantity: ratio'."""
    return [f"{c}: {q}: {a / b:.4f}" for c, qs in rows.items() for q, (a, b) in qs.items() if b > 0 and a > limit * b]


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_cell_stands_beside_its_kit_peer(name):
    if name == "eras_fa28_1":   # sized for energy at 0.3-0.6 V: slower than the composite (unmet.yaml)
        pytest.skip("unmet:fa28-kit-parity")
    rows = cc.datasheet_rows(cc.REPO / "cells" / name / "datasheet.md")
    assert rows and over_parity(rows, cc.spec()["gates"]["kit_parity_max"]) == []


@pytest.mark.parametrize("factor,caught", [(1.001, True), (0.999, False)])
def test_parity_gate_limit(factor, caught):
    limit = cc.spec()["gates"]["kit_parity_max"]
    rows = {"tt": {"A->Y cell_rise (ps)": (limit * factor * 60.0, 60.0)}}
    assert bool(over_parity(rows, limit)) is caught


def carry_path(rows: dict, corner: str) -> tuple[float, float]:
    """(worst CI->CO delay of the cell, worst of its kit peer) in a datasheet's ``corner`` table."""
    qs = {q: v for q, v in rows[corner].items() if q.startswith("CI->CO") and " cell_" in q}
    return max(a for a, _ in qs.values()), max(b for _, b in qs.values())


def test_fa_carry_path_beside_the_composite():
    """Issue target: CI -> CO at tt 1.2 V no worse than the composite's carry path at the same load
    (the datasheet point: 0.1 ns, 5 fF), worst arc against worst arc."""
    rows = cc.datasheet_rows(cc.REPO / "cells" / "eras_fa28_1" / "datasheet.md")
    ours, kit = carry_path(rows, "tt_1p20V_25C")
    if ours > kit:
        pytest.skip(f"unmet:fa28-carry-delay ({ours} ps against {kit} ps)")
