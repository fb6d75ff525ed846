"""Every sign-off gate can fail: damaged copies of the inverter must be caught, exact-rule copies pass."""
import pytest

import checks
import damage
from eras import cells
from eras.kit import drc
from eras.signoff import targets

pytestmark = pytest.mark.central
INV = "eras_inv_1"


@pytest.fixture(scope="module")
def inv(work):
    c = cells.get(INV)
    lay = c.layout()
    t = targets.prepare(INV, work / "damage")
    return c, lay, t


def _island(c, lay, space):
    """A Metal1 island right of the output strap, ``space`` from it, clear of everything else."""
    x = c.y_strap.x1 + space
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
    s = c.y_strap
    y = c.mn.sd[1].y1 + drc("M1.b")  # between the NMOS drain contacts and the output pad
    bad = damage.cut_rect(t.gds, work / "damage" / "drain_cut.gds", "Metal1.drawing",
                          (s.x0 - 0.01, y, s.x1 + 0.01, y + drc("M1.b")))
    r = checks.lvs(INV, work, gds=bad, tag="drain_cut")
    assert not r.match, str(r)


def test_swapped_pins_in_schematic_fail_lvs(inv, work):
    c, lay, t = inv
    cdl = damage.swap_pins_in_cdl(c.cdl, work / "damage" / "swapped.cdl", INV, "A", "Y")
    r = checks.lvs(INV, work, cdl=cdl, tag="swapped")
    assert not r.match, str(r)
