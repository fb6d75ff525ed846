"""Independent connectivity and spacing check of routed GDS (klayout.db, not the router's own data).

Metal2 and Metal3 shapes are merged per layer; Via2 joins the Metal2 and Metal3 polygons it
overlaps; a label on <metal>.text names the polygon under it.  ``nets`` maps every component to the
set of label texts on it; the spacing check is KLayout's own space check on the merged layer.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from eras.kit import drc, layers

RULES = {"Metal2": ("M2.a", "M2.b"), "Metal3": ("M3.a", "M3.b"), "Via2": ("V2.a", "V2.b")}


def _region(ly, cell, name):
    ln, dt = layers()[name]
    idx = ly.find_layer(ln, dt)
    return kdb.Region() if idx is None else kdb.Region(cell.begin_shapes_rec(idx))


def load(gds: Path, top: str | None = None):
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    return ly, cell


def label_components(gds: Path, top: str | None = None) -> list[set[str]]:
    """Label sets of the connected Metal2/Via2/Metal3 components that carry at least one label."""
    ly, cell = load(gds, top)
    polys = []
    for metal in ("Metal2", "Metal3"):
        for p in _region(ly, cell, f"{metal}.drawing").merged().each():
            polys.append((metal, p))
    parent = list(range(len(polys)))

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for v in _region(ly, cell, "Via2.drawing").merged().each():
        vr = kdb.Region(v)
        hit = [k for k, (m, p) in enumerate(polys) if not (kdb.Region(p) & vr).is_empty()]
        for k in hit[1:]:
            parent[find(k)] = find(hit[0])
    names: dict[int, set[str]] = {}
    for metal in ("Metal2", "Metal3"):
        ln, dt = layers()[f"{metal}.text"]
        idx = ly.find_layer(ln, dt)
        if idx is None:
            continue
        it = cell.begin_shapes_rec(idx)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                pt = kdb.Point(t.x, t.y)
                for k, (m, p) in enumerate(polys):
                    if m == metal and p.inside(pt):
                        names.setdefault(find(k), set()).add(t.string)
            it.next()
    return list(names.values())


def spacing_problems(gds: Path, top: str | None = None) -> list[str]:
    """KLayout width and space checks (Euclidian) of Metal2, Via2 and Metal3 against the kit values."""
    ly, cell = load(gds, top)
    out = []
    for name, (wr, sr) in RULES.items():
        reg = _region(ly, cell, f"{name}.drawing").merged()
        w, s = round(drc(wr) / ly.dbu), round(drc(sr) / ly.dbu)
        for ep in reg.space_check(s).each():
            out.append(f"{name} space < {drc(sr)} at {ep.first.bbox()}")
        for ep in reg.width_check(w).each():
            out.append(f"{name} width < {drc(wr)} at {ep.first.bbox()}")
    return out
