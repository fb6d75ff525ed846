"""Device primitives: geometry from the rule table, named terminals, clear errors on bad sizes."""
import pytest

from eras import devices
from eras.kit import drc
from eras.layout import Layout



@pytest.mark.parametrize("nf", [1, 2, 3])
def test_fingers_and_terminals(nf):
    m = devices.mos(Layout("t"), devices.NMOS, 0, 0, 0.74, nf=nf)
    assert len(m.gates) == nf and len(m.sd) == nf + 1
    pitch = drc("Gat.a1") + 2 * drc("Cnt.f") + drc("Cnt.a")
    assert [round(g.x0 - m.gates[0].x0, 6) for g in m.gates] == [round(i * pitch, 6) for i in range(nf)]
    assert m.activ.x1 - m.activ.x0 == pytest.approx(devices.mos_length(nf))
    # contact to gate spacing is exactly Cnt.f on both sides of the first gate
    assert m.gates[0].x0 - m.sd[0].x1 == pytest.approx(drc("Cnt.f"))
    assert m.sd[1].x0 - m.gates[0].x1 == pytest.approx(drc("Cnt.f"))
    # poly end caps
    assert m.activ.y0 - m.gates[0].y0 == pytest.approx(drc("Gat.c"))


def test_contacts_fill_the_width():
    lay = Layout("t")
    m = devices.mos(lay, devices.PMOS, 0, 0, 1.12)
    cont = [p for p in lay.cell.polygons if (p.layer, p.datatype) == (6, 0)]
    assert len(cont) == 2 * 3  # three contacts per column at W = 1.12


def test_too_short_channel_is_refused():
    with pytest.raises(ValueError, match="Gat.a1"):
        devices.mos(Layout("t"), devices.NMOS, 0, 0, 0.74, l=0.12)


def test_too_narrow_device_is_refused():
    with pytest.raises(ValueError, match="too narrow"):
        devices.mos(Layout("t"), devices.NMOS, 0, 0, 0.2)


def test_thick_oxide_length_rule():
    with pytest.raises(ValueError, match="Gat.a4"):
        devices.mos(Layout("t"), devices.HV_PMOS, 0, 0, 1.0, l=0.13)
