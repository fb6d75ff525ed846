"""Device primitives drawn from the kit's rule table.

Each primitive draws only what belongs to the device itself (Activ, GatPoly,
Cont, Metal1 over the contacts); wells, implants and thick oxide belong to the
canvas the device sits on, so thin- and thick-oxide variants share this code.

Every primitive that draws cuts (Cont, Via1, Via2) also records on the Layout how many it put
where (``Layout.promise``): the region is the overlap of the two conductors the cuts join.  The
kit's DRC and LVS pass a column with a contact missing (it only adds resistance);
``eras.signoff.conformance`` counts the written GDS against these promises.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .kit import drc
from .layout import Layout, Rect

# Kit device names as they appear in CDL and in the kit's LVS.
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
HV_PMOS = "sg13_hv_pmos"
L_MIN = {NMOS: "Gat.a1", PMOS: "Gat.a2", HV_PMOS: "Gat.a4"}


@dataclass
class Mos:
    """A drawn transistor: its Activ, gate stripes and source/drain contact columns (left to right)."""

    model: str
    w: float
    l: float
    nf: int
    activ: Rect
    gates: list[Rect] = field(default_factory=list)
    sd: list[Rect] = field(default_factory=list)  # Metal1 over each S/D contact column


def contact_column(lay: Layout, cx: float, y0: float, y1: float, what: str = "contact column") -> Rect:
    """Contacts centred on x=cx filling Activ span [y0, y1] (Cnt.c enclosure); returns the Metal1 cover.

    Promises the column (Metal1 cover over the Activ span) holds exactly the contacts drawn.
    """
    a, b, c = drc("Cnt.a"), drc("Cnt.b"), drc("Cnt.c")
    room = (y1 - y0) - 2 * c
    if room < a - 1e-9:
        raise ValueError(f"Activ span {y1 - y0:.3f} um too short for a contact (Cnt.a + 2*Cnt.c)")
    n = max(1, int(math.floor((room + b) / (a + b) + 1e-9)))
    span = n * a + (n - 1) * b
    start = (y0 + y1) / 2 - span / 2
    for i in range(n):
        yc0 = start + i * (a + b)
        lay.rect("Cont.drawing", cx - a / 2, yc0, cx + a / 2, yc0 + a)
    # Metal1: no side enclosure needed (M1.c), end caps on the column ends (M1.c1).
    e = drc("M1.c1")
    m1 = lay.rect("Metal1.drawing", cx - a / 2, start - e, cx + a / 2, start + span + e)
    lay.promise("Cont", m1.intersect(Rect(m1.x0, y0, m1.x1, y1)), n, what)
    return m1


def mos(lay: Layout, model: str, x0: float, y0: float, w: float, l: float | None = None, nf: int = 1) -> Mos:
    """Draw a ``model`` transistor with ``nf`` vertical gate fingers; (x0, y0) is the Activ's lower-left.

    Gate pitch: contact (Cnt.a) flanked by contact-to-gate space (Cnt.f) on both sides.
    The diffusion ends carry a contact column too, so Act.c is met by construction.
    """
    l = l if l is not None else drc(L_MIN[model])
    if l < drc(L_MIN[model]) - 1e-9:
        raise ValueError(f"{model}: L={l} below {L_MIN[model]} ({drc(L_MIN[model])})")
    if w < drc("Act.a") or w < drc("Cnt.a") + 2 * drc("Cnt.c") - 1e-9:
        raise ValueError(f"{model}: W={w} too narrow for a contacted device")
    a, c, f = drc("Cnt.a"), drc("Cnt.c"), drc("Cnt.f")
    end = c + a + f  # Activ from its edge to the first gate
    pitch = l + 2 * f + a
    length = 2 * end + nf * l + (nf - 1) * (2 * f + a)
    act = lay.rect("Activ.drawing", x0, y0, x0 + length, y0 + w)
    dev = Mos(model, w, l, nf, act)
    ext = drc("Gat.c")  # poly end cap over Activ
    for i in range(nf):
        gx = x0 + end + i * pitch
        dev.gates.append(lay.rect("GatPoly.drawing", gx, y0 - ext, gx + l, y0 + w + ext))
    for i in range(nf + 1):
        cx = x0 + c + a / 2 + i * pitch
        dev.sd.append(contact_column(lay, cx, y0, y0 + w, f"S/D column {i} of {model}"))
    return dev


def mos_length(nf: int = 1, l: float | None = None) -> float:
    """Activ length in x of a device with ``nf`` fingers (default L: the thin-oxide minimum, Gat.a1)."""
    l = l if l is not None else drc("Gat.a1")
    a, c, f = drc("Cnt.a"), drc("Cnt.c"), drc("Cnt.f")
    return 2 * (c + a + f) + nf * l + (nf - 1) * (2 * f + a)


def poly_contact(lay: Layout, cx: float, cy: float) -> Rect:
    """A contacted GatPoly pad centred at (cx, cy); returns its Metal1 (end caps in x)."""
    a, d, e = drc("Cnt.a"), drc("Cnt.d"), drc("M1.c1")
    lay.rect("Cont.drawing", cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2)
    poly = lay.rect("GatPoly.drawing", cx - a / 2 - d, cy - a / 2 - d, cx + a / 2 + d, cy + a / 2 + d)
    m1 = lay.rect("Metal1.drawing", cx - a / 2 - e, cy - a / 2, cx + a / 2 + e, cy + a / 2)
    lay.promise("Cont", poly.intersect(m1), 1, "poly contact")
    return m1


def via1(lay: Layout, cx: float, cy: float) -> tuple[Rect, Rect]:
    """Via1 with Metal1 and Metal2 landing pads, end caps in y (V1.c/V1.c1, M2.c/M2.c1)."""
    v = drc("V1.a")
    lay.rect("Via1.drawing", cx - v / 2, cy - v / 2, cx + v / 2, cy + v / 2)
    m1 = lay.rect("Metal1.drawing", cx - v / 2 - drc("V1.c"), cy - v / 2 - drc("V1.c1"),
                  cx + v / 2 + drc("V1.c"), cy + v / 2 + drc("V1.c1"))
    m2 = lay.rect("Metal2.drawing", cx - v / 2 - drc("M2.c"), cy - v / 2 - drc("M2.c1"),
                  cx + v / 2 + drc("M2.c"), cy + v / 2 + drc("M2.c1"))
    lay.promise("Via1", m1.intersect(m2), 1, "Via1 landing")
    return m1, m2


def via2(lay: Layout, cx: float, cy: float) -> tuple[Rect, Rect]:
    """Via2 with Metal2 (end caps in y) and Metal3 (end caps in x) landing pads."""
    v = drc("V2.a")
    lay.rect("Via2.drawing", cx - v / 2, cy - v / 2, cx + v / 2, cy + v / 2)
    m2 = lay.rect("Metal2.drawing", cx - v / 2 - drc("V2.c"), cy - v / 2 - drc("V2.c1"),
                  cx + v / 2 + drc("V2.c"), cy + v / 2 + drc("V2.c1"))
    m3 = lay.rect("Metal3.drawing", cx - v / 2 - drc("M3.c1"), cy - v / 2 - drc("M3.c"),
                  cx + v / 2 + drc("M3.c1"), cy + v / 2 + drc("M3.c"))
    lay.promise("Via2", m2.intersect(m3), 1, "Via2 landing")
    return m2, m3


def tap_row(lay: Layout, x0: float, x1: float, y0: float, y1: float, xs: list[float]) -> Rect:
    """A well/substrate tie: an Activ strip [x0,x1]x[y0,y1] with one contact at each x in ``xs``.

    Plain ties need no device in the CDL; the canvas decides whether it sits in
    NWell (ntap, N+) or under pSD in PWell (ptap, P+).  Promises the strip holds exactly
    ``len(xs)`` contacts (the rail's Metal1 over it is the canvas's, not drawn here).
    """
    act = lay.rect("Activ.drawing", x0, y0, x1, y1)
    a = drc("Cnt.a")
    for x in xs:
        lay.rect("Cont.drawing", x - a / 2, act.cy - a / 2, x + a / 2, act.cy + a / 2)
    if xs:
        lay.promise("Cont", act, len(xs), "tie row")
    return act
