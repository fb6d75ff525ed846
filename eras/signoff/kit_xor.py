"""KLayout XOR of Activ, GatPoly and Metal1 against every cell of the kit's standard-cell GDS.

ERAS draws its own layout: no ERAS cell may equal a kit cell (copied or renamed).  Shapes are
compared after moving each cell's drawn geometry to a common origin, so a shifted copy is
still found.  The kit GDS is read from $PDK_ROOT at run time.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from ..kit import get_kit, layers

LAYERS = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")


def kit_gds() -> Path:
    return get_kit().stdcell / "gds/sg13g2_stdcell.gds"


def _signature(ly: kdb.Layout, cell: kdb.Cell) -> list[kdb.Region]:
    regs = []
    for name in LAYERS:
        li = ly.find_layer(*layers()[name])
        regs.append(kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region())
    box = kdb.Box()
    for r in regs:
        box += r.bbox()
    if box.empty():
        return regs
    shift = kdb.Trans(-box.left, -box.bottom)
    return [r.transformed(shift) for r in regs]


@lru_cache(maxsize=None)
def _kit_signatures(path: str) -> dict[str, list[kdb.Region]]:
    ly = kdb.Layout()
    ly.read(path)
    return {c.name: _signature(ly, c) for c in ly.each_cell()}


def equal_kit_cells(gds: Path, cell: str) -> list[str]:
    """Names of kit cells whose Activ, GatPoly and Metal1 all XOR to nothing against ``cell``."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise KeyError(f"no cell {cell} in {gds}")
    mine = _signature(ly, c)
    if all(r.is_empty() for r in mine):
        raise ValueError(f"{cell} in {gds} has no Activ, GatPoly or Metal1 to compare")
    hits = []
    for name, sig in _kit_signatures(str(kit_gds())).items():
        if all((a ^ b).is_empty() for a, b in zip(mine, sig)):
            hits.append(name)
    return hits
