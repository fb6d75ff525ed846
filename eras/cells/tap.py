"""Tap slice ``eras_tap``: well and substrate ties, and a decoupling pair across the rails."""
from __future__ import annotations

from dataclasses import dataclass

from .. import devices
from ..kit import drc
from ..layout import Layout
from .base import Pin, Slice


@dataclass
class TapSlice(Slice):
    """Ties under both rails (as every slice has) plus an NMOS with its gate on VDD and a PMOS
    with its gate on VSS.  The pair decouples the rails and gives the kit's LVS, which drops
    circuits without devices, something to compare: a tie cut from its rail shows as a mismatch.
    """

    wn: float = 0.74
    wp: float = 1.12

    def __post_init__(self):
        self.pins = (Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground"))
        self.devices = 2
        self.steps = ("place_devices", "connect_diffusion", "connect_gates")

    def place_devices(self, lay: Layout) -> None:
        c = self.canvas
        x0 = (self.width - devices.mos_length()) / 2
        self.mn = devices.mos(lay, devices.NMOS, x0, c.nmos_row[0], self.wn)
        self.mp = devices.mos(lay, devices.PMOS, x0, c.pmos_row[1] - self.wp, self.wp)

    def connect_diffusion(self, lay: Layout) -> None:
        for s in self.mn.sd:  # both NMOS diffusions on VSS
            lay.rect("Metal1.drawing", s.x0, 0, s.x1, s.y1)
        for s in self.mp.sd:  # both PMOS diffusions on VDD
            lay.rect("Metal1.drawing", s.x0, s.y0, s.x1, self.canvas.height)

    def connect_gates(self, lay: Layout) -> None:
        """NMOS gate contact left of its gate, up to the PMOS's left (VDD) strap; PMOS gate contact
        right of its gate, down to the NMOS's right (VSS) strap.  The two L-shaped Metal1 routes
        pass each other at M1.b, the two poly pads at Gat.b."""
        gn, gp = self.mn.gates[0], self.mp.gates[0]
        (nl, nr), (pl, pr) = self.mn.sd, self.mp.sd
        a, e, d = drc("Cnt.a"), drc("M1.c1"), drc("Cnt.d")
        pad = a + 2 * d
        y_n = gn.y1 + drc("Cnt.e") - drc("Gat.c") + a / 2 + d       # NMOS gate contact centre
        y_p = y_n + pad + drc("Gat.b")                             # PMOS gate contact, one Gat.b above
        if y_p + pad / 2 > gp.y0 + drc("Gat.c") - drc("Cnt.e") - a / 2 + d + 1e-9:
            raise ValueError(f"{self.name}: rows too close for two gate contacts")
        x_n = nr.x0 - drc("M1.b") - a / 2 - e                      # M1 clear of the right strap
        x_p = nl.x1 + drc("M1.b") + a / 2 + e                      # M1 clear of the left strap
        lay.rect("GatPoly.drawing", gn.x0, gn.y1, gn.x1, y_n + pad / 2)
        lay.rect("GatPoly.drawing", gp.x0, y_p - pad / 2, gp.x1, gp.y0)
        cn = devices.poly_contact(lay, x_n, y_n)
        cp = devices.poly_contact(lay, x_p, y_p)
        lay.rect("Metal1.drawing", nl.x0, cn.y0, cn.x1, cn.y1)       # NMOS gate -> left strap
        lay.rect("Metal1.drawing", nl.x0, cn.y0, nl.x1, pl.y0)       # ... up to PMOS left (VDD)
        lay.rect("Metal1.drawing", cp.x0, cp.y0, nr.x1, cp.y1)       # PMOS gate -> right strap
        lay.rect("Metal1.drawing", nr.x0, nr.y1, nr.x1, cp.y1)       # ... down to NMOS right (VSS)


def eras_tap() -> TapSlice:
    """Tap slice, three sites wide: ties under both rails and a rail-to-rail decoupling pair."""
    return TapSlice("eras_tap", 1.44)
