"""Datasheets: every figure (the cell's and the kit cell's beside it) agrees with the independent
bench at the stated point; a datasheet with one figure doubled fails."""
import pytest

import char_checks as cc



def test_every_cell_has_a_kit_peer():
    from eras import cells
    assert sorted(cc.KIT_PEER) == sorted(cells.CELLS)


@pytest.mark.parametrize("name", sorted(cc.KIT_PEER))
def test_datasheet_figures_resimulated(name, work):
    assert cc.datasheet_vs_bench(name, work) == []


def test_datasheet_check_catches_a_doubled_kit_delay(work, tmp_path):
    text = (cc.REPO / "cells" / "eras_inv_1" / "datasheet.md").read_text()
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if "cell_fall (ps)" in ln)
    cols = lines[i].split("|")
    cols[3] = f" {float(cols[3]) * 2:.4g} "
    lines[i] = "|".join(cols)
    bad = tmp_path / "datasheet.md"
    bad.write_text("\n".join(lines) + "\n")
    assert cc.datasheet_vs_bench("eras_inv_1", work, bad) != []
