"""Every sign-off gate can fail: damaged copies of the inverter must be caught, exact-rule copies pass.

LVS tells the virtual supply from VDD: a gated inverter whose PMOS source is strapped to the VDD rail
(the cell-level form of the planted fault "virtual-VDD strap shorted to VDD") fails, and the array's
VDDV strap cut between two abutted gated slices fails (one run, two nets)."""
import pytest

import checks
import damage
from eras import cells
from eras.kit import drc, rules
from eras.signoff import targets

INV = "eras_inv_1"


@pytest.fixture(scope="module")
def inv(work):
    c = cells.get(INV)
    lay = c.layout()
    t = targets.prepare(INV, work / "damage")
    return c, lay, t


def _island(c, lay, space):
    """A Metal1 island right of the output strap, ``space`` from it, clear of everything else."""
    x = c.stage.out.x1 + space
    return (x, 2.80, x + drc("M1.a"), 2.80 + 0.6)


@pytest.mark.parametrize("delta,clean", [(0.0, True), (-0.005, False)])
def test_metal1_spacing_at_and_below_rule(inv, work, delta, clean):
    c, lay, t = inv
    rect = _island(c, lay, drc("M1.b") + delta)
    bad = damage.add_rect(t.gds, work / "damage" / f"m1space{delta}.gds", "Metal1.drawing", rect)
    r = checks.drc(INV, work, gds=bad)
    assert r.clean == clean, str(r)
    if not clean:
        assert set(r.violations) == {"M1.b"}, r.violations


def test_output_contact_removed_fails_lvs(inv, work):
    c, lay, t = inv
    (_, pin), = lay.pins["Y"]
    bad = damage.remove_touching(t.gds, work / "damage" / "no_y_via.gds", "Via1.drawing",
                                 (pin.x0, pin.y0, pin.x1, pin.y1))
    r = checks.lvs(INV, work, gds=bad, tag="no_y_via")
    assert not r.match, str(r)


def test_nmos_drain_cut_from_pmos_drain_fails_lvs(inv, work):
    c, lay, t = inv
    s = c.stage.out
    y = c.stage.mn.sd[1].y1 + drc("M1.b")  # between the NMOS drain contacts and the output pad
    bad = damage.cut_rect(t.gds, work / "damage" / "drain_cut.gds", "Metal1.drawing",
                          (s.x0 - 0.01, y, s.x1 + 0.01, y + drc("M1.b")))
    r = checks.lvs(INV, work, gds=bad, tag="drain_cut")
    assert not r.match, str(r)


def test_swapped_pins_in_schematic_fail_lvs(inv, work):
    c, lay, t = inv
    cdl = damage.swap_pins_in_cdl(c.cdl, work / "damage" / "swapped.cdl", INV, "A", "Y")
    r = checks.lvs(INV, work, cdl=cdl, tag="swapped")
    assert not r.match, str(r)


# --- virtual VDD ------------------------------------------------------------------------------------
GINV = "eras_ginv_1"


@pytest.fixture(scope="module")
def ginv(work):
    c = cells.get(GINV)
    c.layout()
    return c, targets.prepare(GINV, work / "damage_gated")


def _source_to_rail(c, t, work, gap):
    """A copy of the gated inverter with a Metal1 bar on its PMOS source column, from the column's
    Metal1 up to ``gap`` below the VDD rail (``gap`` 0: into the rail)."""
    s, cv = c.stage.mp.sd[0], c.canvas
    top = cv.height if gap == 0 else cv.height - cv.rail_half - gap
    return damage.add_rect(t.gds, work / "damage_gated" / f"source_bar_{gap}.gds", "Metal1.drawing",
                           (s.x0, s.y1, s.x1, top))


def test_pmos_source_strapped_to_vdd_fails_lvs(ginv, work):
    """The bar is DRC-clean: only LVS can see that VDDV and VDD became one net."""
    c, t = ginv
    bad = _source_to_rail(c, t, work, 0)
    assert checks.drc(GINV, work, gds=bad).clean
    r = checks.lvs(GINV, work, gds=bad, tag="source_to_vdd")
    assert not r.match, str(r)


def test_pmos_source_bar_one_step_short_of_vdd_matches(ginv, work):
    """Just inside: the source column already ends exactly M1.b below the rail, so the bar that stops
    M1.b short adds nothing; the nearest bar that still leaves an open, one grid step short, keeps
    VDDV its own net (LVS matches) and is caught by the DRC as M1.b instead."""
    c, t = ginv
    ok = _source_to_rail(c, t, work, rules().grid)
    r = checks.lvs(GINV, work, gds=ok, tag="source_short_of_vdd")
    assert r.ok, str(r)
    assert set(checks.drc(GINV, work, gds=ok).violations) == {"M1.b"}


ROWS = "eras_array_rows"


@pytest.fixture(scope="module")
def rows(work):
    return targets.prepare(ROWS, work / "lvs" / ROWS)


def _strap_cut(rows, work, short):
    """A copy of the array whose gated inverter has its VDDV strap cut at its left end (M3.b / 2 wide),
    across the strap's full height or stopping ``short`` below its top edge.  Every instance is cut
    alike (the cut is in the cell), so each run in which an eras_ginv_1 abuts a gated slice on its
    cut side (left in R0, right in MY; the array has both) is split in two."""
    y0, y1 = cells.get(GINV).canvas.vddv_strap
    w = drc("M3.b")
    top = y1 - short if short else y1 + w
    name = "across" if not short else "short_of_edge"
    return damage.cut_in_cell(rows.gds, work / "damage_gated" / f"strap_cut_{name}.gds", GINV, "Metal3.drawing",
                              (-w, y0 - w, w / 2, top))


def test_vddv_strap_cut_inside_a_run_fails_lvs(rows, work):
    r = checks.lvs(ROWS, work, gds=_strap_cut(rows, work, 0), tag="strap_cut")
    assert not r.match, str(r)


def test_vddv_strap_notched_short_of_its_edge_matches(rows, work):
    """Just inside: the same cut stopping one grid step below the strap's top edge leaves it whole."""
    r = checks.lvs(ROWS, work, gds=_strap_cut(rows, work, rules().grid), tag="strap_notch")
    assert r.ok, str(r)
