"""Cells without devices (fill) get a stated DC test instead of LVS (the kit's LVS drops a circuit
with no device, so it could not fail): the Magic extraction has VDD and VSS as two separate ports,
no element that conducts, and no supply current at any corner (checks.fill_dc states it in full).
A Metal1 bar from the VSS rail across to the VDD rail must fail it; the same bar stopping M1.b
short of the VDD rail is DRC-clean and must pass."""
import pytest

import checks
import damage
from eras import cells
from eras.kit import drc
from eras.signoff import targets

FILLS = [n for n in cells.CELLS if not cells.get(n).devices]


def test_fill_cells_are_known():
    assert {"eras_fill_1", "eras_fill_2"} <= set(FILLS)


def _bar(name, work, gap):
    """A copy of ``name`` with a Metal1 bar (M1.a wide, in the middle) from the VSS rail up to ``gap``
    below the VDD rail (``gap`` 0: into the rail)."""
    c = cells.get(name)
    t = targets.prepare(name, work / "fill" / name)
    h, r, w = c.canvas.height, c.canvas.rail_half, drc("M1.a")
    top = h if gap == 0 else h - r - gap
    return damage.add_rect(t.gds, work / "fill" / name / f"bar_{gap}.gds", "Metal1.drawing",
                           (c.width / 2 - w / 2, 0, c.width / 2 + w / 2, top))


@pytest.mark.parametrize("name", FILLS)
def test_fill_holds_vdd_and_vss_apart(name, work):
    assert checks.fill_dc(name, work) == []


@pytest.mark.parametrize("name", FILLS)
def test_metal1_bar_across_fails(name, work):
    found = checks.fill_dc(name, work, gds=_bar(name, work, 0), tag="bar")
    assert len(found) == 1 and "missing from the extracted netlist" in found[0], found


@pytest.mark.parametrize("name", FILLS)
def test_bar_stopping_m1b_short_passes(name, work):
    ok = _bar(name, work, drc("M1.b"))
    r = checks.drc(name, work, gds=ok)
    assert r.clean, str(r)
    assert checks.fill_dc(name, work, gds=ok, tag="short_bar") == []
