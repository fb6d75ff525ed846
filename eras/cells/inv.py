"""Slice inverter ``eras_inv_<drive>``."""
from __future__ import annotations

from dataclasses import dataclass

from .. import devices
from ..kit import drc
from ..layout import Layout
from .base import Pin, Slice


@dataclass
class Inverter(Slice):
    """Static CMOS inverter, one NMOS and one PMOS sharing a vertical gate.

    A enters on the left Metal2 pin column, Y leaves on the right one; both offer
    their Via2 landing on the canvas's pin track.
    """

    wn: float = 0.74
    wp: float = 1.12

    def __post_init__(self):
        self.pins = (Pin("A", "input"), Pin("Y", "output"),
                     Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground"))
        self.functions = {"Y": "!A"}
        self.devices = 2
        self.steps = ("place_devices", "connect_rails", "route_output", "route_input")

    def place_devices(self, lay: Layout) -> None:
        c = self.canvas
        x0 = (self.width - devices.mos_length()) / 2
        if x0 < c.edge_margin - 1e-9:
            raise ValueError(f"{self.name}: devices too close to the slice edge")
        (n0, n1), (p0, p1) = c.nmos_row, c.pmos_row
        if self.wn > n1 - n0 + 1e-9 or self.wp > p1 - p0 + 1e-9:
            raise ValueError(f"{self.name}: W does not fit the canvas rows; use fingers")
        # NMOS next to its rail, PMOS next to its rail: short source straps.
        self.mn = devices.mos(lay, devices.NMOS, x0, n0, self.wn)
        self.mp = devices.mos(lay, devices.PMOS, x0, p1 - self.wp, self.wp)

    def connect_rails(self, lay: Layout) -> None:
        s = self.mn.sd[0]
        lay.rect("Metal1.drawing", s.x0, 0, s.x1, s.y1)
        s = self.mp.sd[0]
        lay.rect("Metal1.drawing", s.x0, s.y0, s.x1, self.canvas.height)

    def route_output(self, lay: Layout) -> None:
        dn, dp = self.mn.sd[1], self.mp.sd[1]
        self.y_strap = lay.rect("Metal1.drawing", dn.x0, dn.y0, dn.x1, dp.y1)
        cx = self.canvas.column_x(round(self.width / self.canvas.site_width) - 1)
        cy = self.canvas.track_y(self.canvas.pin_track)
        m1, _ = devices.via1(lay, cx, cy)
        lay.rect("Metal1.drawing", dn.x0, m1.y0, m1.x1, m1.y1)
        lay.pin("Metal2", "Y", cx - drc("M2.a") / 2, cy - self.canvas.track_pitch,
                cx + drc("M2.a") / 2, cy + self.canvas.track_pitch)

    def route_input(self, lay: Layout) -> None:
        g = self.mn.gates[0]
        # Poly joins the two gates through the gap between the rows.
        lay.rect("GatPoly.drawing", g.x0, g.y1, g.x1, self.mp.gates[0].y0)
        cy = self.canvas.track_y(self.canvas.pin_track)
        # Poly contact as far right as the output strap allows (M1.b), overlapping the gate.
        cx = self.y_strap.x0 - drc("M1.b") - drc("Cnt.a") / 2 - drc("M1.c1")
        pc = devices.poly_contact(lay, cx, cy)
        ax = self.canvas.column_x(0)
        m1, _ = devices.via1(lay, ax, cy)
        lay.rect("Metal1.drawing", m1.x0, m1.y0, pc.x1, m1.y1)
        lay.pin("Metal2", "A", ax - drc("M2.a") / 2, cy - self.canvas.track_pitch,
                ax + drc("M2.a") / 2, cy + self.canvas.track_pitch)


def eras_inv_1() -> Inverter:
    """Unit slice inverter: kit inv_1 device sizes (Wn 0.74, Wp 1.12) on the 5.04 um slice."""
    return Inverter("eras_inv_1", 1.44, wn=0.74, wp=1.12)
