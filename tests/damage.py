"""Damage on temporary copies: each function reads a GDS and writes a damaged copy (KLayout).

Nothing damaged is ever committed; the gates must reject every copy made here.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from eras import kit


def _edit(gds: Path, out: Path, layer: str, fn) -> Path:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    ln, dt = kit.layers()[layer]
    li = ly.layer(ln, dt)
    dbu = ly.dbu
    reg = kdb.Region(top.begin_shapes_rec(li))
    reg.merged_semantics = False
    reg = fn(reg, lambda x0, y0, x1, y1: kdb.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    for ci in [c.cell_index() for c in ly.each_cell()]:
        ly.cell(ci).shapes(li).clear()
    top.shapes(li).insert(reg)
    ly.write(str(out))
    return out


def add_rect(gds: Path, out: Path, layer: str, rect: tuple[float, float, float, float]) -> Path:
    """A copy with one more rectangle on ``layer``."""
    return _edit(gds, out, layer, lambda r, box: r + kdb.Region(box(*rect)))


def cut_rect(gds: Path, out: Path, layer: str, rect: tuple[float, float, float, float]) -> Path:
    """A copy with ``rect`` cut out of ``layer``."""
    return _edit(gds, out, layer, lambda r, box: r - kdb.Region(box(*rect)))


def remove_touching(gds: Path, out: Path, layer: str, rect: tuple[float, float, float, float]) -> Path:
    """A copy without the shapes of ``layer`` that touch ``rect`` (e.g. a contact or a via)."""
    def fn(r, box):
        gone = r.interacting(kdb.Region(box(*rect)))
        assert not gone.is_empty(), f"nothing on {layer} at {rect}"
        return r - gone
    return _edit(gds, out, layer, fn)


def swap_pins_in_cdl(cdl: Path, out: Path, subckt: str, a: str, b: str) -> Path:
    """A copy of the CDL in which nets ``a`` and ``b`` trade places inside ``subckt``.

    Pins match by name, so reordering the .SUBCKT line would change nothing: the swap is made
    on the device lines, as if the two pin labels had been swapped on the schematic.
    """
    lines, inside = [], False
    for line in cdl.read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() == ".SUBCKT":
            inside = len(tok) > 1 and tok[1] == subckt
        elif tok and tok[0].upper().startswith(".ENDS"):
            inside = False
        elif inside and tok and not tok[0].startswith("*"):
            line = " ".join(b if t == a else a if t == b else t for t in tok)
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


def _nth_inside(r, box, layer: str, rect, which: int):
    """The ``which``-th shape (sorted bottom to top, then left to right) lying wholly inside ``rect``."""
    inside = sorted(r.inside(kdb.Region(box(*rect))).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    assert inside, f"nothing on {layer} inside {rect}"
    return inside[which]


def remove_one(gds: Path, out: Path, layer: str, rect: tuple[float, float, float, float], which: int = 0) -> Path:
    """A copy without one shape of ``layer`` lying inside ``rect`` (``which``: index from the bottom),
    e.g. one contact of a multi-contact column."""
    return _edit(gds, out, layer, lambda r, box: r - kdb.Region(_nth_inside(r, box, layer, rect, which)))


def move_one(gds: Path, out: Path, layer: str, rect: tuple[float, float, float, float], which: int,
             dx: float, dy: float) -> Path:
    """A copy in which one shape of ``layer`` inside ``rect`` (``which``: index from the bottom) is
    moved by (dx, dy) um."""
    def fn(r, box):
        p = _nth_inside(r, box, layer, rect, which)
        shift = kdb.Trans(box(dx, dy, dx + 1, dy + 1).p1)  # um -> database units, on the same rounding
        return (r - kdb.Region(p)) + kdb.Region(p.transformed(shift))
    return _edit(gds, out, layer, fn)
