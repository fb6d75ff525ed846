"""What a sign-off verb runs on: a cell, an array or a macro, with its GDS, CDL and device count."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import arrays, cells
from ..build import layout_of


@dataclass
class Target:
    name: str
    gds: Path
    cdl: Path
    devices: int


def names(args_names: list[str]) -> list[str]:
    out = []
    for n in args_names:
        out.extend(cells.CELLS if n == "all" else [n])
    return out


def prepare(name: str, out: Path) -> Target:
    """Build ``name`` into ``out`` and return its GDS, schematic and expected device count."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{name}.gds"
    if name in cells.CELLS:
        c = cells.get(name)
        c.layout().write(gds)
        return Target(name, gds, c.cdl, c.devices)
    if name in arrays.ARRAY_ROWS:
        lay, insts = arrays.tile(name, arrays.ARRAY_ROWS[name])
        lay.write(gds)
        cdl = arrays.compose_cdl(name, insts, out / f"{name}.cdl")
        return Target(name, gds, cdl, sum(cells.get(c).devices for _, c in insts))
    from .. import macro  # macros know their own CDL and device count
    m = macro.MACROS[name]()
    m.layout().write(gds)
    return Target(name, gds, m.write_cdl(out / f"{name}.cdl"), m.devices)
