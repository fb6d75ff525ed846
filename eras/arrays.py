"""Abutment arrays: rows of slices tiled edge to edge, odd rows mirrored to share rails.

An array is a test of the template: slices abut left/right in a row and share a
rail with the mirrored row above.  Its CDL is composed from the cell CDLs.
"""
from __future__ import annotations

from pathlib import Path

from . import cells
from .cells.base import pin_order
from .layout import Layout

# name -> rows of cell names, bottom row first.
ARRAY_ROWS = {
    "eras_array_inv": [["eras_tap", "eras_inv_1", "eras_inv_1", "eras_tap"],
                       ["eras_tap", "eras_inv_1", "eras_inv_1", "eras_tap"]],
}


def tile(name: str, rows: list[list[str]]) -> tuple[Layout, list[tuple[str, str]]]:
    """Place ``rows``; returns the layout and its instances as (instance name, cell name)."""
    top = Layout(name)
    lays = {n: cells.get(n).layout() for r in rows for n in r}
    h = cells.get(rows[0][0]).canvas.height
    insts = []
    for j, row in enumerate(rows):
        x = 0.0
        mirror = j % 2 == 1
        y = (j + 1) * h if mirror else j * h
        for i, n in enumerate(row):
            top.place(lays[n], x, y, mirror_y=mirror)
            inst = f"X{j}_{i}"
            insts.append((inst, n))
            # Top-level labels: every signal pin becomes a port of the array named after its
            # instance, so LVS compares each slice's pins, not just the rails.
            for net, shapes in lays[n].pins.items():
                metal, r = shapes[0]
                cy = y - r.cy if mirror else y + r.cy
                name = net if net in ("VDD", "VSS") else f"{inst}_{net}"
                top.label(f"{metal}.text", name, x + r.cx, cy)
            x += cells.get(n).width
    return top, insts


def compose_cdl(name: str, insts: list[tuple[str, str]], path: Path) -> Path:
    """Top subcircuit of ``insts`` with every instance on VDD/VSS and private signal nets."""
    used = sorted({c for _, c in insts})
    parts = [f"* {name}: composed from the cell CDLs\n"]
    for c in used:
        parts.append(cells.get(c).cdl.read_text())
    lines = [f".SUBCKT {name} VDD VSS"]
    for inst, c in insts:
        cell = cells.get(c)
        order = pin_order(cell.cdl, c)
        nets = [p if p in ("VDD", "VSS") else f"{inst}_{p}" for p in order]
        lines.append(f"{inst} {' '.join(nets)} {c}")
    lines.append(".ENDS")
    parts.append("\n".join(lines) + "\n")
    path.write_text("\n".join(parts))
    return path


def _make(name: str):
    def build() -> Layout:
        return tile(name, ARRAY_ROWS[name])[0]
    build.__name__ = name
    build.__doc__ = f"Abutment array {name}: {ARRAY_ROWS[name]}"
    return build


ARRAYS = {n: _make(n) for n in ARRAY_ROWS}
